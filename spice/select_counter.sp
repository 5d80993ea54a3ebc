.subckt select_counter clk c1 ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss
* clock buffer, the only gate on the mux output
Nhn holdb hold vss vss nmos_rvt l=21n nfin=1 $ static control
Nhp holdb hold vdd vdd pmos_rvt l=21n nfin=1 $ static control
Nkn1 clkn clk kn vss nmos_rvt l=21n nfin=2 $ one small gate on the ring, the same load at every count
Nkn2 kn holdb vss vss nmos_rvt l=21n nfin=2 $ hold stops the counter clock low
Nkp1 clkn clk vdd vdd pmos_rvt l=21n nfin=1 $ one small gate on the ring
Nkp2 clkn holdb vdd vdd pmos_rvt l=21n nfin=1 $ nand pull-up
Nbn cclk clkn vss vss nmos_rvt l=21n nfin=2 $ drives the full-rate stage
Nbp cclk clkn vdd vdd pmos_rvt l=21n nfin=2 $ drives the full-rate stage

* full-rate stage and its half-rate clock
xtoggle cclk tq hold tq tqb vdd vss counter_stage
Nhcn half tqb vss vss nmos_rvt l=21n nfin=2 $ clocks five stages
Nhcp half tqb vdd vdd pmos_rvt l=21n nfin=2 $ clocks five stages

* half-rate johnson counter
xstage1 half next hold q1 q1b vdd vss counter_stage
xstage2 half q1b hold q2 q2b vdd vss counter_stage
xstage3 half q2b hold q3 q3b vdd vss counter_stage
xstage4 half q3b hold q4 q4b vdd vss counter_stage
xstage5 half q4b hold q5 q5b vdd vss counter_stage

* feedback taps: q3 for N = 12, q3 q4 for 14, q4 for 16, q4 q5 for 18, q5 for 20
Ntan use3 n1 vss vss nmos_rvt l=21n nfin=1 $ static decode
Ntbn use3 n2 vss vss nmos_rvt l=21n nfin=1 $ static decode
Ntap use3 n1 tm vdd pmos_rvt l=21n nfin=1 $ static decode
Ntbp tm n2 vdd vdd pmos_rvt l=21n nfin=1 $ static decode
Nf3a next q3b f3 vss nmos_rvt l=21n nfin=1 $ feedback has two half-rate periods to settle
Nf3b f3 use3 vss vss nmos_rvt l=21n nfin=1 $ tap q3
Nf4a next q4b f4 vss nmos_rvt l=21n nfin=1 $ tap q4
Nf4b f4 n0 vss vss nmos_rvt l=21n nfin=1 $ tap q4
Nf4c f4 n1 vss vss nmos_rvt l=21n nfin=1 $ tap q4
Nf5a next q5b f5 vss nmos_rvt l=21n nfin=1 $ tap q5
Nf5b f5 n2 vss vss nmos_rvt l=21n nfin=1 $ tap q5
Nf5c f5 n1 f6 vss nmos_rvt l=21n nfin=1 $ tap q5
Nf5d f6 n0 vss vss nmos_rvt l=21n nfin=1 $ tap q5
Ng3a g3 q3b vdd vdd pmos_lvt l=21n nfin=2 $ three-high pull-up, sets how late ring_div falls for odd N/2
Ng3b g3 use3 vdd vdd pmos_lvt l=21n nfin=2 $ pull-up
Ng4a g4 q4b g3 vdd pmos_lvt l=21n nfin=2 $ pull-up
Ng4b g4 n0 g7 vdd pmos_lvt l=21n nfin=2 $ pull-up
Ng4c g7 n1 g3 vdd pmos_lvt l=21n nfin=2 $ pull-up
Ng5a next q5b g4 vdd pmos_lvt l=21n nfin=2 $ pull-up
Ng5b next n2 g8 vdd pmos_lvt l=21n nfin=2 $ pull-up
Ng5c g8 n1 g4 vdd pmos_lvt l=21n nfin=2 $ pull-up
Ng5d g8 n0 g4 vdd pmos_lvt l=21n nfin=2 $ pull-up

* last count, johnson wrapping with the toggle low
Ndn1 dec next vss vss nmos_rvt l=21n nfin=1 $ nor of next, q1 and tq
Ndn2 dec q1 vss vss nmos_rvt l=21n nfin=1 $ nor of next, q1 and tq
Ndn3 dec tq vss vss nmos_rvt l=21n nfin=1 $ nor of next, q1 and tq
Ndp1 d1 next vdd vdd pmos_rvt l=21n nfin=2 $ three-high pull-up, has half a period
Ndp2 d2 q1 d1 vdd pmos_rvt l=21n nfin=2 $ three-high pull-up
Ndp3 dec tq d2 vdd pmos_rvt l=21n nfin=2 $ tq last, it settles last

* sel latch, set in the low phase after the last count
Nsa selb dec sa vss nmos_rvt l=21n nfin=2 $ set stack, settled before the clock falls
Nsb sa inj_en sb vss nmos_rvt l=21n nfin=2 $ set stack
Nsc sb clkn vss vss nmos_rvt l=21n nfin=2 $ clock at the foot, so its kick stays off selb
Nsh selb hold vss vss nmos_rvt l=21n nfin=1 $ hold forces sel
* Release is timed by c1, which falls about a quarter period after the injected edge, so
* it follows the ring period. clkn keeps it off in the low phase and under hold.
Nra ra c1 vdd vdd pmos_slvt l=21n nfin=3 $ next to the supply so selb stays off its gate
Nrb selb clkn ra vdd pmos_slvt l=21n nfin=3 $ slvt, the release has about 20 ps to spare at ss and 6 GHz
Ndrn sel selb vss vss nmos_slvt l=21n nfin=4 $ releases the mux select and arms the qualifier window
Ndrp sel selb vdd vdd pmos_lvt l=21n nfin=2 $ half the nfet, sel rises with most of the low phase to spare

* qualifier window
* A slow ring's own edge reaches fb after sel's release, so both qualifiers stay open until c1
* rises again after the release, about three quarters of a ring period after the injected
* edge and before fb can rise again. The long window also keeps ref_q wide enough to clock
* the PFD's flip-flop when sel rises late, after ref.
Nqd1n selq1 sel vss vss nmos_rvt l=21n nfin=1 $ sel inverted for the window
Nqd1p selq1 sel vdd vdd pmos_rvt l=21n nfin=1 $ sel inverted for the window
Nqw_p qual_en selq1 vdd vdd pmos_rvt l=21n nfin=2 $ opens both gates with sel
Nqw_n1 qual_en selq1 qw vss nmos_slvt l=21n nfin=2 $ closes once sel is low
Nqw_n2 qw c1 vss vss nmos_slvt l=21n nfin=1 $ and c1 is high; slvt closes early on its slow rise, one fin keeps the load small

* pfd qualifiers, identical gates and loads
* Each qualifier holds its output high until the window closes. fb falls when the injected
* edge reaches it, so a late fb is high for less than the flip-flop's clock-to-output at ss,
* and a clock fall inside that time drags the flop's output and delays DN.
Nqr1 ref_qb ref qrs vss nmos_rvt l=21n nfin=2 $ edge input on top, next to the output
Nqr7 ref_qb ref_q qrs vss nmos_rvt l=21n nfin=1 $ holds ref_qb low once set, only against leakage
Nqr2 qrs qual_en vss vss nmos_rvt l=21n nfin=2 $ enable settled long before the edge
Nqr3 ref_qb ref qrh vdd pmos_rvt l=21n nfin=2 $ edge input next to the output, as in the pull-down
Nqr8 qrh ref_q vdd vdd pmos_rvt l=21n nfin=1 $ cuts the edge pull-up while set, holds ref_qb high before the edge only against leakage
Nqr4 ref_qb qual_en vdd vdd pmos_rvt l=21n nfin=2 $ restores once the window closes
Nqr5 ref_q ref_qb vss vss nmos_rvt l=21n nfin=2 $ drives one pfd flip-flop clock
Nqr6 ref_q ref_qb vdd vdd pmos_rvt l=21n nfin=2 $ drives one pfd flip-flop clock
Nqf1 fb_qb fb qfs vss nmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqf7 fb_qb fb_q qfs vss nmos_rvt l=21n nfin=1 $ copy of the ref gate
Nqf2 qfs qual_en vss vss nmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqf3 fb_qb fb qfh vdd pmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqf8 qfh fb_q vdd vdd pmos_rvt l=21n nfin=1 $ copy of the ref gate
Nqf4 fb_qb qual_en vdd vdd pmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqf5 fb_q fb_qb vss vss nmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqf6 fb_q fb_qb vdd vdd pmos_rvt l=21n nfin=2 $ copy of the ref gate

* ring_div, q1 for even N/2; for odd N/2 it falls when the taps fill, a count earlier
Nrd1 ring_div q1b vss vss nmos_rvt l=21n nfin=1 $ one flip-flop clock pin
Nrd2 ring_div next rd vss nmos_lvt l=21n nfin=2 $ aoi of q1b, next and n0
Nrd3 rd n0 vss vss nmos_lvt l=21n nfin=2 $ aoi pull-down
Nrd4 rp q1b vdd vdd pmos_rvt l=21n nfin=2 $ aoi pull-up
Nrd5 ring_div next rp vdd pmos_rvt l=21n nfin=2 $ aoi pull-up
Nrd6 ring_div n0 rp vdd pmos_rvt l=21n nfin=2 $ aoi pull-up

Cw_holdb holdb vss {cwire}
Cw_kn kn vss {cwire}
Cw_clkn clkn vss {cwire}
Cw_cclk cclk vss {cwire}
Cw_tq tq vss {cwire}
Cw_tqb tqb vss {cwire}
Cw_half half vss {cwire}
Cw_next next vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1b q1b vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2b q2b vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q3b q3b vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_q4b q4b vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_q5b q5b vss {cwire}
Cw_use3 use3 vss {cwire}
Cw_tm tm vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_f4 f4 vss {cwire}
Cw_f5 f5 vss {cwire}
Cw_f6 f6 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_g7 g7 vss {cwire}
Cw_g8 g8 vss {cwire}
Cw_dec dec vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_selb selb vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_ra ra vss {cwire}
Cw_sel sel vss {cwire}
Cw_selq1 selq1 vss {cwire}
Cw_qual_en qual_en vss {cwire}
Cw_qw qw vss {cwire}
Cw_ref_qb ref_qb vss {cwire}
Cw_qrs qrs vss {cwire}
Cw_qrh qrh vss {cwire}
Cw_fb_qb fb_qb vss {cwire}
Cw_qfs qfs vss {cwire}
Cw_qfh qfh vss {cwire}
Cw_ref_q ref_q vss {cwire}
Cw_fb_q fb_q vss {cwire}
Cw_ring_div ring_div vss {cwire}
Cw_rd rd vss {cwire}
Cw_rp rp vss {cwire}
.ends select_counter
