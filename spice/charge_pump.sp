.subckt charge_pump up upb dn dnb en vctrl vdd vss

* enable
Nenb_p enb en vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Nenb_n enb en vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Nnoff nb enb vss vss nmos_rvt l=21n nfin=1 $ holds the nmos mirrors off while en is low
Npoff pb en vdd vdd pmos_rvt l=21n nfin=1 $ holds the reference and the pmos tail off while en is low
Ncoff pctl en vdd vdd pmos_rvt l=21n nfin=1 $ holds the up source off while en is low

* bias
* The delta-vgs reference gives about 7.5 uA that rises with temperature and falls with mobility,
* which keeps Icp over Cf closer to constant than a resistor from vdd.
Rstart vdd nb {5meg*rfactor}
Nb_ref nb nb vss vss nmos_slvt l=84n nfin=16 $ unit side of the delta-vgs pair
Nb_big pb nb sb vss nmos_slvt l=84n nfin=128 $ eight times the unit side
Rb sb vss {10k*rfactor}
Nb_lo nb pb vdd vdd pmos_slvt l=84n nfin=16 $ mirror feeding the unit side
Nb_dio pb pb vdd vdd pmos_slvt l=84n nfin=16 $ pmos reference diode

* current sources
Nsrc_up sup pctl vdd vdd pmos_rvt l=84n nfin=64 $ rvt puts pctl near mid-supply, where both amplifier halves can drive it
Nsrc_dn sdn nb vss vss nmos_slvt l=84n nfin=64 $ four times the reference

* steering
Nup_out vctrl upb sup vdd pmos_slvt l=21n nfin=16 $ keeps the source saturated at the window top
Nup_dump dump up sup vdd pmos_slvt l=21n nfin=16 $ matches the output switch
Ndn_out vctrl dn sdn vss nmos_slvt l=21n nfin=16 $ keeps the sink saturated at the window bottom
Ndn_dump dump dnb sdn vss nmos_slvt l=21n nfin=16 $ matches the output switch

* balance amplifier
* The dump node is the replica: while both switches point at it, the amplifier trims the up
* source until the dump sits at vctrl, which holds only when UP equals DN at that voltage.
* The halves are complementary so the loop works across the whole window.
Nan_tail tn nb vss vss nmos_slvt l=84n nfin=16 $ tail at the reference current
Nan_in an dump tn vss nmos_slvt l=84n nfin=4 $ input pair
Nan_fb pctl vctrl tn vss nmos_slvt l=84n nfin=4 $ input pair
Nan_ld an an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load
Nan_lm pctl an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load
Nap_tail tp pb vdd vdd pmos_slvt l=84n nfin=16 $ tail at the reference current
Nap_in ap dump tp vdd pmos_slvt l=84n nfin=4 $ input pair
Nap_fb pctl vctrl tp vdd pmos_slvt l=84n nfin=4 $ input pair
Nap_ld ap ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
Nap_lm pctl ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
* series resistor gives the zero that keeps the two-integrator loop stable
Rz pctl cz {5k*rfactor}
Cc cz vdd {500f*cfactor}
Cdump dump vss {200f*cfactor}

* wire loads
Cw_enb enb vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_sb sb vss {cwire}
Cw_sup sup vss {cwire}
Cw_sdn sdn vss {cwire}
Cw_dump dump vss {cwire}
Cw_tn tn vss {cwire}
Cw_pctl pctl vss {cwire}
Cw_cz cz vss {cwire}
Cw_an an vss {cwire}
Cw_tp tp vss {cwire}
Cw_ap ap vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends charge_pump
