.subckt loop_filter vctrl p0 p1 vdd vss

Cf vctrl vss {1p*cfactor}

* preset decode
Np0b_p p0b p0 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Np0b_n p0b p0 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Np1b_p p1b p1 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Np1b_n p1b p1 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
xmid_b vss vdd p0 p1b mid_b NAND2x1_ASAP7_75t_R
xtop_b vss vdd p0b p1 top_b NAND2x1_ASAP7_75t_R
xbot_b vss vdd p0 p1 bot_b NAND2x1_ASAP7_75t_R
Nmid_p mid mid_b vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Nmid_n mid mid_b vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Ntop_p top top_b vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Ntop_n top top_b vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Nbot_p bot bot_b vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Nbot_n bot bot_b vss vss nmos_rvt l=21n nfin=1 $ static control inverter

* reference ladder
Rl_top vdd tap_top {600*rfactor}
Rl_upper tap_top tap_mid {800*rfactor}
Rl_lower tap_mid tap_bot {800*rfactor}
Rl_bot tap_bot vss {600*rfactor}

* preset switches
Nsw_mid_n vctrl mid tap_mid vss nmos_lvt l=21n nfin=8 $ low threshold, the mid tap leaves only vdd/2 of drive
Nsw_mid_p vctrl mid_b tap_mid vdd pmos_lvt l=21n nfin=8 $ pmos half for the mid tap
Nsw_top vctrl top_b tap_top vdd pmos_lvt l=21n nfin=8 $ pmos alone passes the top tap
Nsw_bot vctrl bot tap_bot vss nmos_lvt l=21n nfin=8 $ nmos alone passes the bottom tap

* wire loads
Cw_p0b p0b vss {cwire}
Cw_p1b p1b vss {cwire}
Cw_mid_b mid_b vss {cwire}
Cw_top_b top_b vss {cwire}
Cw_bot_b bot_b vss {cwire}
Cw_mid mid vss {cwire}
Cw_top top vss {cwire}
Cw_bot bot vss {cwire}
Cw_tap_top tap_top vss {cwire}
Cw_tap_mid tap_mid vss {cwire}
Cw_tap_bot tap_bot vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends loop_filter
