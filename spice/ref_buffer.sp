.subckt ref_buffer ref_in ref ref_clk vdd vss

* input stage
Nin_n a ref_in vss vss nmos_rvt l=21n nfin=2 $ small gate, so the 200 ohm source keeps its edge
Nin_p a ref_in vdd vdd pmos_rvt l=21n nfin=2 $ matches the nfet, trip point near mid-supply

* ref branch
Nsq_n b a vss vss nmos_rvt l=21n nfin=3 $ squares the slow input edge
Nsq_p b a vdd vdd pmos_rvt l=21n nfin=3 $ equal rise and fall
Ndrv_n c b vss vss nmos_rvt l=21n nfin=3 $ fan-out of two into the driver
Ndrv_p c b vdd vdd pmos_rvt l=21n nfin=3 $ equal rise and fall
Nout_n ref c vss vss nmos_rvt l=21n nfin=2 $ two fins give ref the slew of fb from the tap buffer, at the mux, gate and sampler
Nout_p ref c vdd vdd pmos_rvt l=21n nfin=2 $ rising edge is the timing edge, matched to the fb rise

* logic branch
Nclk1_n d a vss vss nmos_rvt l=21n nfin=2 $ own branch, so the logic load stays off ref
Nclk1_p d a vdd vdd pmos_rvt l=21n nfin=2 $ equal rise and fall
Nclk2_n e d vss vss nmos_rvt l=21n nfin=2 $ second inversion
Nclk2_p e d vdd vdd pmos_rvt l=21n nfin=2 $ equal rise and fall
Nclk3_n ref_clk e vss vss nmos_rvt l=21n nfin=2 $ drives one flip-flop clock pin
Nclk3_p ref_clk e vdd vdd pmos_rvt l=21n nfin=2 $ equal rise and fall

Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
Cw_e e vss {cwire}
Cw_ref ref vss {cwire}
Cw_ref_clk ref_clk vss {cwire}
.ends ref_buffer
