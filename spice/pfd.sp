.subckt pfd ref_q fb_q rst up upb dn dnb vdd vss

* state flops
xflop_up vss vdd ref_q vdd resetn vdd qn_up DFFASRHQNx1_ASAP7_75t_R
xflop_dn vss vdd fb_q vdd resetn vdd qn_dn DFFASRHQNx1_ASAP7_75t_R

* reset path
xboth vss vdd qn_up qn_dn both NOR2x1_ASAP7_75t_R
Nd1p d1 both vdd vdd pmos_rvt l=21n nfin=1 $ chain length sets the reset pulse
Nd1n d1 both vss vss nmos_rvt l=21n nfin=1 $ chain length sets the reset pulse
Nd2p d2 d1 vdd vdd pmos_rvt l=21n nfin=1 $ chain length sets the reset pulse
Nd2n d2 d1 vss vss nmos_rvt l=21n nfin=1 $ chain length sets the reset pulse
Nd3p d3 d2 vdd vdd pmos_rvt l=21n nfin=1 $ chain length sets the reset pulse
Nd3n d3 d2 vss vss nmos_rvt l=21n nfin=1 $ chain length sets the reset pulse
Nd4p both_d d3 vdd vdd pmos_rvt l=21n nfin=2 $ drives both gating nors and the clear nor
Nd4n both_d d3 vss vss nmos_rvt l=21n nfin=2 $ drives both gating nors and the clear nor
xclear vss vdd both_d rst resetn NOR2x1_ASAP7_75t_R

* output gating
* The pulse is ended here rather than by the flops, whose reset to QN alone takes about 70 ps.
Ngu_p1 gu_m qn_up vdd vdd pmos_rvt l=21n nfin=2 $ series pmos of the gating nor
Ngu_p2 gu both_d gu_m vdd pmos_rvt l=21n nfin=2 $ series pmos of the gating nor
Ngu_n1 gu qn_up vss vss nmos_rvt l=21n nfin=1 $ gating nor pulldown
Ngu_n2 gu both_d vss vss nmos_rvt l=21n nfin=1 $ gating nor pulldown
Ngd_p1 gd_m qn_dn vdd vdd pmos_rvt l=21n nfin=2 $ series pmos of the gating nor
Ngd_p2 gd both_d gd_m vdd pmos_rvt l=21n nfin=2 $ series pmos of the gating nor
Ngd_n1 gd qn_dn vss vss nmos_rvt l=21n nfin=1 $ gating nor pulldown
Ngd_n2 gd both_d vss vss nmos_rvt l=21n nfin=1 $ gating nor pulldown

* up drivers
Nua_p ua gu vdd vdd pmos_rvt l=21n nfin=1 $ first stage, light load on the nor
Nua_n ua gu vss vss nmos_rvt l=21n nfin=1 $ first stage
Nub_p ub vss gu vdd pmos_rvt l=21n nfin=1 $ pass gate stands in for an inverter delay
Nub_n ub vdd gu vss nmos_rvt l=21n nfin=1 $ pass gate
Nua2p ua2 ua vdd vdd pmos_rvt l=21n nfin=2 $ second stage
Nua2n ua2 ua vss vss nmos_rvt l=21n nfin=2 $ second stage
Nub2p ub2 ub vdd vdd pmos_rvt l=21n nfin=2 $ second stage
Nub2n ub2 ub vss vss nmos_rvt l=21n nfin=2 $ second stage
Nxu1p ua2 ub2 vdd vdd pmos_rvt l=21n nfin=1 $ weak cross couple aligns the crossings
Nxu1n ua2 ub2 vss vss nmos_rvt l=21n nfin=1 $ weak cross couple
Nxu2p ub2 ua2 vdd vdd pmos_rvt l=21n nfin=1 $ weak cross couple
Nxu2n ub2 ua2 vss vss nmos_rvt l=21n nfin=1 $ weak cross couple
Nup_p up ub2 vdd vdd pmos_rvt l=21n nfin=4 $ drives the pump and trim switch gates
Nup_n up ub2 vss vss nmos_rvt l=21n nfin=4 $ drives the pump and trim switch gates
Nupbp upb ua2 vdd vdd pmos_rvt l=21n nfin=4 $ same drive as up
Nupbn upb ua2 vss vss nmos_rvt l=21n nfin=4 $ same drive as up

* dn drivers
Nda_p da gd vdd vdd pmos_rvt l=21n nfin=1 $ first stage, light load on the nor
Nda_n da gd vss vss nmos_rvt l=21n nfin=1 $ first stage
Ndb_p db vss gd vdd pmos_rvt l=21n nfin=1 $ pass gate stands in for an inverter delay
Ndb_n db vdd gd vss nmos_rvt l=21n nfin=1 $ pass gate
Nda2p da2 da vdd vdd pmos_rvt l=21n nfin=2 $ second stage
Nda2n da2 da vss vss nmos_rvt l=21n nfin=2 $ second stage
Ndb2p db2 db vdd vdd pmos_rvt l=21n nfin=2 $ second stage
Ndb2n db2 db vss vss nmos_rvt l=21n nfin=2 $ second stage
Nxd1p da2 db2 vdd vdd pmos_rvt l=21n nfin=1 $ weak cross couple aligns the crossings
Nxd1n da2 db2 vss vss nmos_rvt l=21n nfin=1 $ weak cross couple
Nxd2p db2 da2 vdd vdd pmos_rvt l=21n nfin=1 $ weak cross couple
Nxd2n db2 da2 vss vss nmos_rvt l=21n nfin=1 $ weak cross couple
Ndn_p dn db2 vdd vdd pmos_rvt l=21n nfin=4 $ drives the pump and trim switch gates
Ndn_n dn db2 vss vss nmos_rvt l=21n nfin=4 $ drives the pump and trim switch gates
Ndnbp dnb da2 vdd vdd pmos_rvt l=21n nfin=4 $ same drive as dn
Ndnbn dnb da2 vss vss nmos_rvt l=21n nfin=4 $ same drive as dn

* wire loads
Cw_qn_up qn_up vss {cwire}
Cw_qn_dn qn_dn vss {cwire}
Cw_both both vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_both_d both_d vss {cwire}
Cw_gu_m gu_m vss {cwire}
Cw_gu gu vss {cwire}
Cw_gd_m gd_m vss {cwire}
Cw_gd gd vss {cwire}
Cw_resetn resetn vss {cwire}
Cw_ua ua vss {cwire}
Cw_ub ub vss {cwire}
Cw_ua2 ua2 vss {cwire}
Cw_ub2 ub2 vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_da2 da2 vss {cwire}
Cw_db2 db2 vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
