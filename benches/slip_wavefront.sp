* ring and select counter with one reference edge moved
* Models, corner parameters and kit cells come from the runner, with these parameters: vctrl
* (V), b0 to b2 and n0 to n2 (code bits), inj (1 for injection on), r0 to r11 (s, the rising
* edges of ref_in), high (s), stop (s) and step (s, the largest time step).

.include "../spice/ref_buffer.sp"
.include "../spice/edge_mux.sp"
.include "../spice/delay_cell.sp"
.include "../spice/cap_bank.sp"
.include "../spice/ring_bias.sp"
.include "../spice/buffer_bias.sp"
.include "../spice/tap_buffer.sp"
.include "../spice/ring.sp"
.include "../spice/counter_stage.sp"
.include "../spice/select_counter.sp"
.include "../spice/divider.sp"
.include "../spice/output_buffer.sp"

.param edge=30p

vdd vdd 0 pwl(0 0 100p {vdd})
vss vss 0 0

* reference through the product buffer
vref ref_src 0 pwl(0 0
+ {r0-edge/2} 0 {r0+edge/2} {vdd} {r0+high-edge/2} {vdd} {r0+high+edge/2} 0
+ {r1-edge/2} 0 {r1+edge/2} {vdd} {r1+high-edge/2} {vdd} {r1+high+edge/2} 0
+ {r2-edge/2} 0 {r2+edge/2} {vdd} {r2+high-edge/2} {vdd} {r2+high+edge/2} 0
+ {r3-edge/2} 0 {r3+edge/2} {vdd} {r3+high-edge/2} {vdd} {r3+high+edge/2} 0
+ {r4-edge/2} 0 {r4+edge/2} {vdd} {r4+high-edge/2} {vdd} {r4+high+edge/2} 0
+ {r5-edge/2} 0 {r5+edge/2} {vdd} {r5+high-edge/2} {vdd} {r5+high+edge/2} 0
+ {r6-edge/2} 0 {r6+edge/2} {vdd} {r6+high-edge/2} {vdd} {r6+high+edge/2} 0
+ {r7-edge/2} 0 {r7+edge/2} {vdd} {r7+high-edge/2} {vdd} {r7+high+edge/2} 0
+ {r8-edge/2} 0 {r8+edge/2} {vdd} {r8+high-edge/2} {vdd} {r8+high+edge/2} 0
+ {r9-edge/2} 0 {r9+edge/2} {vdd} {r9+high-edge/2} {vdd} {r9+high+edge/2} 0
+ {r10-edge/2} 0 {r10+edge/2} {vdd} {r10+high-edge/2} {vdd} {r10+high+edge/2} 0
+ {r11-edge/2} 0 {r11+edge/2} {vdd} {r11+high-edge/2} {vdd} {r11+high+edge/2} 0)
rref ref_src ref_in 200
xrefbuf ref_in ref ref_clk vdd vss ref_buffer
cref_clk ref_clk vss 0.6f

* control voltage through the filter's source resistance
vset vset 0 {vctrl}
rset vset vctrl 10k
cfilter vctrl vss {2p*cfactor}
.ic v(vctrl)={vctrl}

* codes, and hold released at 200 ps
vs_b0 b0 0 {vdd*b0}
vs_b1 b1 0 {vdd*b1}
vs_b2 b2 0 {vdd*b2}
vs_n0 n0 0 {vdd*n0}
vs_n1 n1 0 {vdd*n1}
vs_n2 n2 0 {vdd*n2}
vs_inj inj_src 0 {vdd*inj}
rs_inj inj_src inj_en 1k
vs_hold hold_src 0 pwl(0 {vdd} 180p {vdd} 200p 0)
rs_hold hold_src hold 1k

xring ref sel vctrl b0 b1 b2 clk c1 fb tap vdd vss ring
xcount clk c1 ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss select_counter

* product loads on the ring: sampler input buffers, divider and output buffer
nsb1n fbb fb vss vss nmos_rvt l=21n nfin=2
nsb1p fbb fb vdd vdd pmos_rvt l=21n nfin=2
nsb2n fbi fbb vss vss nmos_rvt l=21n nfin=4
nsb2p fbi fbb vdd vdd pmos_rvt l=21n nfin=4
cw_fbb fbb vss {cwire}
cw_fbi fbi vss {cwire}
xdiv tap div_q div_qb vdd vss divider
xout div_q clk_out vdd vss output_buffer
cclk_out clk_out vss 50f

* copies of the flip-flop clock inputs on the counter's outputs
npin_ref_q_n ref_q_pin ref_q vss vss nmos_rvt l=21n nfin=2
npin_ref_q_p ref_q_pin ref_q vdd vdd pmos_rvt l=21n nfin=2
cpin_ref_q ref_q vss 0.08f
cw_ref_q_pin ref_q_pin vss {cwire}
npin_fb_q_n fb_q_pin fb_q vss vss nmos_rvt l=21n nfin=2
npin_fb_q_p fb_q_pin fb_q vdd vdd pmos_rvt l=21n nfin=2
cpin_fb_q fb_q vss 0.08f
cw_fb_q_pin fb_q_pin vss {cwire}
npin_ring_div_n ring_div_pin ring_div vss vss nmos_rvt l=21n nfin=2
npin_ring_div_p ring_div_pin ring_div vdd vdd pmos_rvt l=21n nfin=2
cpin_ring_div ring_div vss 0.08f
cw_ring_div_pin ring_div_pin vss {cwire}

* the counter's dynamic stages have no operating point, so the supply ramps with uic
.option method=trap
.tran {step} {stop} 0 {step} uic

.control
run
wrdata slip_wavefront.txt v(ref) v(sel) v(clk) v(c1) v(xring.c2) v(fb) v(ring_div) v(ref_q) v(fb_q) v(xring.xmux.rgb) v(xring.xmux.fgb) v(xring.xmux.seld)
.endc
.end
