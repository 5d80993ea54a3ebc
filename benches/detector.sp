* detector bench: the core's detector and pump blocks around ring edges from sources
.include ../spice/ref_buffer.sp
.include ../spice/select_counter.sp
.include ../spice/counter_stage.sp
.include ../spice/pfd.sp
.include ../spice/pump_bias.sp
.include ../spice/charge_pump.sp
.include ../spice/trim_dac.sp
.include ../spice/loop_filter.sp
.include ../spice/sampler.sp
.include ../spice/phase_check.sp
.include ../spice/window_comparator.sp
.include ../spice/ref_timer.sp
.include ../spice/edge_mux.sp
.include ../spice/ring_bias.sp
.include ../spice/buffer_bias.sp
.include ../spice/delay_cell.sp

* ref_in, mux_out, c1, fb and ref_q, fb_q, ref_clk where a variant drives them
.include stimulus.sp

* supplies and codes
vsup vdd 0 {vdd}
vgnd vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vt0 t0 0 {vdd*trim0}
vt1 t1 0 {vdd*trim1}
vt2 t2 0 {vdd*trim2}
vt3 t3 0 {vdd*trim3}
vt4 t4 0 {vdd*trim4}
vt5 t5 0 {vdd*trim5}
vi0 i0 0 {vdd*range0}
vi1 i1 0 {vdd*range1}
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 {vdd}
vinj inj_en 0 {vdd}
vcp cp_en 0 {vdd}
vp0 p0 0 0
vp1 p1 0 0

* vctrl held, so each comparison's charge is the source's current
vhold vctrl 0 {vctrl}

* reference path
xrefbuf ref_in ref ref_clk vdd vss ref_buffer

* ring and its counter
xcount mux_out c1 ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss select_counter

* tuning loop
xpfd ref_q fb_q ref_clk pfd_reset up upb dn dnb vdd vss pfd
xpbias ref_clk pb vdd vss pump_bias
xpump up upb dn dnb cp_en i0 i1 pb vctrl vpark vdd vss charge_pump
xtrim up dn t0 t1 t2 t3 t4 t5 i0 i1 pb vctrl vdd vss trim_dac
xfilter vctrl vpark p0 p1 vdd vss loop_filter
xsampler ref fb early vdd vss sampler

* lock detector
xcheck up upb dn dnb phase_err vdd vss phase_check
xwindow vctrl vc_high vc_low vdd vss window_comparator
xtimer ref_clk ref_quiet vdd vss ref_timer

* the ring's inputs: the edge mux into the first cell's input, the two bias blocks
xmux ref fb sel mux_load vdd vss edge_mux
xcell_load mux_load cell_load vb vdd vss delay_cell
Cw_cell_load cell_load vss {cwire}
xbias vctrl vb vdd vss ring_bias
xleak vctrl vleak vdd vss buffer_bias

* logic inputs, as in the closed-loop decks
cload_early early vss 0.6f
cload_div ring_div vss 0.6f
cload_refclk ref_clk vss 0.6f
cload_phase phase_err vss 0.6f
cload_high vc_high vss 0.6f
cload_low vc_low vss 0.6f
cload_quiet ref_quiet vss 0.6f

* input loads that stand in for a block in the variants
.subckt sampler_load ref fb early vdd vss
Nbuf1_fb_n fbb fb vss vss nmos_rvt l=21n nfin=2
Nbuf1_fb_p fbb fb vdd vdd pmos_rvt l=21n nfin=2
Nbuf2_fb_n fbi fbb vss vss nmos_rvt l=21n nfin=4
Nbuf2_fb_p fbi fbb vdd vdd pmos_rvt l=21n nfin=4
Nbuf1_ref_n refb ref vss vss nmos_rvt l=21n nfin=2
Nbuf1_ref_p refb ref vdd vdd pmos_rvt l=21n nfin=2
Nbuf2_ref_n refi refb vss vss nmos_rvt l=21n nfin=4
Nbuf2_ref_p refi refb vdd vdd pmos_rvt l=21n nfin=4
Cw_fbb fbb vss {cwire}
Cw_fbi fbi vss {cwire}
Cw_refb refb vss {cwire}
Cw_refi refi vss {cwire}
.ends sampler_load

.subckt phase_check_load up upb dn dnb phase_err vdd vss
Nbn_pa both_n up vdd vdd pmos_rvt l=21n nfin=1
Nbn_pb both_n dn vdd vdd pmos_rvt l=21n nfin=1
Nbn_na both_n up bn_m vss nmos_rvt l=21n nfin=1
Nbn_nb bn_m dn vss vss nmos_rvt l=21n nfin=1
Nan_pa any upb vdd vdd pmos_rvt l=21n nfin=1
Nan_pb any dnb vdd vdd pmos_rvt l=21n nfin=1
Nan_na any upb an_m vss nmos_rvt l=21n nfin=1
Nan_nb an_m dnb vss vss nmos_rvt l=21n nfin=1
Cw_both_n both_n vss {cwire}
Cw_bn_m bn_m vss {cwire}
Cw_any any vss {cwire}
Cw_an_m an_m vss {cwire}
.ends phase_check_load

.subckt window_comparator_load vctrl vc_high vc_low vdd vss
Nh_in vss vctrl vss vss nmos_rvt l=84n nfin=32
Nl_in vdd vctrl vdd vdd pmos_rvt l=84n nfin=32
.ends window_comparator_load

.subckt ref_timer_load ref_clk ref_quiet vdd vss
Nd1_n delay_1 ref_clk vss vss nmos_rvt l=84n nfin=1
Nd1_p delay_1 ref_clk vdd vdd pmos_rvt l=84n nfin=1
Nr_a timer ref_clk vss vss nmos_rvt l=21n nfin=2
Cw_delay_1 delay_1 vss {cwire}
Cw_timer timer vss {cwire}
.ends ref_timer_load

* the closed-loop decks' method and tolerances; the kit flops need rshunt for the operating point
.option method=trap abstol=1e-10 vntol=1e-5 rshunt=1e9
.ic v(xpbias.ctl)={bias_ctl} v(xpbias.x)={bias_x}
.tran {max_step} {stop} 0 {max_step}

.control
run
wrdata detector.txt v(ref) v(fb) v(ref_q) v(fb_q) v(ref_clk) v(up) v(upb) v(dn) v(dnb) i(vhold) v(sel) v(xpfd.qn_up) v(xpfd.qn_dn) v(xpfd.resetn) v(xpfd.both_d) v(pfd_reset)
.endc
