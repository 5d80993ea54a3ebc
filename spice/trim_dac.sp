.subckt trim_dac up dn t0 t1 t2 t3 t4 t5 vctrl vdd vss

* unit bias
* Same delta-vgs reference as the pump at 3/16 of its current and the same fin density,
* so a unit stays a fixed fraction of Icp.
Rstart vdd nb {40meg*rfactor}
Nb_ref nb nb vss vss nmos_slvt l=84n nfin=3 $ unit side at the pump's density
Nb_big pb nb sb vss nmos_slvt l=84n nfin=24 $ eight times the unit side
Rb sb vss {53.3k*rfactor}
Nb_lo nb pb vdd vdd pmos_slvt l=84n nfin=8 $ mirror feeding the unit side
Nb_dio pb pb vdd vdd pmos_slvt l=84n nfin=8 $ one fin of this diode is one unit

* overlap
Nov_pa both_b up vdd vdd pmos_rvt l=21n nfin=1 $ nand of up and dn
Nov_pb both_b dn vdd vdd pmos_rvt l=21n nfin=1 $ nand of up and dn
Nov_na both_b up ov_m vss nmos_rvt l=21n nfin=2 $ nand of up and dn
Nov_nb ov_m dn vss vss nmos_rvt l=21n nfin=2 $ nand of up and dn

* bit selects
* A bit turns its source on at the gate. The codes change slowly, so pb has time to settle.
Ng0_n g0 t0 pb vss nmos_rvt l=21n nfin=1 $ passes pb while the bit is set
Ng0_p g0 t0 vdd vdd pmos_rvt l=21n nfin=1 $ parks the source off
Ng1_n g1 t1 pb vss nmos_rvt l=21n nfin=1 $ passes pb while the bit is set
Ng1_p g1 t1 vdd vdd pmos_rvt l=21n nfin=1 $ parks the source off
Ng2_n g2 t2 pb vss nmos_rvt l=21n nfin=1 $ passes pb while the bit is set
Ng2_p g2 t2 vdd vdd pmos_rvt l=21n nfin=1 $ parks the source off
Ng3_n g3 t3 pb vss nmos_rvt l=21n nfin=1 $ passes pb while the bit is set
Ng3_p g3 t3 vdd vdd pmos_rvt l=21n nfin=1 $ parks the source off
Ng4_n g4 t4 pb vss nmos_rvt l=21n nfin=1 $ passes pb while the bit is set
Ng4_p g4 t4 vdd vdd pmos_rvt l=21n nfin=1 $ parks the source off
Ng5_n g5 t5 pb vss nmos_rvt l=21n nfin=1 $ passes pb while the bit is set
Ng5_p g5 t5 vdd vdd pmos_rvt l=21n nfin=1 $ parks the source off

* up array
Nsrc0 sup g0 vdd vdd pmos_slvt l=84n nfin=1 $ one unit
Nsrc1 sup g1 vdd vdd pmos_slvt l=84n nfin=2 $ two units
Nsrc2 sup g2 vdd vdd pmos_slvt l=84n nfin=4 $ four units
Nsrc3 sup g3 vdd vdd pmos_slvt l=84n nfin=8 $ eight units
Nsrc4 sup g4 vdd vdd pmos_slvt l=84n nfin=16 $ sixteen units
Nsrc5 sup g5 vdd vdd pmos_slvt l=84n nfin=32 $ thirty-two units
Nup_out vctrl both_b sup vdd pmos_slvt l=21n nfin=4 $ on during the overlap only
Nup_da dump up sup vdd pmos_slvt l=21n nfin=2 $ dump path while up is low
Nup_db dump dn sup vdd pmos_slvt l=21n nfin=2 $ dump path while dn is low

* fixed dn, 32 units
Nsink sdn nb vss vss nmos_slvt l=84n nfin=12 $ four references, 32 units
Ndn_oa vctrl up dn_m vss nmos_slvt l=21n nfin=8 $ series pair conducts during the overlap only
Ndn_ob dn_m dn sdn vss nmos_slvt l=21n nfin=8 $ series pair conducts during the overlap only
Ndn_dump dump both_b sdn vss nmos_slvt l=21n nfin=4 $ dump path outside the overlap

* dump follower, nmos half
Nbn_tail tn nb vss vss nmos_slvt l=84n nfin=64 $ four times the largest idle imbalance
Nbn_in an vctrl tn vss nmos_slvt l=84n nfin=4 $ input pair
Nbn_fb dump dump tn vss nmos_slvt l=84n nfin=4 $ input pair
Nbn_ld an an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load
Nbn_lm dump an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load

* dump follower, pmos half
* Complementary halves keep the dump near vctrl across the window. The error grows with the
* idle imbalance of (code - 32) units, which bends the step near mid-code.
Nbp_tail tp pb vdd vdd pmos_slvt l=84n nfin=128 $ four times the largest idle imbalance
Nbp_in ap vctrl tp vdd pmos_slvt l=84n nfin=4 $ input pair
Nbp_fb dump dump tp vdd pmos_slvt l=84n nfin=4 $ input pair
Nbp_ld ap ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
Nbp_lm dump ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
Cdump dump vss {50f*cfactor}

* wire loads
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_sb sb vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_ov_m ov_m vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_sup sup vss {cwire}
Cw_sdn sdn vss {cwire}
Cw_dn_m dn_m vss {cwire}
Cw_dump dump vss {cwire}
Cw_tn tn vss {cwire}
Cw_an an vss {cwire}
Cw_tp tp vss {cwire}
Cw_ap ap vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends trim_dac
