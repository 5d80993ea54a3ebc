* reference-loss timer: trip and clear times, running margin and supply current
.include ../spice/ref_timer.sp
.include ../spice/ref_buffer.sp

* reference schedule
* Rising edges lie on a grid, edge k at start + k * period, and each source gives one run of
* them. The sources are in series, so a grid edge that no source gives is missing.
.param high={period / 2 - edge}
.param first={start - edge / 2}
* edges 0 to 7, then 8 missing with the reference low
vs_run ref_src chain_1 pulse(0 {vdd} {first} {edge} {edge} {high} {period} 8)
* edges 9 to 11
vs_after_one_low chain_1 chain_2 pulse(0 {vdd} {first + 9 * period} {edge} {edge} {high} {period} 3)
* edge 12 held high through the place of 13
vs_one_high chain_2 chain_3 pulse(0 {vdd} {first + 12 * period} {edge} {edge} {1.5 * period - edge} {10 * period} 1)
* edges 14 to 17, then 18 to 21 missing with the reference low
vs_after_one_high chain_3 chain_4 pulse(0 {vdd} {first + 14 * period} {edge} {edge} {high} {period} 4)
* edges 22 to 24
vs_after_four_low chain_4 chain_5 pulse(0 {vdd} {first + 22 * period} {edge} {edge} {high} {period} 3)
* edge 25 held high through the places of 26 to 29
vs_four_high chain_5 chain_6 pulse(0 {vdd} {first + 25 * period} {edge} {edge} {4.5 * period - edge} {10 * period} 1)
* edges 30 to 33, then a stop with the reference low
vs_after_four_high chain_6 chain_7 pulse(0 {vdd} {first + 30 * period} {edge} {edge} {high} {period} 4)
* edges 44 to 46
vs_after_stop chain_7 0 pulse(0 {vdd} {first + 44 * period} {edge} {edge} {high} {period} 3)

* the product's reference buffer on a supply of its own
vbuffer vdd_buffer 0 {vdd}
vss vss 0 0
rref ref_src ref_in 200
xbuffer ref_in ref ref_clk vdd_buffer vss ref_buffer

vsupply vdd 0 {vdd}
xtimer ref_clk ref_quiet vdd vss ref_timer

* the core's other loads on ref_clk: the gates of the PFD's clear and the logic's clock pin
Nload_delay_n load_delay ref_clk vss vss nmos_rvt l=84n nfin=1
Nload_delay_p load_delay ref_clk vdd vdd pmos_rvt l=84n nfin=1
Nload_nor_n load_nor ref_clk vss vss nmos_rvt l=21n nfin=1
Nload_nor_p load_nor ref_clk vdd vdd pmos_rvt l=21n nfin=2
cload_logic ref_clk vss 0.6f

* stand-in for the logic's input
cload ref_quiet vss 1f

* the closed-loop decks' method and tolerances
.option method=trap abstol=1e-10 vntol=1e-5
.tran {max_step} {stop} 0 {max_step}

.control
run
wrdata ref_timer.txt v(ref_clk) v(ref_quiet) v(xtimer.timer) v(xtimer.quiet_b) i(vsupply)
.endc
