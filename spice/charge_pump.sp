.subckt charge_pump up upb dn dnb en vctrl vdd vss

* bias
Nenb_p enb en vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Nenb_n enb en vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Rbias vdd rb {48k*rfactor}
Nben rb en nb vss nmos_slvt l=21n nfin=8 $ series switch, drops a few mV at 10 uA
Nbias nb nb vss vss nmos_slvt l=42n nfin=8 $ 10 uA reference diode at low density, so the sinks keep saturating near 0.15 V
Nboff nb enb vss vss nmos_rvt l=21n nfin=1 $ holds the mirrors off while en is low
Nbmir pb nb vss vss nmos_slvt l=42n nfin=8 $ copies 10 uA into the pmos diode
Npbias pb pb vdd vdd pmos_slvt l=42n nfin=8 $ pmos reference diode
Npoff pb en vdd vdd pmos_rvt l=21n nfin=1 $ holds the pmos mirrors off while en is low

* current sources
Nsrc_up sup pctl vdd vdd pmos_slvt l=42n nfin=24 $ gate set by the replica loop so up matches dn
Nsrc_dn sdn nb vss vss nmos_slvt l=42n nfin=24 $ 3x the diode gives 30 uA

* steering
Nup_out vctrl upb sup vdd pmos_slvt l=21n nfin=8 $ wide so the source keeps its headroom
Nup_dump dump up sup vdd pmos_slvt l=21n nfin=8 $ matches the output switch
Ndn_out vctrl dn sdn vss nmos_slvt l=21n nfin=8 $ wide so the sink keeps its headroom
Ndn_dump dump dnb sdn vss nmos_slvt l=21n nfin=8 $ matches the output switch

* replica at half scale
Nrep_src rsup pctl vdd vdd pmos_slvt l=42n nfin=12 $ half of the up source
Nrep_psw rep vss rsup vdd pmos_slvt l=21n nfin=4 $ half of the up switch, always on
Nrep_nsw rep vdd rsdn vss nmos_slvt l=21n nfin=4 $ half of the dn switch, always on
Nrep_snk rsdn nb vss vss nmos_slvt l=42n nfin=12 $ half of the dn sink
Npc_off pctl en vdd vdd pmos_rvt l=21n nfin=1 $ parks the up source off while en is low
Cc pctl vdd {200f*cfactor}

* replica amplifier, nmos half
Nan_tail tan nb vss vss nmos_slvt l=42n nfin=4 $ 5 uA tail
Nan_in aan rep tan vss nmos_slvt l=42n nfin=4 $ input pair
Nan_fb afn vctrl tan vss nmos_slvt l=42n nfin=4 $ input pair
Nan_ld aan aan vdd vdd pmos_slvt l=42n nfin=2 $ input side diode
Nan_fd afn afn vdd vdd pmos_slvt l=42n nfin=2 $ input side diode
Nan_up pctl aan vdd vdd pmos_slvt l=84n nfin=2 $ sources into pctl, long for gain
Nan_x cn afn vdd vdd pmos_slvt l=42n nfin=2 $ turns the other side around
Nan_cd cn cn vss vss nmos_slvt l=42n nfin=2 $ turnaround diode
Nan_dn pctl cn vss vss nmos_slvt l=84n nfin=2 $ sinks from pctl, long for gain

* replica amplifier, pmos half
* Mirrored outputs let pctl swing to either rail, which a simple pair cannot do near 0.15 V.
Nap_tail tap pb vdd vdd pmos_slvt l=42n nfin=4 $ 5 uA tail
Nap_in aap rep tap vdd pmos_slvt l=42n nfin=4 $ input pair
Nap_fb afp vctrl tap vdd pmos_slvt l=42n nfin=4 $ input pair
Nap_ld aap aap vss vss nmos_slvt l=42n nfin=2 $ input side diode
Nap_fd afp afp vss vss nmos_slvt l=42n nfin=2 $ input side diode
Nap_dn pctl aap vss vss nmos_slvt l=84n nfin=2 $ sinks from pctl, long for gain
Nap_x cp afp vss vss nmos_slvt l=42n nfin=2 $ turns the other side around
Nap_cd cp cp vdd vdd pmos_slvt l=42n nfin=2 $ turnaround diode
Nap_up pctl cp vdd vdd pmos_slvt l=84n nfin=2 $ sources into pctl, long for gain

* dump buffer, nmos half
Nbn_tail tn nb vss vss nmos_slvt l=42n nfin=8 $ 10 uA tail
Nbn_in an vctrl tn vss nmos_slvt l=21n nfin=4 $ input pair, works down to about 0.25 V
Nbn_fb dump dump tn vss nmos_slvt l=21n nfin=4 $ input pair
Nbn_ld an an vdd vdd pmos_slvt l=42n nfin=4 $ mirror load
Nbn_lm dump an vdd vdd pmos_slvt l=42n nfin=4 $ mirror load

* dump buffer, pmos half
Nbp_tail tp pb vdd vdd pmos_slvt l=42n nfin=8 $ 10 uA tail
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
Cw_pctl pctl vss {cwire}
Cw_rsup rsup vss {cwire}
Cw_rep rep vss {cwire}
Cw_rsdn rsdn vss {cwire}
Cw_tan tan vss {cwire}
Cw_aan aan vss {cwire}
Cw_tap tap vss {cwire}
Cw_aap aap vss {cwire}
Cw_afn afn vss {cwire}
Cw_cn cn vss {cwire}
Cw_afp afp vss {cwire}
Cw_cp cp vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends charge_pump
