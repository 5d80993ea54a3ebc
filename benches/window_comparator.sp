* window comparator: trip points, hysteresis, supply current and vctrl leakage
.include ../spice/window_comparator.sp
.include ../spice/loop_filter.sp

* ramp schedule
.param t_rise={hold}
.param t_top={t_rise + (vtop - vmid) / rate}
.param t_fall={t_top + hold}
.param t_bottom={t_fall + (vtop - vbottom) / rate}
.param t_back={t_bottom + hold}
.param t_mid={t_back + (vmid - vbottom) / rate}
.param t_end={t_mid + hold}

vsupply vdd 0 {vdd}
vss vss 0 0

* vctrl from mid-window up past the top trip, down past the bottom trip and back, holding at
* every turn so that leakage and supply current are read without any ramp current
vsweep vctrl 0 pwl(0 {vmid} {t_rise} {vmid} {t_top} {vtop} {t_fall} {vtop} {t_bottom} {vbottom}
+ {t_back} {vbottom} {t_mid} {vmid} {t_end} {vmid})

xwindow vctrl vc_high vc_low vdd vss window_comparator

* stand-ins for the synchronisers' inputs
cload_high vc_high vss 1f
cload_low vc_low vss 1f

* the loop filter's own taps, preset top (p1 p0 = 10) and bottom (11), on a supply of their own
vfilter vdd_filter 0 {vdd}
xtop top_tap top_tap vss vdd_filter vdd_filter vss loop_filter
xbottom bottom_tap bottom_tap vdd_filter vdd_filter vdd_filter vss loop_filter

* At ff the operating point failed every gmin and source stepping at the default gmin of
* 1e-12, and converges at 1e-13.
.tran {max_step} {t_end} 0 {max_step}
.option method=trap gmin=1e-13

.control
run
wrdata window.txt v(vctrl) v(vc_high) v(vc_low) i(vsupply) i(vsweep) v(top_tap) v(bottom_tap)
.endc
