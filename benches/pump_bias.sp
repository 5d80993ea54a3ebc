* pump bias bench: start from rest and the settled reference current
* Models, corner parameters and pump_bias come from the runner, with stop (s) and max_step (s).
* The runner's stimulus.sp holds the clock at fref through 1 kohm and a source whose
* breakpoints put short steps on every clock edge.
.include ../spice/pump_bias.sp
.include stimulus.sp

vsupply vdd 0 {vdd}
xpbias clk pb vdd 0 pump_bias

* pb loaded as in the core: the measured copy is the pump's own mirror Nb_lo, and every other
* device that the pump and the trim DAC hang on pb is repeated at its size, its drain held at
* mid-supply
Nload copy pb vdd vdd pmos_slvt l=84n nfin=16 $ as the pump's Nb_lo, the measured copy
vload copy 0 {vdd/2}
Nload_rg sink pb vdd vdd pmos_slvt l=84n nfin=28 $ as the pump's four range segments, 10, 4, 10 and 4 fins
Nload_ap sink pb vdd vdd pmos_slvt l=84n nfin=16 $ as the pump's balance amplifier tail
Nload_fp sink pb vdd vdd pmos_slvt l=84n nfin=64 $ as the tail of the pump's dump follower
Nload_trim sink pb vdd vdd pmos_slvt l=84n nfin=3 $ as the trim DAC's unit copy
vsink sink 0 {vdd/2}

* the kit's devices need a weak path to ground at every node for the operating point
.option method=trap reltol=1e-4 rshunt=1e9
.tran 1p {stop} 0 {max_step}

.control
run
wrdata pump_bias.txt i(vload) v(xpbias.ctl) v(xpbias.x)
.endc
