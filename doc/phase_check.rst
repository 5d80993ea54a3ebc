Phase check
===========

The phase check is the part of the lock detector that sees the phase error itself. Injection
wraps the select counter every reference cycle whatever the ring does, so a count of ring_div
cannot tell a ring that is out of phase. The check flags every comparison whose error (fb
minus ref at the PFD's inputs) is beyond about 20 ps either way, and every comparison in which
one input has no partner. The logic samples phase_err on the falling edge of ref_clk, 2 ns
after the comparison, and counts the flags over 16 cycles.

Operation
---------

The check watches the PFD's outputs. up rises with ref_q and dn with fb_q, and both fall
together at the end of the reset pulse, so the time during which exactly one of them is high
is the error, whatever its sign. A timer node is restored while up and dn are both low. From
the first rising edge it falls through a starved stack until the partner edge arrives, and it
holds while both are high, so the reset pulse adds nothing. The starving source mirrors a
delta-vgs reference that is a copy of the PFD's own, so the window follows the corner as the
reset pulse does.

The flag is a latch. From the first edge of a comparison it is cleared for as long as the
timer stays above the threshold of the inverter that watches it, and once the timer passes
that threshold it is set. Whichever came last holds until the first edge of the next
comparison. A flagged comparison that follows a flagged one therefore drops phase_err for a
few tens of picoseconds before it sets it again, and near a trip point the latch takes a few
picoseconds to resolve. At tt phase_err settled within 170 ps of the first input edge in every
cycle of the bench (schematic, phase check bench at tt, build/phase_check/tt/main), and it is
static from then until the next comparison. A cycle with no partner edge leaves the timer falling and sets the flag.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - up, upb, dn, dnb
     - in
     - the PFD's outputs, one nand input each
   * - phase_err
     - out
     - high after a comparison whose error is beyond the trip points or that had one edge only
   * - vdd, vss
     - supply
     -

The block has 29 transistors and no kit cells. With up and dn low it draws 1.79 uA at tt and
7.4 uA at ss, most of it the bias reference (schematic, operating point of the block alone,
build/phase_static/CORNER/main). The same point did not converge at ff. Each of up, upb, dn and dnb drives one input of a one-fin nand, in the same stack
position for both members of a pair, so the pump's switch pairs keep equal loads. No node of
the PFD's reset path is loaded.

The core places the check on the PFD's outputs, and phase_err is an output of mdll_core. The
window comparator sits beside it on vctrl and drives the core's outputs vc_high and vc_low. In
the loop bench the three outputs feed the lock detector's logic in d_cosim.

Each PFD output already drives one nand input of a single fin at the shortest length, so the
check cannot be sized down further. A lighter load would need either ratioed gates with one
transistor on each output, whose trip points would have to be measured again at every corner,
or taps inside the PFD ahead of its output inverters.

Bench
-----

The phase check bench (benches/phase_check.sp, run by ``make phase_check CORNER=...``) drives
two copies of the product PFD from the same ref_q and fb_q, each through two kit inverters and
each loaded by its own charge pump and trim DAC at range 2 and code 32. Only the second copy
carries the check, so the difference between the copies' output edges is the check's load.
ref_clk is held high, so the PFD's per-cycle clear stays idle, and the deck integrates with
trap as the closed-loop decks do.
Cycles are 2.2 ns apart. Each side is swept from a clean comparison up through 12 to 28 ps in
4 ps steps to a 100 ps error, and back down through 26 to 14 ps, so the trip point is crossed
once from each state of the flag. A 4 ps comparison follows each sweep, then a cycle with no fb
edge and two cycles at zero error. The error of every cycle is read at the PFD's inputs.
phase_err is read 0.3 ns and 2 ns after each comparison and 0.15 ns before the next, and must
be at a rail and the same at all three reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - phase_check_late_ps, phase_check_early_ps
     - trip points, fb late and fb early, as magnitudes: the middle of the largest error that
       is clear and the smallest that is flagged
   * - phase_check_late_step_ps, phase_check_early_step_ps
     - half the gap between those two errors, the resolution of the trip points
   * - phase_check_missing_fb_flag
     - 1 where the cycle with no fb edge is flagged
   * - phase_check_lock_flags
     - flagged comparisons within 5 ps, apart from the cycle after the one with no fb edge
   * - phase_check_edge_shift_ps
     - the largest move of any edge of up, upb, dn or dnb from the check's load
   * - phase_check_pair_skew_shift_ps
     - the largest change of the skew between up and upb or between dn and dnb

The trip points must lie between 12 and 30 ps at every corner, and no comparison within a few
picoseconds may be flagged.

Results
-------

Every figure below comes from the schematic, phase check bench with trap and 2 ps steps, run
folders build/phase_check/ss/main and build/phase_check/ff/main, and at tt the bench's own
deck run in build/exp/pc1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - phase_check_late_ps
     - 17.03 +/- 1.03
     - 23.05 +/- 1.03
     - 13.00 +/- 1.00
   * - phase_check_early_ps
     - 19.03 +/- 0.97
     - 25.06 +/- 0.98
     - 13.00 +/- 1.00
   * - phase_check_missing_fb_flag
     - 1
     - 1
     - 1
   * - phase_check_lock_flags
     - 0
     - 0
     - 0
   * - phase_check_edge_shift_ps
     - 0.222
     - 0.265
     - 0.184
   * - phase_check_pair_skew_shift_ps
     - 0.093
     - 0.219
     - 0.076

At ff both trip points lie between the 12 ps cycle, which is clear, and the 14 ps cycle, which
is flagged, so the lower end of that interval is below 12 ps. Every edge of up, upb, dn and dnb
moves later by up to 0.27 ps under the check's load. The skew within a pair changes most at
the end of the pulse, where the complement that rises loses less delay than the true output
that falls, by up to 0.22 ps at ss in the cycles with large errors.

With today's PFD the cycle after the one with no fb edge is flagged as well, because UP is
held into it until its fb edge resets the flip-flops.

In the loop
-----------

Deck L at tt (``signoff sim signoff/mdll.toml loop --corner tt``, 2 ps step, band 2, range 1,
trim preset 30, run folder build/signoff/mdll.sim.loop/spec/loop/tt/deck_l) carries the check
and the window comparator in the core, with their outputs into the lock detector in d_cosim.
Read from the waveforms of the schematic, phase_err was set after comparisons 1 and 2 (-27.6
and -21.2 ps) and low at every later sample, vc_high was high for the first two cycles while
the comparator's bias came up from the supply ramp, and neither vc_high nor vc_low rose after
that. lock rose before comparison 24 and stayed high to the end of the deck, through the
+20 ps step, whose first comparison (-19.6 ps) set phase_err once. This deck placed no
reference-loss timer, which was added to the core after it ran.

The reference-gap deck (``make gap1``, deck L's netlist and start with the ref_in edge of
comparison 24 removed, 2 ps step, build/loop/tt/gap1) shows what one missing edge does in lock.
The select counter raised sel on time and the mux waited 4.2 ns for the reference, but the
ring's own edge still reached fb and fb_q rose at the nominal time with no ref_q. With no fall
of ref_clk in the gap, the per-cycle clear could not end DN, which stayed high for 4.04 ns
until the next ref_q, and vctrl fell from 0.402 to 0.326 V. The ring came back with 243 ps
periods against 200 ps.

In the cycles that followed, the injected edge entered the ring only when sel rose, so the
ring's lag behind ref grew by 0.48 ns and then by less in each cycle as vctrl rose. ref_q rose
with sel, each cycle compared ref_q with no fb_q, and UP lasted from sel's rise to the clear,
1.2 ns shrinking to 0.1 ns. In the eighth cycle after the gap sel rose after ref had fallen,
so fb_q came alone and held DN for 1.9 ns, and vctrl fell to 0.324 V. Four cycles of
saturated UP then took vctrl to 0.487 V, and comparisons paired again from the 14th after the
gap, with the ring fast (-549 ps) and converging. phase_err was set in every cycle from the
first after the gap, lock fell before comparison 34, 10 comparisons after the gap, and lost
stayed set to the end of the run.
