.subckt sampler ref fb early vdd vss

* input buffers
* the pair's gate capacitance changes with the latch state, so fb and ref see it only
* through equal buffers, which keeps the ring period free of the reference level
Nbuf1_fb_n fbb fb vss vss nmos_rvt l=21n nfin=2 $ small, constant load on the ring
Nbuf1_fb_p fbb fb vdd vdd pmos_rvt l=21n nfin=2 $ equal rise and fall
Nbuf2_fb_n fbi fbb vss vss nmos_rvt l=21n nfin=4 $ drives the 12-fin pair gate
Nbuf2_fb_p fbi fbb vdd vdd pmos_rvt l=21n nfin=4 $ equal rise and fall
Nbuf1_ref_n refb ref vss vss nmos_rvt l=21n nfin=2 $ mirror of the fb side
Nbuf1_ref_p refb ref vdd vdd pmos_rvt l=21n nfin=2 $ mirror of the fb side
Nbuf2_ref_n refi refb vss vss nmos_rvt l=21n nfin=4 $ mirror of the fb side
Nbuf2_ref_p refi refb vdd vdd pmos_rvt l=21n nfin=4 $ mirror of the fb side

* clock delay
Ndly1_n clkb refi vss vss nmos_rvt l=21n nfin=2 $ light load on refi
Ndly1_p clkb refi vdd vdd pmos_rvt l=21n nfin=2 $ equal rise and fall
Ndum_n fbd fbi vss vss nmos_rvt l=21n nfin=2 $ dummy of the clock inverter, equal loads on fbi and refi
Ndum_p fbd fbi vdd vdd pmos_rvt l=21n nfin=2 $ dummy of the clock inverter
Ndly2_n clk clkb vss vss nmos_rvt l=21n nfin=4 $ drives the tail and the precharge gates
Ndly2_p clk clkb vdd vdd pmos_rvt l=21n nfin=4 $ equal rise and fall

* strongarm
Ntail tail clk vss vss nmos_lvt l=21n nfin=8 $ starts the integration
Nclear tail nclk vss vss nmos_rvt l=21n nfin=1 $ holds the tail at vss until clk is up, since a floating tail stalls the simulator
Nnclk_n nclk clk vss vss nmos_rvt l=21n nfin=1 $ clk's own inverse, so the clear overlaps the tail device by a gate delay
Nnclk_p nclk clk vdd vdd pmos_rvt l=21n nfin=1 $ equal rise and fall
Nin_fb xfb fbi tail vss nmos_slvt l=21n nfin=12 $ 6 mV of pair offset, under 0.2 ps on the edge
Nin_ref xref refi tail vss nmos_slvt l=21n nfin=12 $ mirror of the fb side
Nlat_fb outfb outref xfb vss nmos_lvt l=21n nfin=4 $ regenerates, offset divided by the pair gain
Nlat_ref outref outfb xref vss nmos_lvt l=21n nfin=4 $ mirror of the fb side
Nplat_fb outfb outref vdd vdd pmos_lvt l=21n nfin=4 $ restores the high side
Nplat_ref outref outfb vdd vdd pmos_lvt l=21n nfin=4 $ mirror of the fb side
Npre_ofb outfb clk vdd vdd pmos_lvt l=21n nfin=2 $ precharges the output in the low phase
Npre_oref outref clk vdd vdd pmos_lvt l=21n nfin=2 $ mirror of the fb side
Npre_xfb xfb clk vdd vdd pmos_lvt l=21n nfin=1 $ clears the pair drain, no memory of the last decision
Npre_xref xref clk vdd vdd pmos_lvt l=21n nfin=1 $ mirror of the fb side

* pair drain release
* each pfet is gated by the opposite output and stops a threshold above it, so it cannot turn
* the losing latch nfet back on
Ndis_xfb vss outref xfb vdd pmos_lvt l=21n nfin=1 $ drains xfb once ref wins, before the late fb edge can reach a floating xfb; one fin, as the precharge
Ndis_xref vss outfb xref vdd pmos_lvt l=21n nfin=1 $ mirror of the fb side

* hold latch
Nset_a early outfb vdd vdd pmos_rvt l=21n nfin=2 $ sets early when the fb side falls
Nset_b early early_b vdd vdd pmos_rvt l=21n nfin=2 $ holds early high
Nset_c early early_b set_mid vss nmos_rvt l=21n nfin=2 $ top of the pull-down stack
Nset_d set_mid outfb vss vss nmos_rvt l=21n nfin=2 $ same load on outfb and outref
Nreset_a early_b outref vdd vdd pmos_rvt l=21n nfin=2 $ clears early when the ref side falls
Nreset_b early_b early vdd vdd pmos_rvt l=21n nfin=2 $ holds early low
Nreset_c early_b early reset_mid vss nmos_rvt l=21n nfin=2 $ top of the pull-down stack
Nreset_d reset_mid outref vss vss nmos_rvt l=21n nfin=2 $ mirror of the set side

Cw_fbb fbb vss {cwire}
Cw_fbi fbi vss {cwire}
Cw_refb refb vss {cwire}
Cw_refi refi vss {cwire}
Cw_fbd fbd vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clk clk vss {cwire}
Cw_nclk nclk vss {cwire}
Cw_tail tail vss {cwire}
Cw_xfb xfb vss {cwire}
Cw_xref xref vss {cwire}
Cw_outfb outfb vss {cwire}
Cw_outref outref vss {cwire}
Cw_set_mid set_mid vss {cwire}
Cw_reset_mid reset_mid vss {cwire}
Cw_early_b early_b vss {cwire}
Cw_early early vss {cwire}
.ends sampler
