.subckt edge_mux ref fb sel out vdd vss
* select inverse
Nsn selb sel vss vss nmos_rvt l=21n nfin=2 $ only sets selb, off the edge path
Nsp selb sel vdd vdd pmos_rvt l=21n nfin=2 $ matches the pull-down at half the pfet drive

* ref gate
Nrn1 xr ref sr vss nmos_rvt l=21n nfin=4 $ signal on the top of the stack, as in the fb gate
Nrn2 sr sel vss vss nmos_rvt l=21n nfin=4 $ enable at the bottom, same as the fb gate
Nrp1 xr ref vdd vdd pmos_rvt l=21n nfin=3 $ rise in step with the two-high pull-down
Nrp2 xr sel vdd vdd pmos_rvt l=21n nfin=3 $ same as the ref pfet

* fb gate
Nfn1 xf fb sf vss nmos_rvt l=21n nfin=4 $ mirror of the ref gate
Nfn2 sf selb vss vss nmos_rvt l=21n nfin=4 $ mirror of the ref gate
Nfp1 xf fb vdd vdd pmos_rvt l=21n nfin=3 $ mirror of the ref gate
Nfp2 xf selb vdd vdd pmos_rvt l=21n nfin=3 $ mirror of the ref gate

* output gate, stacks in both orders
Non1 out xr sa vss nmos_rvt l=21n nfin=3 $ first stack, xr on top
Non2 sa xf vss vss nmos_rvt l=21n nfin=3 $ first stack, xf at the bottom
Non3 out xf sb vss nmos_rvt l=21n nfin=3 $ second stack, xf on top, so both paths see the same pull-down
Non4 sb xr vss vss nmos_rvt l=21n nfin=3 $ second stack, xr at the bottom
Nop1 out xr vdd vdd pmos_rvt l=21n nfin=4 $ drives the delay cell, counter clock and wire
Nop2 out xf vdd vdd pmos_rvt l=21n nfin=4 $ same as the xr pfet

Cw_selb selb vss {cwire}
Cw_xr xr vss {cwire}
Cw_xf xf vss {cwire}
Cw_sr sr vss {cwire}
Cw_sf sf vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_out out vss {cwire}
.ends edge_mux
