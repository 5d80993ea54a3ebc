.subckt charge_pump up upb dn dnb en vctrl vdd vss

* bias
Nenb_p enb en vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Nenb_n enb en vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Rbias vdd rb {42k*rfactor}
Nben rb en nb vss nmos_slvt l=21n nfin=4 $ series switch, drops a few mV at 10 uA
Nbias nb nb vss vss nmos_slvt l=42n nfin=4 $ 10 uA reference diode, long for mirror accuracy
Nboff nb enb vss vss nmos_rvt l=21n nfin=1 $ holds the mirrors off while en is low
Nbmir pb nb vss vss nmos_slvt l=42n nfin=4 $ copies 10 uA into the pmos diode
Npbias pb pb vdd vdd pmos_slvt l=42n nfin=4 $ pmos reference diode
Npoff pb en vdd vdd pmos_rvt l=21n nfin=1 $ holds the pmos mirrors off while en is low

* current sources
Nsrc_up sup pb vdd vdd pmos_slvt l=42n nfin=12 $ 3x the diode gives 30 uA
Nsrc_dn sdn nb vss vss nmos_slvt l=42n nfin=12 $ 3x the diode gives 30 uA

* steering
Nup_out vctrl upb sup vdd pmos_slvt l=21n nfin=4 $ wide so the source keeps its headroom
Nup_dump dump up sup vdd pmos_slvt l=21n nfin=4 $ matches the output switch
Ndn_out vctrl dn sdn vss nmos_slvt l=21n nfin=4 $ wide so the sink keeps its headroom
Ndn_dump dump dnb sdn vss nmos_slvt l=21n nfin=4 $ matches the output switch

* dump buffer, nmos half
Nbn_tail tn nb vss vss nmos_slvt l=42n nfin=4 $ 10 uA tail
Nbn_in an vctrl tn vss nmos_slvt l=21n nfin=4 $ input pair, works down to about 0.25 V
Nbn_fb dump dump tn vss nmos_slvt l=21n nfin=4 $ input pair
Nbn_ld an an vdd vdd pmos_slvt l=42n nfin=4 $ mirror load
Nbn_lm dump an vdd vdd pmos_slvt l=42n nfin=4 $ mirror load

* dump buffer, pmos half
Nbp_tail tp pb vdd vdd pmos_slvt l=42n nfin=4 $ 10 uA tail
Nbp_in ap vctrl tp vdd pmos_slvt l=21n nfin=4 $ input pair, works up to about vdd - 0.25 V
Nbp_fb dump dump tp vdd pmos_slvt l=21n nfin=4 $ input pair
Nbp_ld ap ap vss vss nmos_slvt l=42n nfin=4 $ mirror load
Nbp_lm dump ap vss vss nmos_slvt l=42n nfin=4 $ mirror load
Cdump dump vss {50f*cfactor}

* wire loads
Cw_enb enb vss {cwire}
Cw_rb rb vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_sup sup vss {cwire}
Cw_sdn sdn vss {cwire}
Cw_dump dump vss {cwire}
Cw_tn tn vss {cwire}
Cw_an an vss {cwire}
Cw_tp tp vss {cwire}
Cw_ap ap vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends charge_pump
