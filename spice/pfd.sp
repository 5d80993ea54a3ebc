.subckt pfd ref_q fb_q ref_clk rst up upb dn dnb vdd vss

* state flops
xflop_up vss vdd ref_q vdd resetn vdd qn_up DFFASRHQNx1_ASAP7_75t_R
xflop_dn vss vdd fb_q vdd resetn vdd qn_dn DFFASRHQNx1_ASAP7_75t_R

* delay bias
* A delta-vgs reference like the pump's starves the reset delay, so the pulse varies less
* over corners than a gate chain would.
Rstart vdd nb {40meg*rfactor}
Nb_ref nb nb vss vss nmos_slvt l=84n nfin=2 $ unit side of the delta-vgs pair
Nb_big pb nb sb vss nmos_slvt l=84n nfin=16 $ eight times the unit side
Rb sb vss {80k*rfactor}
Nb_lo nb pb vdd vdd pmos_slvt l=84n nfin=2 $ mirror feeding the unit side
Nb_dio pb pb vdd vdd pmos_slvt l=84n nfin=2 $ pmos reference diode

* per-cycle clear
* A pulse on the fall of ref_clk, 2 ns after the comparison, clears any flop that an edge left
* set without its partner, so an unpaired edge can hold UP or DN for one cycle at most.
Ncd1_n cd1 ref_clk vss vss nmos_rvt l=84n nfin=1 $ long channel, the three stages set the clear width
Ncd1_p cd1 ref_clk vdd vdd pmos_rvt l=84n nfin=1 $ long channel, clear width
Ncd2_n cd2 cd1 vss vss nmos_rvt l=84n nfin=1 $ long channel, clear width
Ncd2_p cd2 cd1 vdd vdd pmos_rvt l=84n nfin=1 $ long channel, clear width
Ncd3_n cd3 cd2 vss vss nmos_rvt l=84n nfin=1 $ long channel, clear width
Ncd3_p cd3 cd2 vdd vdd pmos_rvt l=84n nfin=1 $ long channel, clear width
Ncl_pa cl_m ref_clk vdd vdd pmos_rvt l=21n nfin=2 $ nor of ref_clk and its delayed complement
Ncl_pb clr cd3 cl_m vdd pmos_rvt l=21n nfin=2 $ nor of ref_clk and its delayed complement
Ncl_na clr ref_clk vss vss nmos_rvt l=21n nfin=1 $ nor pull-down
Ncl_nb clr cd3 vss vss nmos_rvt l=21n nfin=1 $ nor pull-down

* reset path
* The nor reads buffered copies of qn. On qn itself, the nor's output pfet coupled the rise of
* both into the later qn only, which slowed that output by up to 2.5 ps at ss.
Nqb_up_n q_up qn_up vss vss nmos_slvt l=21n nfin=1 $ one fin keeps qn's load light
Nqb_up_p q_up qn_up vdd vdd pmos_slvt l=21n nfin=1 $ one fin keeps qn's load light
Nqd_up_n qn_up_b q_up vss vss nmos_slvt l=21n nfin=2 $ drives the nor input
Nqd_up_p qn_up_b q_up vdd vdd pmos_slvt l=21n nfin=2 $ drives the nor input
Nqb_dn_n q_dn qn_dn vss vss nmos_slvt l=21n nfin=1 $ copy of the up buffer
Nqb_dn_p q_dn qn_dn vdd vdd pmos_slvt l=21n nfin=1 $ copy of the up buffer
Nqd_dn_n qn_dn_b q_dn vss vss nmos_slvt l=21n nfin=2 $ copy of the up buffer
Nqd_dn_p qn_dn_b q_dn vdd vdd pmos_slvt l=21n nfin=2 $ copy of the up buffer
Nbo_pa bo_m qn_up_b vdd vdd pmos_slvt l=21n nfin=4 $ nor of the two qn
Nbo_pb both qn_dn_b bo_m vdd pmos_slvt l=21n nfin=4 $ nor of the two qn
Nbo_na both qn_up_b vss vss nmos_slvt l=21n nfin=2 $ nor of the two qn
Nbo_nb both qn_dn_b vss vss nmos_slvt l=21n nfin=2 $ nor of the two qn
* resetn falls through the starved pair, so its slope sets most of the pulse
Nrs_pc rs_c clr vdd vdd pmos_rvt l=21n nfin=3 $ at the supply, off only for the clear
Nrs_pa rs_m rst rs_c vdd pmos_rvt l=21n nfin=2 $ releases the flops quickly
Nrs_pb resetn both rs_m vdd pmos_rvt l=21n nfin=2 $ releases the flops quickly
Nrs_na resetn both rs_s vss nmos_slvt l=21n nfin=2 $ switch of the starved pull-down
Nrs_ns rs_s nb vss vss nmos_slvt l=84n nfin=32 $ starving source, a fixed multiple of the reference; 32 in place of 23 takes back the qn buffers and keeps the pulse at 37.9 ps at tt
Nrs_nr resetn rst vss vss nmos_rvt l=21n nfin=1 $ holds the flops in reset
Nrs_nc resetn clr vss vss nmos_rvt l=21n nfin=1 $ the per-cycle clear
Nbd_p both_d resetn vdd vdd pmos_slvt l=21n nfin=4 $ gates both outputs
Nbd_n both_d resetn vss vss nmos_slvt l=21n nfin=4 $ gates both outputs

* output gating
* The pulse is ended here because the flops take about 70 ps from reset to qn.
Ngu_pa gu_m qn_up vdd vdd pmos_rvt l=21n nfin=8 $ series pmos of the up nor
Ngu_pb upi both_d gu_m vdd pmos_slvt l=21n nfin=8 $ series pmos of the up nor
Ngu_na upi qn_up vss vss nmos_rvt l=21n nfin=4 $ up nor pull-down
Ngu_nb upi both_d vss vss nmos_slvt l=21n nfin=4 $ up nor pull-down
Ngd_pa gd_m qn_dn vdd vdd pmos_rvt l=21n nfin=8 $ series pmos of the dn nor
Ngd_pb dni both_d gd_m vdd pmos_slvt l=21n nfin=8 $ series pmos of the dn nor
Ngd_na dni qn_dn vss vss nmos_rvt l=21n nfin=4 $ dn nor pull-down
Ngd_nb dni both_d vss vss nmos_slvt l=21n nfin=4 $ dn nor pull-down

* complementary drive
* Every pump switch gate is one output inverter from a pair that crosses together: the true
* side passes an inverter and the complement a transmission gate of the same delay, and a
* cross-coupled pair pulls the two crossings into step. up, upb, dn and dnb then change at
* the same instant, so no source is ever cut off from both of its switches.
Nut_p ut upi vdd vdd pmos_rvt l=21n nfin=4 $ true side of the up pair
Nut_n ut upi vss vss nmos_rvt l=21n nfin=4 $ true side of the up pair
Nuc_n uc vdd upi vss nmos_rvt l=21n nfin=4 $ transmission gate, complement side of the up pair
Nuc_p uc vss upi vdd pmos_rvt l=21n nfin=4 $ transmission gate, complement side of the up pair
Nuk_tp uc ut vdd vdd pmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nuk_tn uc ut vss vss nmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nuk_cp ut uc vdd vdd pmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nuk_cn ut uc vss vss nmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nuo_p up ut vdd vdd pmos_rvt l=21n nfin=8 $ drives the up dump switch and the trim
Nuo_n up ut vss vss nmos_rvt l=21n nfin=8 $ drives the up dump switch and the trim
Nub_p upb uc vdd vdd pmos_rvt l=21n nfin=8 $ drives the up output switch
Nub_n upb uc vss vss nmos_rvt l=21n nfin=8 $ drives the up output switch
Ndt_p dt dni vdd vdd pmos_rvt l=21n nfin=4 $ true side of the dn pair
Ndt_n dt dni vss vss nmos_rvt l=21n nfin=4 $ true side of the dn pair
Ndc_n dc vdd dni vss nmos_rvt l=21n nfin=4 $ transmission gate, complement side of the dn pair
Ndc_p dc vss dni vdd pmos_rvt l=21n nfin=4 $ transmission gate, complement side of the dn pair
Ndk_tp dc dt vdd vdd pmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Ndk_tn dc dt vss vss nmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Ndk_cp dt dc vdd vdd pmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Ndk_cn dt dc vss vss nmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Ndo_p dn dt vdd vdd pmos_rvt l=21n nfin=8 $ drives the dn output switch and the trim
Ndo_n dn dt vss vss nmos_rvt l=21n nfin=8 $ drives the dn output switch and the trim
Ndb_p dnb dc vdd vdd pmos_rvt l=21n nfin=8 $ drives the dn dump switch
Ndb_n dnb dc vss vss nmos_rvt l=21n nfin=8 $ drives the dn dump switch

* wire loads
Cw_qn_up qn_up vss {cwire}
Cw_qn_dn qn_dn vss {cwire}
Cw_q_up q_up vss {cwire}
Cw_q_dn q_dn vss {cwire}
Cw_qn_up_b qn_up_b vss {cwire}
Cw_qn_dn_b qn_dn_b vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_sb sb vss {cwire}
Cw_cd1 cd1 vss {cwire}
Cw_cd2 cd2 vss {cwire}
Cw_cd3 cd3 vss {cwire}
Cw_cl_m cl_m vss {cwire}
Cw_clr clr vss {cwire}
Cw_rs_c rs_c vss {cwire}
Cw_bo_m bo_m vss {cwire}
Cw_both both vss {cwire}
Cw_rs_m rs_m vss {cwire}
Cw_rs_s rs_s vss {cwire}
Cw_resetn resetn vss {cwire}
Cw_both_d both_d vss {cwire}
Cw_gu_m gu_m vss {cwire}
Cw_gd_m gd_m vss {cwire}
Cw_upi upi vss {cwire}
Cw_dni dni vss {cwire}
Cw_ut ut vss {cwire}
Cw_uc uc vss {cwire}
Cw_dt dt vss {cwire}
Cw_dc dc vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
