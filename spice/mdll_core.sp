* mdll analog core
* i0 i1 select the pump's current range (icp_range)
.subckt mdll_core ref_in b0 b1 b2 t0 t1 t2 t3 t4 t5 i0 i1 n0 n1 n2 inj_en cp_en pfd_reset p0 p1 hold
+ early ring_div ref_clk clk_out phase_err vc_high vc_low ref_quiet vdd vss

* reference path
xrefbuf ref_in ref ref_clk vdd vss ref_buffer

* ring and its counter
xring ref sel vctrl b0 b1 b2 mux_out c1 fb tap vdd vss ring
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

* output
xdiv tap div_q div_qb vdd vss divider
xout div_q clk_out vdd vss output_buffer
.ends mdll_core
