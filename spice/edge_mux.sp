.subckt edge_mux ref fb sel out vdd vss
* select, both phases
* sel rises in the low phase, where selb arms the ref gate before seld forces the fb gate
* high, so mux_out stays low. When sel falls, ref and fb are both high and no gate node
* moves, so the release puts no kick on fb however close it comes to the fb fall.
Nsn selb sel vss vss nmos_rvt l=21n nfin=3 $ drives the ref gate enable and the seld inverter
Nsp selb sel vdd vdd pmos_rvt l=21n nfin=3 $ equal rise and fall
Ndn seld selb vss vss nmos_rvt l=21n nfin=3 $ forces the fb gate one inverter after the ref gate is armed
Ndp seld selb vdd vdd pmos_rvt l=21n nfin=3 $ equal rise and fall

* ref gate, rgb = nor(ref, selb)
Nrp1 rm selb vdd vdd pmos_rvt l=21n nfin=4 $ enable next to the rail, so rm sits at vdd while the gate passes ref
Nrp2 rgb ref rm vdd pmos_rvt l=21n nfin=4 $ signal next to the output, as in the fb gate
Nrn1 rgb ref vss vss nmos_rvt l=21n nfin=2 $ single pull-down, rise of ref
Nrn2 rgb selb vss vss nmos_rvt l=21n nfin=2 $ holds rgb low outside the window
* fb gate, fgb = nor(fb, seld)
Nfp1 fm seld vdd vdd pmos_rvt l=21n nfin=4 $ mirror of the ref gate
Nfp2 fgb fb fm vdd pmos_rvt l=21n nfin=4 $ mirror of the ref gate
Nfn1 fgb fb vss vss nmos_rvt l=21n nfin=2 $ mirror of the ref gate
Nfn2 fgb seld vss vss nmos_rvt l=21n nfin=2 $ holds fgb low inside the window

* output gate, out = nor(rgb, fgb), stacks in both orders
Nop1 pa rgb vdd vdd pmos_rvt l=21n nfin=4 $ first stack, rgb next to the rail
Nop2 out fgb pa vdd pmos_rvt l=21n nfin=4 $ first stack, fgb next to the output
Nop3 pb fgb vdd vdd pmos_rvt l=21n nfin=4 $ second stack, fgb next to the rail, so both paths see the same pull-up
Nop4 out rgb pb vdd pmos_rvt l=21n nfin=4 $ second stack, rgb next to the output
Non1 out rgb vss vss nmos_rvt l=21n nfin=3 $ drives the delay cell, counter clock and wire
Non2 out fgb vss vss nmos_rvt l=21n nfin=3 $ same as the rgb nfet

Cw_selb selb vss {cwire}
Cw_seld seld vss {cwire}
Cw_rm rm vss {cwire}
Cw_fm fm vss {cwire}
Cw_rgb rgb vss {cwire}
Cw_fgb fgb vss {cwire}
Cw_pa pa vss {cwire}
Cw_pb pb vss {cwire}
Cw_out out vss {cwire}
.ends edge_mux
