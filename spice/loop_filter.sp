.subckt loop_filter vctrl park p0 p1 vdd vss

Cf vctrl vss {2p*cfactor} $ 2 pF keeps g near 0.14 with the range currents of 20 to 56 uA

* control inverters
Np0b_p p0b p0 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Np0b_n p0b p0 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Np1b_p p1b p1 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Np1b_n p1b p1 vss vss nmos_rvt l=21n nfin=1 $ static control inverter

* idle decode
Nid_pa idle_b p0b vdd vdd pmos_rvt l=21n nfin=1 $ nand of p0b and p1b
Nid_pb idle_b p1b vdd vdd pmos_rvt l=21n nfin=1 $ nand of p0b and p1b
Nid_na idle_b p0b id_m vss nmos_rvt l=21n nfin=2 $ nand of p0b and p1b
Nid_nb id_m p1b vss vss nmos_rvt l=21n nfin=2 $ nand of p0b and p1b
Nid_p idle idle_b vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Nid_n idle idle_b vss vss nmos_rvt l=21n nfin=1 $ static control inverter

* reference ladder
* Both ends are cut while no preset is selected, so the ladder draws no current.
Nlt_0 lad_top p0b vdd vdd pmos_sram l=21n nfin=64 $ ladder enable for 01 and 11, sram for low leakage into the floating taps
Nlt_1 lad_top p1b vdd vdd pmos_sram l=21n nfin=64 $ ladder enable for 10 and 11
Rl_top lad_top tap_top {185*rfactor}
Rl_upper tap_top tap_mid {400*rfactor}
Rl_lower tap_mid tap_bot {400*rfactor}
Rl_bot tap_bot lad_bot {215*rfactor}
Nlb_0 lad_bot p0 vss vss nmos_sram l=21n nfin=48 $ ladder enable for 01 and 11, sram for low leakage into the floating taps
Nlb_1 lad_bot p1 vss vss nmos_sram l=21n nfin=48 $ ladder enable for 10 and 11

* preset switches
* Series pairs decode p1 p0 in place of gates. Each device is wide enough that the pair and the
* ladder bring Cf to its tap well inside the 8 cycles for which search and pull-in hold the
* preset: 5 ns after a change of tap, 3.6 % of the step is left at tt and 21 % at ss. The device
* on the vctrl side of every pair is off while no preset is selected.
Nmid_a mid_m p1b tap_mid vss nmos_rvt l=21n nfin=96 $ mid tap for 01, rvt trades drive for leakage at 125 C
Nmid_b vctrl p0 mid_m vss nmos_rvt l=21n nfin=96 $ mid tap for 01
Ntop_a top_m p0 tap_top vdd pmos_rvt l=21n nfin=128 $ top tap for 10
Ntop_b vctrl p1b top_m vdd pmos_rvt l=21n nfin=128 $ top tap for 10
Nbot_a bot_m p0 tap_bot vss nmos_rvt l=21n nfin=64 $ bottom tap for 11
Nbot_b vctrl p1 bot_m vss nmos_rvt l=21n nfin=64 $ bottom tap for 11

* parking
* While no preset is selected the series nodes sit at park, which the pump holds at vctrl, so
* the idle switches see almost no drain voltage and the ladder's leakage goes to park instead.
Npk_mn mid_m idle park vss nmos_rvt l=21n nfin=2 $ parks the mid pair
Npk_mp mid_m idle_b park vdd pmos_rvt l=21n nfin=2 $ parks the mid pair
Npk_tn top_m idle park vss nmos_rvt l=21n nfin=2 $ parks the top pair
Npk_tp top_m idle_b park vdd pmos_rvt l=21n nfin=2 $ parks the top pair
Npk_bn bot_m idle park vss nmos_rvt l=21n nfin=2 $ parks the bottom pair
Npk_bp bot_m idle_b park vdd pmos_rvt l=21n nfin=2 $ parks the bottom pair

* wire loads
Cw_p0b p0b vss {cwire}
Cw_p1b p1b vss {cwire}
Cw_idle_b idle_b vss {cwire}
Cw_id_m id_m vss {cwire}
Cw_idle idle vss {cwire}
Cw_lad_top lad_top vss {cwire}
Cw_lad_bot lad_bot vss {cwire}
Cw_tap_top tap_top vss {cwire}
Cw_tap_mid tap_mid vss {cwire}
Cw_tap_bot tap_bot vss {cwire}
Cw_mid_m mid_m vss {cwire}
Cw_top_m top_m vss {cwire}
Cw_bot_m bot_m vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends loop_filter
