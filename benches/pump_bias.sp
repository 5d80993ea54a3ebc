* pump bias bench: start from rest and the settled reference current
* Models, corner parameters and pump_bias come from the runner, with stop (s) and max_step (s).
* The runner's stimulus.sp holds the clock at fref through 1 kohm and a source whose
* breakpoints put short steps on every clock edge.
.include ../spice/pump_bias.sp
.include stimulus.sp

vsupply vdd 0 {vdd}
xpbias clk pb vdd 0 pump_bias

* one copy of the reference diode into mid-supply, as a segment of the pump's range sees it
Nload copy pb vdd vdd pmos_slvt l=84n nfin=16
vload copy 0 {vdd/2}

* the kit's devices need a weak path to ground at every node for the operating point
.option method=trap reltol=1e-4 rshunt=1e9
.tran 1p {stop} 0 {max_step}

.control
run
wrdata pump_bias.txt i(vload) v(xpbias.ctl) v(xpbias.x)
.endc
