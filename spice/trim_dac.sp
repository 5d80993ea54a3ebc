.subckt trim_dac up dn t0 t1 t2 t3 t4 t5 vctrl vdd vss

* reset pulse detect
xboth_b vss vdd up dn both_b NAND2x1_ASAP7_75t_R
xboth vss vdd both_b both INVx1_ASAP7_75t_R

* unit bias
Rbias vdd rb {770k*rfactor}
Nbias rb rb vss vss nmos_slvt l=42n nfin=8 $ 4 units of trim, resistor biased like the pump so the step tracks icp
Nbmir pb rb vss vss nmos_slvt l=42n nfin=8 $ copies 4 units into the pmos diode
Npbias pb pb vdd vdd pmos_slvt l=42n nfin=8 $ pmos reference diode, 2 fins a unit

* dump buffer bias
Rbuf vdd nb {48k*rfactor}
Nbuf nb nb vss vss nmos_slvt l=42n nfin=8 $ 10 uA reference for the buffer tails
Nbufm qb nb vss vss nmos_slvt l=42n nfin=8 $ copies 10 uA into the pmos diode
Nbufp qb qb vdd vdd pmos_slvt l=42n nfin=8 $ pmos reference for the buffer tail

* bit 0
xact0_b vss vdd t0 both act0_b NAND2x1_ASAP7_75t_R
xact0 vss vdd act0_b act0 INVx1_ASAP7_75t_R
Nsrc0 s0 pb vdd vdd pmos_slvt l=42n nfin=2 $ 1 unit of 2 fins
Nout0 vctrl act0_b s0 vdd pmos_slvt l=21n nfin=1 $ minimum, sub-uA current
Ndump0 dump act0 s0 vdd pmos_slvt l=21n nfin=1 $ matches its output switch

* bit 1
xact1_b vss vdd t1 both act1_b NAND2x1_ASAP7_75t_R
xact1 vss vdd act1_b act1 INVx1_ASAP7_75t_R
Nsrc1 s1 pb vdd vdd pmos_slvt l=42n nfin=4 $ 2 units of 2 fins
Nout1 vctrl act1_b s1 vdd pmos_slvt l=21n nfin=1 $ minimum, sub-uA current
Ndump1 dump act1 s1 vdd pmos_slvt l=21n nfin=1 $ matches its output switch

* bit 2
xact2_b vss vdd t2 both act2_b NAND2x1_ASAP7_75t_R
xact2 vss vdd act2_b act2 INVx1_ASAP7_75t_R
Nsrc2 s2 pb vdd vdd pmos_slvt l=42n nfin=8 $ 4 units of 2 fins
Nout2 vctrl act2_b s2 vdd pmos_slvt l=21n nfin=1 $ minimum, sub-uA current
Ndump2 dump act2 s2 vdd pmos_slvt l=21n nfin=1 $ matches its output switch

* bit 3
xact3_b vss vdd t3 both act3_b NAND2x1_ASAP7_75t_R
xact3 vss vdd act3_b act3 INVx1_ASAP7_75t_R
Nsrc3 s3 pb vdd vdd pmos_slvt l=42n nfin=16 $ 8 units of 2 fins
Nout3 vctrl act3_b s3 vdd pmos_slvt l=21n nfin=1 $ minimum, sub-uA current
Ndump3 dump act3 s3 vdd pmos_slvt l=21n nfin=1 $ matches its output switch

* bit 4
xact4_b vss vdd t4 both act4_b NAND2x1_ASAP7_75t_R
xact4 vss vdd act4_b act4 INVx1_ASAP7_75t_R
Nsrc4 s4 pb vdd vdd pmos_slvt l=42n nfin=32 $ 16 units of 2 fins
Nout4 vctrl act4_b s4 vdd pmos_slvt l=21n nfin=1 $ minimum, sub-uA current
Ndump4 dump act4 s4 vdd pmos_slvt l=21n nfin=1 $ matches its output switch

* bit 5
xact5_b vss vdd t5 both act5_b NAND2x1_ASAP7_75t_R
xact5 vss vdd act5_b act5 INVx1_ASAP7_75t_R
Nsrc5 s5 pb vdd vdd pmos_slvt l=42n nfin=64 $ 32 units of 2 fins
Nout5 vctrl act5_b s5 vdd pmos_slvt l=21n nfin=2 $ wider for 7 uA
Ndump5 dump act5 s5 vdd pmos_slvt l=21n nfin=2 $ matches its output switch

* fixed dn, 32 units
Nsink sk rb vss vss nmos_slvt l=42n nfin=64 $ 32 units of 2 fins, balances code 32
Nsk_out vctrl both sk vss nmos_slvt l=21n nfin=2 $ same width as the bit 5 switch
Nsk_dump dump both_b sk vss nmos_slvt l=21n nfin=2 $ matches its output switch

* dump buffer, nmos half
Nbn_tail tn nb vss vss nmos_slvt l=42n nfin=8 $ 10 uA tail, covers the 7 uA idle dump current
Nbn_in an vctrl tn vss nmos_slvt l=42n nfin=4 $ input pair, works down to about 0.25 V
Nbn_fb dump dump tn vss nmos_slvt l=42n nfin=4 $ input pair
Nbn_ld an an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load
Nbn_lm dump an vdd vdd pmos_slvt l=84n nfin=4 $ mirror load

* dump buffer, pmos half
Nbp_tail tp qb vdd vdd pmos_slvt l=42n nfin=8 $ 10 uA tail
Nbp_in ap vctrl tp vdd pmos_slvt l=42n nfin=4 $ input pair, works up to about vdd - 0.25 V
Nbp_fb dump dump tp vdd pmos_slvt l=42n nfin=4 $ input pair
Nbp_ld ap ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
Nbp_lm dump ap vss vss nmos_slvt l=84n nfin=4 $ mirror load
Cdump dump vss {50f*cfactor}

* wire loads
Cw_both_b both_b vss {cwire}
Cw_both both vss {cwire}
Cw_rb rb vss {cwire}
Cw_pb pb vss {cwire}
Cw_nb nb vss {cwire}
Cw_qb qb vss {cwire}
Cw_act0_b act0_b vss {cwire}
Cw_act1_b act1_b vss {cwire}
Cw_act2_b act2_b vss {cwire}
Cw_act3_b act3_b vss {cwire}
Cw_act4_b act4_b vss {cwire}
Cw_act5_b act5_b vss {cwire}
Cw_act0 act0 vss {cwire}
Cw_act1 act1 vss {cwire}
Cw_act2 act2 vss {cwire}
Cw_act3 act3 vss {cwire}
Cw_act4 act4 vss {cwire}
Cw_act5 act5 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_sk sk vss {cwire}
Cw_dump dump vss {cwire}
Cw_tn tn vss {cwire}
Cw_an an vss {cwire}
Cw_tp tp vss {cwire}
Cw_ap ap vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends trim_dac
