.subckt charge_pump up upb dn dnb en i0 i1 pb vctrl dump vdd vss

* enable
Nenb_p enb en vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Nenb_n enb en vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Nnoff nb enb vss vss nmos_rvt l=21n nfin=1 $ holds the nmos mirrors off while en is low
Nsoff ns enb vss vss nmos_rvt l=21n nfin=1 $ holds the scaled sink bias off while en is low
Ncoff pctl en vdd vdd pmos_rvt l=21n nfin=1 $ holds the up source off while en is low

* bias
* pb is the reference diode of pump_bias, Csc vref fref, so Icp follows Cf and vdd and
* neither the resistors nor temperature. The trim DAC shares it, and en leaves it running.
Nb_lo nb pb vdd vdd pmos_slvt l=84n nfin=16 $ mirror feeding the nmos diode
Nb_ref nb nb vss vss nmos_slvt l=84n nfin=16 $ nmos reference diode

* current range
* Segments of 10, 4, 10 and 4 fins give 10, 14, 20 and 28 fins for icp_range 0 to 3. The last
* segment needs both bits, so its switches are in series and no decoder is needed.
Nrg_base ns pb vdd vdd pmos_slvt l=84n nfin=10 $ range 0, five eighths of the reference
Nrg_a rga pb vdd vdd pmos_slvt l=84n nfin=4 $ added by i0
Nrg_b rgb pb vdd vdd pmos_slvt l=84n nfin=10 $ added by i1
Nrg_c rgc pb vdd vdd pmos_slvt l=84n nfin=4 $ added by i0 and i1 together
Nrs_a ns i0 rga vss nmos_slvt l=21n nfin=2 $ segment switch
Nrs_b ns i1 rgb vss nmos_slvt l=21n nfin=2 $ segment switch
Nrs_c1 rgc_m i0 rgc vss nmos_slvt l=21n nfin=2 $ series segment switch
Nrs_c2 ns i1 rgc_m vss nmos_slvt l=21n nfin=2 $ series segment switch
Nns ns ns vss vss nmos_slvt l=84n nfin=16 $ scaled sink diode, a quarter of the sink

* current sources
Nsrc_up sup pctl vdd vdd pmos_rvt l=84n nfin=64 $ rvt puts pctl near mid-supply, where both amplifier halves can drive it
Nsrc_dn sdn ns vss vss nmos_slvt l=84n nfin=64 $ four times the scaled diode

* steering
Nup_out vctrl upb sup vdd pmos_slvt l=21n nfin=16 $ keeps the source saturated at the window top
Nup_dump dump up sup vdd pmos_slvt l=21n nfin=16 $ matches the output switch
Ndn_out vctrl dn sdn vss nmos_slvt l=21n nfin=16 $ keeps the sink saturated at the window bottom
Ndn_dump dump dnb sdn vss nmos_slvt l=21n nfin=16 $ matches the output switch
Nup_dmy vctrl up vctrl vdd pmos_slvt l=21n nfin=8 $ half-size dummy, takes back the output switch's channel charge
Ndn_dmy vctrl dnb vctrl vss nmos_slvt l=21n nfin=8 $ half-size dummy, takes back the output switch's channel charge

* complement loads
* The PFD's upb and dnb cross about 2 ps ahead of up and dn, most at the end of the pulse, so
* each pair took its switch charge from vctrl and gave it back unevenly, a fixed charge of
* about 120 aC a cycle at tt whatever the range. These loads hold the complements back until
* both switches of a pair hand over alike at the start and the end of the pulse. 2.5 fF
* held the offset at code 32 within -0.12 to 1.16 ps over the ranges at tt, ss and ff,
* where 2 fF left 1.6 ps on range 0 at ss and 3 fF pushed range 3 to -4.1 ps at the window top.
Cld_upb upb vss {2.5f*cfactor}
Cld_dnb dnb vss {2.5f*cfactor}

* replica
* A quarter-size copy of both sources, in series through always-on copies of the output
* switches, is never switched, so the balance loop keeps its point through long pulses.
Nrp_up rsup pctl vdd vdd pmos_rvt l=84n nfin=16 $ quarter of the up source
Nrp_us rep vss rsup vdd pmos_slvt l=21n nfin=4 $ quarter of the output switch, always on
Nrp_ds rep vdd rsdn vss nmos_slvt l=21n nfin=4 $ quarter of the output switch, always on
Nrp_dn rsdn ns vss vss nmos_slvt l=84n nfin=16 $ quarter of the sink

* balance amplifier
* The amplifier trims the up source until the replica's middle sits at vctrl, which holds only
* when UP equals DN at that voltage. The halves are complementary so the loop works across the
* whole window.
Nan_tail tn nb vss vss nmos_slvt l=84n nfin=16 $ tail at the reference current
Nan_in an rep tn vss nmos_slvt l=84n nfin=4 $ input pair
Nan_fb pctl vctrl tn vss nmos_slvt l=84n nfin=4 $ input pair
Nan_ld an an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load
Nan_lm pctl an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load
Nap_tail tp pb vdd vdd pmos_slvt l=84n nfin=16 $ tail at the reference current
Nap_in ap rep tp vdd pmos_slvt l=84n nfin=4 $ input pair
Nap_fb pctl vctrl tp vdd pmos_slvt l=84n nfin=4 $ input pair
Nap_ld ap ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
Nap_lm pctl ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
* series resistor gives the zero that keeps the two-integrator loop stable
Rz pctl cz {5k*rfactor}
Cc cz vdd {500f*cfactor}
Crep rep vss {50f*cfactor}

* dump follower
* The dump takes a whole source while the other one pulses, so the follower holds it at vctrl
* with tails at four references and a capacitor that absorbs the pulse. The node also parks the
* filter's idle preset switches. Any offset of the dump from vctrl is charged onto sup and sdn at
* every pulse (about 19 fF), which is why the loads are so wide.
Nfn_tail ftn nb vss vss nmos_slvt l=84n nfin=64 $ four references
Nfn_in fan vctrl ftn vss nmos_slvt l=84n nfin=32 $ input pair, wide for gain
Nfn_fb dump dump ftn vss nmos_slvt l=84n nfin=32 $ input pair, wide for gain
Nfn_ld fan fan vdd vdd pmos_slvt l=84n nfin=64 $ mirror load, wide for a low saturation voltage at the window edges
Nfn_lm dump fan vdd vdd pmos_slvt l=84n nfin=64 $ mirror load, wide for a low saturation voltage at the window edges
Nfp_tail ftp pb vdd vdd pmos_slvt l=84n nfin=64 $ four references
Nfp_in fap vctrl ftp vdd pmos_slvt l=84n nfin=32 $ input pair, wide for gain
Nfp_fb dump dump ftp vdd pmos_slvt l=84n nfin=32 $ input pair, wide for gain
Nfp_ld fap fap vss vss nmos_slvt l=84n nfin=64 $ mirror load, wide for a low saturation voltage at the window edges
Nfp_lm dump fap vss vss nmos_slvt l=84n nfin=64 $ mirror load, wide for a low saturation voltage at the window edges
Cdump dump vss {200f*cfactor}

* wire loads
Cw_enb enb vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_ns ns vss {cwire}
Cw_rga rga vss {cwire}
Cw_rgb rgb vss {cwire}
Cw_rgc rgc vss {cwire}
Cw_rgc_m rgc_m vss {cwire}
Cw_sup sup vss {cwire}
Cw_sdn sdn vss {cwire}
Cw_rsup rsup vss {cwire}
Cw_rsdn rsdn vss {cwire}
Cw_rep rep vss {cwire}
Cw_dump dump vss {cwire}
Cw_tn tn vss {cwire}
Cw_pctl pctl vss {cwire}
Cw_cz cz vss {cwire}
Cw_an an vss {cwire}
Cw_tp tp vss {cwire}
Cw_ap ap vss {cwire}
Cw_ftn ftn vss {cwire}
Cw_fan fan vss {cwire}
Cw_ftp ftp vss {cwire}
Cw_fap fap vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends charge_pump
