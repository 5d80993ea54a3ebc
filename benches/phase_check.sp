* phase check bench
* Models, corner parameters and kit cells come from the runner, with these parameters: lead0
* to lead27 (s, fb minus ref of each cycle), fb0 to fb27 (1 for an fb edge in the cycle, 0
* for none), cycles (how many of the 28 are run), period (s), ramp (s, the bench's edge time),
* step (s, the largest time step) and bias_ctl and bias_x (V, pump_bias settled).

.include "../spice/pfd.sp"
.include "../spice/pump_bias.sp"
.include "../spice/charge_pump.sp"
.include "../spice/trim_dac.sp"
.include "../spice/phase_check.sp"

.param start=1n high=400p

vsup vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* ref_clk held high, so the PFD's per-cycle clear stays idle; the pump bias has a clock of its
* own at fref through 1 kohm, and both chains share it
vref_clk ref_clk 0 {vdd}
vbias_clk bias_clk_src 0 pulse(0 {vdd} {start} {ramp} {ramp} {2n-ramp} 4n)
rbias_clk bias_clk_src bias_clk 1k
xpbias bias_clk pb vdd vss pump_bias

* controls: range 2, trim code 32, pump on, PFD released after 0.5 ns
rtie_cp_en cp_en vbench 1k
rtie_i0 i0 0 1k
rtie_i1 i1 vbench 1k
rtie_t0 t0 0 1k
rtie_t1 t1 0 1k
rtie_t2 t2 0 1k
rtie_t3 t3 0 1k
rtie_t4 t4 0 1k
rtie_t5 t5 vbench 1k
vreset pfd_reset_src 0 pwl(0 {vdd} 500p {vdd} {500p+ramp} 0)
rreset pfd_reset_src pfd_reset 1k

* ref and fb through two kit inverters each, as in the pump bench
vref ref_src 0 pwl(0 0
+ {start-ramp} 0 {start} {vdd} {start+high} {vdd} {start+high+ramp} 0
+ {start+1*period-ramp} 0 {start+1*period} {vdd} {start+1*period+high} {vdd} {start+1*period+high+ramp} 0
+ {start+2*period-ramp} 0 {start+2*period} {vdd} {start+2*period+high} {vdd} {start+2*period+high+ramp} 0
+ {start+3*period-ramp} 0 {start+3*period} {vdd} {start+3*period+high} {vdd} {start+3*period+high+ramp} 0
+ {start+4*period-ramp} 0 {start+4*period} {vdd} {start+4*period+high} {vdd} {start+4*period+high+ramp} 0
+ {start+5*period-ramp} 0 {start+5*period} {vdd} {start+5*period+high} {vdd} {start+5*period+high+ramp} 0
+ {start+6*period-ramp} 0 {start+6*period} {vdd} {start+6*period+high} {vdd} {start+6*period+high+ramp} 0
+ {start+7*period-ramp} 0 {start+7*period} {vdd} {start+7*period+high} {vdd} {start+7*period+high+ramp} 0
+ {start+8*period-ramp} 0 {start+8*period} {vdd} {start+8*period+high} {vdd} {start+8*period+high+ramp} 0
+ {start+9*period-ramp} 0 {start+9*period} {vdd} {start+9*period+high} {vdd} {start+9*period+high+ramp} 0
+ {start+10*period-ramp} 0 {start+10*period} {vdd} {start+10*period+high} {vdd} {start+10*period+high+ramp} 0
+ {start+11*period-ramp} 0 {start+11*period} {vdd} {start+11*period+high} {vdd} {start+11*period+high+ramp} 0
+ {start+12*period-ramp} 0 {start+12*period} {vdd} {start+12*period+high} {vdd} {start+12*period+high+ramp} 0
+ {start+13*period-ramp} 0 {start+13*period} {vdd} {start+13*period+high} {vdd} {start+13*period+high+ramp} 0
+ {start+14*period-ramp} 0 {start+14*period} {vdd} {start+14*period+high} {vdd} {start+14*period+high+ramp} 0
+ {start+15*period-ramp} 0 {start+15*period} {vdd} {start+15*period+high} {vdd} {start+15*period+high+ramp} 0
+ {start+16*period-ramp} 0 {start+16*period} {vdd} {start+16*period+high} {vdd} {start+16*period+high+ramp} 0
+ {start+17*period-ramp} 0 {start+17*period} {vdd} {start+17*period+high} {vdd} {start+17*period+high+ramp} 0
+ {start+18*period-ramp} 0 {start+18*period} {vdd} {start+18*period+high} {vdd} {start+18*period+high+ramp} 0
+ {start+19*period-ramp} 0 {start+19*period} {vdd} {start+19*period+high} {vdd} {start+19*period+high+ramp} 0
+ {start+20*period-ramp} 0 {start+20*period} {vdd} {start+20*period+high} {vdd} {start+20*period+high+ramp} 0
+ {start+21*period-ramp} 0 {start+21*period} {vdd} {start+21*period+high} {vdd} {start+21*period+high+ramp} 0
+ {start+22*period-ramp} 0 {start+22*period} {vdd} {start+22*period+high} {vdd} {start+22*period+high+ramp} 0
+ {start+23*period-ramp} 0 {start+23*period} {vdd} {start+23*period+high} {vdd} {start+23*period+high+ramp} 0
+ {start+24*period-ramp} 0 {start+24*period} {vdd} {start+24*period+high} {vdd} {start+24*period+high+ramp} 0
+ {start+25*period-ramp} 0 {start+25*period} {vdd} {start+25*period+high} {vdd} {start+25*period+high+ramp} 0
+ {start+26*period-ramp} 0 {start+26*period} {vdd} {start+26*period+high} {vdd} {start+26*period+high+ramp} 0
+ {start+27*period-ramp} 0 {start+27*period} {vdd} {start+27*period+high} {vdd} {start+27*period+high+ramp} 0)
xref_a vss vdd ref_src ref_n INVx2_ASAP7_75t_R
xref_b vss vdd ref_n ref_q INVx2_ASAP7_75t_R

vfb fb_src 0 pwl(0 0
+ {start+lead0-ramp} 0 {start+lead0} {vdd*fb0} {start+lead0+high} {vdd*fb0} {start+lead0+high+ramp} 0
+ {start+1*period+lead1-ramp} 0 {start+1*period+lead1} {vdd*fb1} {start+1*period+lead1+high} {vdd*fb1} {start+1*period+lead1+high+ramp} 0
+ {start+2*period+lead2-ramp} 0 {start+2*period+lead2} {vdd*fb2} {start+2*period+lead2+high} {vdd*fb2} {start+2*period+lead2+high+ramp} 0
+ {start+3*period+lead3-ramp} 0 {start+3*period+lead3} {vdd*fb3} {start+3*period+lead3+high} {vdd*fb3} {start+3*period+lead3+high+ramp} 0
+ {start+4*period+lead4-ramp} 0 {start+4*period+lead4} {vdd*fb4} {start+4*period+lead4+high} {vdd*fb4} {start+4*period+lead4+high+ramp} 0
+ {start+5*period+lead5-ramp} 0 {start+5*period+lead5} {vdd*fb5} {start+5*period+lead5+high} {vdd*fb5} {start+5*period+lead5+high+ramp} 0
+ {start+6*period+lead6-ramp} 0 {start+6*period+lead6} {vdd*fb6} {start+6*period+lead6+high} {vdd*fb6} {start+6*period+lead6+high+ramp} 0
+ {start+7*period+lead7-ramp} 0 {start+7*period+lead7} {vdd*fb7} {start+7*period+lead7+high} {vdd*fb7} {start+7*period+lead7+high+ramp} 0
+ {start+8*period+lead8-ramp} 0 {start+8*period+lead8} {vdd*fb8} {start+8*period+lead8+high} {vdd*fb8} {start+8*period+lead8+high+ramp} 0
+ {start+9*period+lead9-ramp} 0 {start+9*period+lead9} {vdd*fb9} {start+9*period+lead9+high} {vdd*fb9} {start+9*period+lead9+high+ramp} 0
+ {start+10*period+lead10-ramp} 0 {start+10*period+lead10} {vdd*fb10} {start+10*period+lead10+high} {vdd*fb10} {start+10*period+lead10+high+ramp} 0
+ {start+11*period+lead11-ramp} 0 {start+11*period+lead11} {vdd*fb11} {start+11*period+lead11+high} {vdd*fb11} {start+11*period+lead11+high+ramp} 0
+ {start+12*period+lead12-ramp} 0 {start+12*period+lead12} {vdd*fb12} {start+12*period+lead12+high} {vdd*fb12} {start+12*period+lead12+high+ramp} 0
+ {start+13*period+lead13-ramp} 0 {start+13*period+lead13} {vdd*fb13} {start+13*period+lead13+high} {vdd*fb13} {start+13*period+lead13+high+ramp} 0
+ {start+14*period+lead14-ramp} 0 {start+14*period+lead14} {vdd*fb14} {start+14*period+lead14+high} {vdd*fb14} {start+14*period+lead14+high+ramp} 0
+ {start+15*period+lead15-ramp} 0 {start+15*period+lead15} {vdd*fb15} {start+15*period+lead15+high} {vdd*fb15} {start+15*period+lead15+high+ramp} 0
+ {start+16*period+lead16-ramp} 0 {start+16*period+lead16} {vdd*fb16} {start+16*period+lead16+high} {vdd*fb16} {start+16*period+lead16+high+ramp} 0
+ {start+17*period+lead17-ramp} 0 {start+17*period+lead17} {vdd*fb17} {start+17*period+lead17+high} {vdd*fb17} {start+17*period+lead17+high+ramp} 0
+ {start+18*period+lead18-ramp} 0 {start+18*period+lead18} {vdd*fb18} {start+18*period+lead18+high} {vdd*fb18} {start+18*period+lead18+high+ramp} 0
+ {start+19*period+lead19-ramp} 0 {start+19*period+lead19} {vdd*fb19} {start+19*period+lead19+high} {vdd*fb19} {start+19*period+lead19+high+ramp} 0
+ {start+20*period+lead20-ramp} 0 {start+20*period+lead20} {vdd*fb20} {start+20*period+lead20+high} {vdd*fb20} {start+20*period+lead20+high+ramp} 0
+ {start+21*period+lead21-ramp} 0 {start+21*period+lead21} {vdd*fb21} {start+21*period+lead21+high} {vdd*fb21} {start+21*period+lead21+high+ramp} 0
+ {start+22*period+lead22-ramp} 0 {start+22*period+lead22} {vdd*fb22} {start+22*period+lead22+high} {vdd*fb22} {start+22*period+lead22+high+ramp} 0
+ {start+23*period+lead23-ramp} 0 {start+23*period+lead23} {vdd*fb23} {start+23*period+lead23+high} {vdd*fb23} {start+23*period+lead23+high+ramp} 0
+ {start+24*period+lead24-ramp} 0 {start+24*period+lead24} {vdd*fb24} {start+24*period+lead24+high} {vdd*fb24} {start+24*period+lead24+high+ramp} 0
+ {start+25*period+lead25-ramp} 0 {start+25*period+lead25} {vdd*fb25} {start+25*period+lead25+high} {vdd*fb25} {start+25*period+lead25+high+ramp} 0
+ {start+26*period+lead26-ramp} 0 {start+26*period+lead26} {vdd*fb26} {start+26*period+lead26+high} {vdd*fb26} {start+26*period+lead26+high+ramp} 0
+ {start+27*period+lead27-ramp} 0 {start+27*period+lead27} {vdd*fb27} {start+27*period+lead27+high} {vdd*fb27} {start+27*period+lead27+high+ramp} 0)
xfb_a vss vdd fb_src fb_n INVx2_ASAP7_75t_R
xfb_b vss vdd fb_n fb_q INVx2_ASAP7_75t_R

* reference chain, the PFD with its core loads only
xpfd_a ref_q fb_q ref_clk pfd_reset up_a upb_a dn_a dnb_a vdd vss pfd
xpump_a up_a upb_a dn_a dnb_a cp_en i0 i1 pb vctrl_a dump_a vdd vss charge_pump
xtrim_a up_a dn_a t0 t1 t2 t3 t4 t5 i0 i1 pb vctrl_a vdd vss trim_dac
cf_a vctrl_a 0 {2p*cfactor}

* checked chain, the same with the phase check on the pump drive
xpfd_b ref_q fb_q ref_clk pfd_reset up_b upb_b dn_b dnb_b vdd vss pfd
xpump_b up_b upb_b dn_b dnb_b cp_en i0 i1 pb vctrl_b dump_b vdd vss charge_pump
xtrim_b up_b dn_b t0 t1 t2 t3 t4 t5 i0 i1 pb vctrl_b vdd vss trim_dac
cf_b vctrl_b 0 {2p*cfactor}
xcheck up_b upb_b dn_b dnb_b phase_err vdd vss phase_check

* The kit flip-flops can leave the operating point without a solution unless every node has
* a weak path to ground.
.option rshunt=1e9
.option method=trap
.ic v(vctrl_a)={vdd/2} v(vctrl_b)={vdd/2} v(xpbias.ctl)={bias_ctl} v(xpbias.x)={bias_x}
.tran 1p {start+cycles*period} 0 {step}

.control
run
wrdata phase_check.txt v(ref_q) v(fb_q) v(up_a) v(upb_a) v(dn_a) v(dnb_a) v(up_b) v(upb_b) v(dn_b) v(dnb_b) v(phase_err) v(xcheck.timer) v(xcheck.flag)
.endc
.end
