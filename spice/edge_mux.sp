.subckt edge_mux ref fb sel out vdd vss
* select, both phases
* The fb gate opens on selb, one inverter after sel falls, and the ref gate closes on
* seld, one inverter later again, so mux_out never dips while ref and fb are both high.
Nsn selb sel vss vss nmos_rvt l=21n nfin=5 $ opens the fb gate within a few ps of the sel release
Nsp selb sel vdd vdd pmos_rvt l=21n nfin=5 $ same as the nfet, the fb gate opens on the rise
Ndn seld selb vss vss nmos_rvt l=21n nfin=5 $ same drive as selb, so both enables hold equally firm under an edge
Ndp seld selb vdd vdd pmos_rvt l=21n nfin=5 $ same as the nfet
Nen seld_load seld vss vss nmos_rvt l=21n nfin=5 $ dummy of the seld inverter, equal loads on selb and seld
Nep seld_load seld vdd vdd pmos_rvt l=21n nfin=5 $ dummy of the seld inverter

* ref gate
Nrn1 xr seld sr vss nmos_rvt l=21n nfin=4 $ enable next to xr, so an edge on the other input never shares charge with xr
Nrn2 sr ref vss vss nmos_rvt l=21n nfin=4 $ signal at the bottom, as in the fb gate
Nrp1 xr ref vdd vdd pmos_rvt l=21n nfin=3 $ rise in step with the two-high pull-down
Nrp2 xr seld vdd vdd pmos_rvt l=21n nfin=3 $ same as the ref pfet

* fb gate
Nfn1 xf selb sf vss nmos_rvt l=21n nfin=4 $ mirror of the ref gate; with fb high only xf discharges when it opens
Nfn2 sf fb vss vss nmos_rvt l=21n nfin=4 $ mirror of the ref gate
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
Cw_seld seld vss {cwire}
Cw_seld_load seld_load vss {cwire}
Cw_xr xr vss {cwire}
Cw_xf xf vss {cwire}
Cw_sr sr vss {cwire}
Cw_sf sf vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_out out vss {cwire}
.ends edge_mux
