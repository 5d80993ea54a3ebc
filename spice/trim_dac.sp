.subckt trim_dac up dn t0 t1 t2 t3 t4 t5 i0 i1 pb vctrl vdd vss

* unit bias
* 3/16 of the pump's reference, taken from the shared diode of pump_bias and rebuilt on a diode
* of its own at the former density, so a unit stays a fixed fraction of Icp.
Nub_m un pb vdd vdd pmos_slvt l=84n nfin=3 $ 3/16 of the 16-fin reference diode
Nub_n un un vss vss nmos_slvt l=84n nfin=3 $ turns the copy round
Nub_c ub un vss vss nmos_slvt l=84n nfin=3 $ equal to its diode
Nub_dio ub ub vdd vdd pmos_slvt l=84n nfin=9 $ one fin over the former density, which takes back the copy's gain at its higher drain voltage

* current range
* The same segments as the pump's range at half its fin counts, so the unit follows Icp.
Nrg_base nu ub vdd vdd pmos_slvt l=84n nfin=5 $ range 0
Nrg_a rga ub vdd vdd pmos_slvt l=84n nfin=2 $ added by i0
Nrg_b rgb ub vdd vdd pmos_slvt l=84n nfin=5 $ added by i1
Nrg_c rgc ub vdd vdd pmos_slvt l=84n nfin=2 $ added by i0 and i1 together
Nrs_a nu i0 rga vss nmos_slvt l=21n nfin=1 $ segment switch
Nrs_b nu i1 rgb vss nmos_slvt l=21n nfin=1 $ segment switch
Nrs_c1 rgc_m i0 rgc vss nmos_slvt l=21n nfin=1 $ series segment switch
Nrs_c2 nu i1 rgc_m vss nmos_slvt l=21n nfin=1 $ series segment switch
Nnu nu nu vss vss nmos_slvt l=84n nfin=3 $ scaled diode at the reference's density
Npu pu nu vss vss nmos_slvt l=84n nfin=3 $ feeds the unit diode
Npu_dio pu pu vdd vdd pmos_slvt l=84n nfin=6 $ one fin of this diode is one unit

* overlap
Nov_pa ov_n up vdd vdd pmos_rvt l=21n nfin=2 $ nand of up and dn, drives the pair below
Nov_pb ov_n dn vdd vdd pmos_rvt l=21n nfin=2 $ nand of up and dn, drives the pair below
Nov_na ov_n up ov_m vss nmos_rvt l=21n nfin=4 $ nand of up and dn, drives the pair below
Nov_nb ov_m dn vss vss nmos_rvt l=21n nfin=4 $ nand of up and dn, drives the pair below

* complementary drive
* As in the PFD, a true and a complement that cross together drive each switch pair, so the
* sources are never cut off from both of their switches.
Not_p ot ov_n vdd vdd pmos_rvt l=21n nfin=3 $ true side, three times the cross-coupled pair
Not_n ot ov_n vss vss nmos_rvt l=21n nfin=3 $ true side, three times the cross-coupled pair
Noc_n oc vdd ov_n vss nmos_rvt l=21n nfin=3 $ transmission gate, complement side
Noc_p oc vss ov_n vdd pmos_rvt l=21n nfin=3 $ transmission gate, complement side
Nok_tp oc ot vdd vdd pmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nok_tn oc ot vss vss nmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nok_cp ot oc vdd vdd pmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nok_cn ot oc vss vss nmos_rvt l=21n nfin=1 $ cross-coupled pair, weak against the drivers
Nov_bp ovb ot vdd vdd pmos_rvt l=21n nfin=2 $ low during the overlap
Nov_bn ovb ot vss vss nmos_rvt l=21n nfin=2 $ low during the overlap
Nov_tp ov oc vdd vdd pmos_rvt l=21n nfin=2 $ high during the overlap
Nov_tn ov oc vss vss nmos_rvt l=21n nfin=2 $ high during the overlap

* bit selects
* Every source stays on and its bit steers the drain to sup or to vss. Switching the gates
* instead kicked pu with each source's gate charge, which took over 1.5 ns to settle.
Ntb0_p tb0 t0 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Ntb0_n tb0 t0 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Ntb1_p tb1 t1 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Ntb1_n tb1 t1 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Ntb2_p tb2 t2 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Ntb2_n tb2 t2 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Ntb3_p tb3 t3 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Ntb3_n tb3 t3 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Ntb4_p tb4 t4 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Ntb4_n tb4 t4 vss vss nmos_rvt l=21n nfin=1 $ static control inverter
Ntb5_p tb5 t5 vdd vdd pmos_rvt l=21n nfin=1 $ static control inverter
Ntb5_n tb5 t5 vss vss nmos_rvt l=21n nfin=1 $ static control inverter

* up array
* A cleared bit's drain sits about 0.2 V above vss, where its source stays saturated.
Nsrc0 d0 pu vdd vdd pmos_slvt l=84n nfin=1 $ one unit
Nsrc1 d1 pu vdd vdd pmos_slvt l=84n nfin=2 $ two units
Nsrc2 d2 pu vdd vdd pmos_slvt l=84n nfin=4 $ four units
Nsrc3 d3 pu vdd vdd pmos_slvt l=84n nfin=8 $ eight units
Nsrc4 d4 pu vdd vdd pmos_slvt l=84n nfin=16 $ sixteen units
Nsrc5 d5 pu vdd vdd pmos_slvt l=84n nfin=32 $ thirty-two units
Nsel0 sup tb0 d0 vdd pmos_slvt l=21n nfin=1 $ one fin, the bit's current is small
Nrej0 vss t0 d0 vdd pmos_slvt l=21n nfin=1 $ matches the select switch
Nsel1 sup tb1 d1 vdd pmos_slvt l=21n nfin=1 $ one fin, the bit's current is small
Nrej1 vss t1 d1 vdd pmos_slvt l=21n nfin=1 $ matches the select switch
Nsel2 sup tb2 d2 vdd pmos_slvt l=21n nfin=1 $ one fin, the bit's current is small
Nrej2 vss t2 d2 vdd pmos_slvt l=21n nfin=1 $ matches the select switch
Nsel3 sup tb3 d3 vdd pmos_slvt l=21n nfin=2 $ 0.65 uA a fin, as bit 2, so the selected drains sit alike
Nrej3 vss t3 d3 vdd pmos_slvt l=21n nfin=2 $ matches the select switch
Nsel4 sup tb4 d4 vdd pmos_slvt l=21n nfin=4 $ 0.65 uA a fin, as bit 2, so the selected drains sit alike
Nrej4 vss t4 d4 vdd pmos_slvt l=21n nfin=4 $ matches the select switch
Nsel5 sup tb5 d5 vdd pmos_slvt l=21n nfin=8 $ 0.65 uA a fin, as bit 2, so the selected drains sit alike
Nrej5 vss t5 d5 vdd pmos_slvt l=21n nfin=8 $ matches the select switch
Nup_out vctrl ovb sup vdd pmos_slvt l=21n nfin=4 $ on during the overlap only
Nup_dump dump ov sup vdd pmos_slvt l=21n nfin=4 $ matches the output switch

* fixed dn, 32 units
Nsink sdn nu vss vss nmos_slvt l=84n nfin=16 $ 32 units
Ndn_out vctrl ov sdn vss nmos_slvt l=21n nfin=4 $ on during the overlap only
Ndn_dump dump ovb sdn vss nmos_slvt l=21n nfin=4 $ matches the output switch

* dump follower, nmos half
Nbn_tail tn nu vss vss nmos_slvt l=84n nfin=64 $ four times the largest idle imbalance
Nbn_in an vctrl tn vss nmos_slvt l=84n nfin=16 $ input pair, wide for gain
Nbn_fb dump dump tn vss nmos_slvt l=84n nfin=16 $ input pair, wide for gain
Nbn_ld an an vdd vdd pmos_slvt l=84n nfin=32 $ mirror load, wide for a low saturation voltage at the window edges
Nbn_lm dump an vdd vdd pmos_slvt l=84n nfin=32 $ mirror load, wide for a low saturation voltage at the window edges

* dump follower, pmos half
* Complementary halves keep the dump near vctrl across the window. The error grows with the
* idle imbalance of (code - 32) units, which adds a nearly linear term to the step.
Nbp_tail tp pu vdd vdd pmos_slvt l=84n nfin=128 $ four times the largest idle imbalance
Nbp_in ap vctrl tp vdd pmos_slvt l=84n nfin=16 $ input pair, wide for gain
Nbp_fb dump dump tp vdd pmos_slvt l=84n nfin=16 $ input pair, wide for gain
Nbp_ld ap ap vss vss nmos_slvt l=84n nfin=32 $ mirror load, wide for a low saturation voltage at the window edges
Nbp_lm dump ap vss vss nmos_slvt l=84n nfin=32 $ mirror load, wide for a low saturation voltage at the window edges
Cdump dump vss {50f*cfactor}

* wire loads
Cw_pb pb vss {cwire}
Cw_un un vss {cwire}
Cw_ub ub vss {cwire}
Cw_nu nu vss {cwire}
Cw_pu pu vss {cwire}
Cw_rga rga vss {cwire}
Cw_rgb rgb vss {cwire}
Cw_rgc rgc vss {cwire}
Cw_rgc_m rgc_m vss {cwire}
Cw_ov_n ov_n vss {cwire}
Cw_ov_m ov_m vss {cwire}
Cw_ot ot vss {cwire}
Cw_oc oc vss {cwire}
Cw_ov ov vss {cwire}
Cw_ovb ovb vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_tb4 tb4 vss {cwire}
Cw_tb5 tb5 vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_sup sup vss {cwire}
Cw_sdn sdn vss {cwire}
Cw_dump dump vss {cwire}
Cw_tn tn vss {cwire}
Cw_an an vss {cwire}
Cw_tp tp vss {cwire}
Cw_ap ap vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends trim_dac
