.subckt pump_bias clk pb vdd vss

* phases
* Each switch gate rises through one weak long pfet and falls through a strong nfet, so a switch
* turns off at once and on over about two gate delays. With the empty gate one inversion ahead
* of the share gate, neither edge of the clock closes both switches together, and no node sits
* between series devices, where a static clock would leave it without a dc path.
Nc0_p clkb clk vdd vdd pmos_rvt l=21n nfin=1 $ minimum, all that the block puts on ref_clk
Nc0_n clkb clk vss vss nmos_rvt l=21n nfin=1 $ minimum, all that the block puts on ref_clk
Nc1_p c1 clkb vdd vdd pmos_rvt l=21n nfin=1 $ minimum, the phases are 2 ns long
Nc1_n c1 clkb vss vss nmos_rvt l=21n nfin=1 $ minimum, the phases are 2 ns long
Nem_p em clkb vdd vdd pmos_rvt l=84n nfin=1 $ slow rise, the empty switch turns on late
Nem_n em clkb vss vss nmos_rvt l=21n nfin=2 $ fast fall, the empty switch turns off first
Nsh_p sh c1 vdd vdd pmos_rvt l=84n nfin=1 $ slow rise, the share switch turns on late
Nsh_n sh c1 vss vss nmos_rvt l=21n nfin=2 $ fast fall, the share switch turns off first

* switched capacitor
* Csc is shared with x while ref_clk is low and emptied while it is high, so x sees a
* resistance of 1 / (Csc fref) to ground, a capacitor of the same kind as the loop filter's.
* At ss and 125 C the share leaves 1.1 % of its step at the end of its phase (23 % a fifth of
* the way in) and the empty phase 0.03 % (the bias bench's deck at ss, y and x read by hand).
* make bias reads a diode copy 3.7, 5.3 and 3.2 % under Csc vref fref at tt, ss and ff.
Nsw_sh x sh y vss nmos_rvt l=21n nfin=8 $ rvt keeps the off switch's leakage from x small at 125 C
Nsw_em y em vss vss nmos_rvt l=21n nfin=8 $ empties Csc within the phase
Csc y vss {172f*cfactor} $ 172 fF at vdd / 4 and 250 MHz is 7.5 uA, about the former reference; make bias reads 7.24 uA at tt
Ch x vss {1p*cfactor} $ holds the share step on x to 26 mV and puts its pole near 7 MHz

* reference level
* vdd / 4 keeps the share switch's overdrive near 0.5 V, where vdd / 2 left it too weak at ss.
Rtop vdd vref {300k*rfactor} $ three quarters of the divider, 1.75 uA
Rbot vref vss {100k*rfactor} $ one quarter of the divider

* reference diode and its copy into x
Ndio pb pb vdd vdd pmos_slvt l=84n nfin=16 $ the pump's reference diode, as the delta-vgs reference had it
Nctl pb ctl vss vss nmos_slvt l=84n nfin=128 $ wide, so ctl sits at the level of the amplifier's diode side
Nsrc x pb vdd vdd pmos_slvt l=84n nfin=16 $ equal to the diode, the current that the capacitor must take

* servo
* The amplifier holds the mean of x at vref, so the reference current is Csc vref fref. ctl
* integrates on Cc, so the servo is far slower than the clock: from rest it settles within 1 %
* in 444 to 508 ns, and at ref_clk's rising edge, where the PFD compares, the current sits
* 0.10, 0.05 and 0.28 % above its mean at tt, ss and ff (make bias). A narrow amplifier would
* hold ctl's level only through a degeneration resistor, whose offset current gave 18 % at ss.
Ntail st pbias vdd vdd pmos_slvt l=84n nfin=4 $ tail, about 0.4 uA from Rtail
Nin_a da vref st vdd pmos_slvt l=84n nfin=4 $ pmos pair, since vref at vdd / 4 is too low for nmos
Nin_b ctl x st vdd pmos_slvt l=84n nfin=4 $ pmos pair
Nld_a da da vss vss nmos_slvt l=84n nfin=4 $ mirror load at the density of Nctl, so both drains sit alike
Nld_b ctl da vss vss nmos_slvt l=84n nfin=4 $ mirror load
Cc ctl vss {1p*cfactor} $ integrator

* tail bias
Nbp pbias pbias vdd vdd pmos_slvt l=84n nfin=4 $ diode for the tail
Rtail pbias vss {1.2meg*rfactor} $ sets the tail; its spread moves only the loop's speed

* wire loads
Cw_clkb clkb vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_sh sh vss {cwire}
Cw_em em vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_vref vref vss {cwire}
Cw_pb pb vss {cwire}
Cw_ctl ctl vss {cwire}
Cw_st st vss {cwire}
Cw_da da vss {cwire}
Cw_pbias pbias vss {cwire}
.ends pump_bias
