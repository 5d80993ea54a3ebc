Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete failing case and
the plan was changed. The table keeps the case, its severity, the fix and the run that
covers it. Status says whether the covering run exists in this release or waits for a part
that is not built yet (the logic, the loop model or the slow and fast corners of the closed
loop). Every waiting item is also listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - O1
     - high
     - A non-inverting mux, three inverting cells and an inverting tap buffer give four
       inversions, so the ring latches instead of oscillating.
     - Two delay cells and the second cell's tap buffer close the ring (three inversions).
       The first tap buffer carries the same load and clocks the divider.
     - ``ring`` bench, every band and control voltage
     - covered at tt, ss and ff
   * - O2
     - high
     - ref reaches the tri-state PFD unqualified, so after release the first ref edge is
       unpaired and every later ref edge pairs with the wrong fb edge. vctrl runs away.
     - ref and fb pass identical gates qualified by sel. The PFD is held in reset until
       after the first injected edge and the pump is enabled then.
     - ``loop`` bench, deck L start-up on transistors
     - covered at tt and ss; at ff injection is lost in cycle 3 (pump overshoot)
   * - O3
     - high
     - With the counter clocked from fb, a ring 20 ps fast wraps the counter on its own edge
       and drops sel before ref arrives, so ref is never injected.
     - The counter is clocked from the mux output. sel falls a set delay (at least 30 ps)
       after the injected edge.
     - ``loop`` bench: sel delay and late-sel margin printed, rows lock_tt and lock_start
     - covered at tt, ss and ff by the counter bench on the product ring: sel falls 18.7 ps or more after the slow ring's own edge and before fb falls, at 6 GHz
   * - O4
     - high
     - A single-ended sampler clocked by ref decides several ps after the crossing, and trim
       builds that delay into the ring.
     - StrongARM with fb and ref as its differential inputs, clocked at mid-ramp by a
       delayed ref, so the aperture delay cancels.
     - ``loop`` bench: sampler time offset printed at the corner
     - nominal offset covered at tt and ss, spread over mismatch seeds waits
   * - O5
     - medium
     - One long deck ending on a +20 ps step reads the step as lock wander, and at g = 0.05
       it needs about 40 minutes.
     - Two decks, each under 100 cycles: L ends in lock (lock, dj, spur, power), U gives
       dj_pretrim and the step response.
     - ``loop`` bench run time in the design notes
     - deck L covered, deck U waits
   * - M1
     - high
     - A static offset of +4 ps makes every pull-in decision late, so a balance test never
       passes and trim never starts. A residual of fixed sign then drops lock.
     - Pull-in exits on a count of 256 cycles. In lock, trim moves one step at a time. Lost
       is raised only on a ring_div count error or trim at a rail.
     - logic bench with a model offset of +4 ps
     - covered by logic bench case offset_4ps (locks, and trim absorbs the offset at codes 17 and 18)
   * - M2
     - high
     - The band is chosen at the window top and never checked, so a small temperature rise
       rails vctrl and the loop cycles through pull-in. A slowest band still too fast is
       reported as success.
     - Search at mid-window, confirm at the window top (count 66 or more) and bottom (62 or
       fewer), otherwise search_failed. Lost and pull-in time-out return to search.
     - logic bench: temperature ramp, slowest band too fast, fastest band too slow
     - covered by logic bench cases temperature_ramp, search_fails and search_fails_slow. In temperature_ramp
       the window check raises lost at vctrl 0.149 V, before vctrl or trim rail, and the loop locks again in band 4
   * - M3
     - medium
     - ring_div sampled on ref_clk beats at a few MHz and cannot be counted. early can
       resolve late and split across flops.
     - Gray counter in the ring_div domain with a two-flop synchroniser, ring_div toggling at
       counts 0 and N/2, early captured on the falling edge of ref_clk.
     - logic bench with ring_div off frequency, flow constraints
     - the Gray counter and synchroniser are in the logic, and the flow bounds both crossings
       to one ring_div period (flow rows); logic bench case ring_div_off is a listed miss
   * - M4
     - medium
     - NDIV reset to 0 maps to N = 16 and locks silently. TRIM = 0 is a rail. A refused NDIV
       write still restarts the search.
     - NDIV resets to 20, TRIM to 32, BAND and TRIM mirror the live codes, a refused write
       only sets bad_n.
     - logic bench register cases, Icarus reset test
     - covered by logic bench cases reset_values and ndiv_refused and by the Icarus reset test
   * - M5
     - medium
     - Settling windows sized for g = 0.12 leave 29 % of each trim move at g = 0.05.
     - Every settling count is sized for g = 0.05.
     - logic bench at g = 0.05, row lock_time
     - covered by logic bench case g_005; reset to lock 4.41 us at tt in the model
   * - B1
     - high
     - 15 % band overlap with the corner spread of the cards needs a high K, which puts the
       loop bandwidth over 10 MHz at ff.
     - Icp about 30 uA at Cf about 1 pF, K printed at each band's middle. If K Icp / Cf still
       leaves the window, Icp gets a range setting chosen with the band.
     - ``ring`` bench (K per band) at every corner, row bandwidth
     - K printed at every band and corner; bandwidth 9.0 MHz at tt in the model with the range choice
   * - B2
     - high
     - The planned single deck needs 174 cycles at g = 0.05, about 43 minutes against 30.
     - As O5. The cost of a time step is measured on a five-cycle deck before the decks are
       sized.
     - time-step cost and deck L run time in the design notes
     - covered at tt
   * - B3
     - medium
     - An UP/DN imbalance trim moves the lock point by t_rst dI / Icp, so its step follows
       the PFD reset pulse, and 6 bits cannot hold both step and range over its spread.
     - Reset pulse held to 40 ps +/- 20 %, pre-trim offset within +/- 6 ps, trim step
       0.25 to 0.35 ps with a range of at least +/- 7.9 ps.
     - ``loop`` bench: reset pulse, trim step and range printed at the corner
     - covered at tt and ss; at ff the loop bench stops at deck L before it prints them
   * - B4
     - medium
     - A 4 ps buffer allowance and a +/- 1 % divider use the whole duty limit before mismatch.
     - Buffer rise and fall within 1.5 ps, divider within +/- 0.6 % over seeds.
     - ``divider`` bench, rows duty_low and duty_high
     - covered at tt, ss and ff
   * - B5
     - medium
     - The lock-time budget did not follow the state table.
     - Budget rewritten from cycle counts: search 360, pull-in 256, trim 672 at most.
     - row lock_time
     - 4.41 us at tt in the model bench

Cases from the second review
----------------------------

These were found by reading the plan and were checked against it. Each holds for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - Three one-bit decisions at mid-window end on the band whose middle is just below the
       target, not on the nearest band. With 25 % overlap a band reaches only half a range
       past its middle, so at N = 16 (4.0 GHz) between bands of 2.90 to 3.90 GHz and 3.65 to
       4.65 GHz the search picks the first, counts 62 at the window top and fails, while the
       second would count 74 and 58.
     - When confirmation fails the search moves one band towards the target and confirms
       again before search_failed is set. Adjacent bands must also overlap by at least 7 % of
       frequency, so that one band always meets both count limits (66 and 62).
     - ``ring`` bench, project row band_overlap_frequency (at least 7 %); logic bench case
       with the target between two band middles
     - ring part covered. Search rule built in the logic; covered by the logic bench case
       ``tests/cases/neighbour_band.case``
   * - R2
     - high
     - Deck U steps the reference by +20 ps. If the compared cycles include the step cycle,
       the peak is 20 ps and 4 ps of difference passes, so a model with no pump gain (2.4 ps
       off at tt) or twice the gain passes the 20 % limit.
     - The 16 compared cycles start after the cycle that holds the step, so the peak is the
       loop's own response (g times 20 ps), and each run's settled offset is subtracted first.
     - ``loop`` bench, deck U against the model, row model_agreement
     - covered at tt: deck L carries the step in sign-off there and reads 12.6 %; the tests of
       analysis/step.py show a model with no pump gain and one with twice the gain failing
       the limit. ss and ff wait (listed)
   * - R3
     - medium
     - With trim off (trim_en = 0 at reset, or manual) a ring that stays fast stalls at the
       mux every cycle. The counter waits with it, so no count error occurs and trim cannot
       rail. lock stays high while clk_out carries tens of ps of deterministic jitter.
     - lock is asserted only while trim is live (trim_en = 1 and manual = 0), so a ring that
       stays fast walks trim to a rail and raises lost. In manual mode or with trim off, lock
       reads 0.
     - logic bench case with trim_en = 0 and a fast band, and one in manual mode
     - rule built in the logic; covered by the logic bench cases
       ``tests/cases/trim_off_fast.case`` and ``tests/cases/manual.case``

Findings on the first loop
--------------------------

The first loop on transistors was reviewed from its netlists, its benches and the waveforms
of a sign-off run on a clean clone (deck L at tt and ss, and the free-running core runs).
That run ended open with 8 of 26 items, and lock_tt was met at 0.25 ps. Each finding names
the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - high
     - The select counter was about 95 % of the gate load on mux_out, and its clocked TSPC
       stages loaded the clock according to their data. In the free-running core at tt
       (band 1, vctrl 0.31 V, injection and pump off) the ring period followed the Johnson
       count from 198.5 to 200.6 ps and back (2.06 ps peak-to-peak, 3.5 ps at ss). That alone
       gives about 5 ps of TIE at tt and 9 ps (-28 dBc) at ss.
     - The counter is clocked from mux_out through a buffer of its own, so the ring sees one
       constant gate. It is rebuilt from one TSPC stage subcircuit (a full-rate stage and a
       half-rate Johnson counter) toward 110 to 130 devices, with sel released from the first
       stage to win back the buffer's delay.
     - ``select_counter_bench`` on the product ring, period pattern over the count (budget
       0.3 ps)
     - covered at tt, ss and ff: 0.198, 0.207 and 0.185 ps (counter bench), the counter at 136 devices; the remainder is the divider's alternation
   * - L2
     - high
     - In deck L at tt the injected cycle was 191.6 ps against a mean of 200.4 ps for the
       other 19 (-8.9 ps, and -5.6 ps at ss) while the detector error was +0.7 ps. Lock held
       a sawtooth of about 9 ps of fixed sign, most of the 9.93 ps of DJ. The raw fb edge
       reached the ring 14 ps before fb_q, so the 0.28 ps qualifier skew measured with an
       ideal fb did not hold in the product.
     - Raw ref, fb, sel and mux_out are recorded in the core to locate the error. A part that
       the sampler sees is nulled by trim, and a part after the sampler must be designed
       under 1 ps.
     - ``inject_bench`` (the core with injection on, raw edges recorded) and the ``loop``
       bench (injected-cycle error and sampler-input offset in lock)
     - mux cause removed (NOR-NOR mux, 0.03 ps mismatch in the ring deck); the error in lock with the rebuilt blocks is printed by the loop bench at every corner
   * - L3
     - high
     - In the pump, Nup_dump switched on up and Nup_out on upb, one inverter later, so every
       UP start charged the source node and emptied it into vctrl: 171 aC at code 32 at tt
       (5.5 ps) and 257 aC at ss (7.2 ps). With the preset-switch leakage (2.2 ps at ss) the
       loop needed 9.4 of the 10.2 ps of low-side trim range at ss before the sampler and
       mux terms.
     - Each switch pair is driven by matched complementary signals, so output and dump change
       together and the UP and DN output switches move at the same instant. The offset at
       code 32 must stay within 1.5 ps at every corner. The preset series nodes are parked at
       vctrl while no preset is selected.
     - ``pump_bench`` with the loop filter as its load and the product PFD as its driver, at
       every corner
     - covered: offset at code 32 within -0.18 to 1.12 ps over the four ranges at tt, ss and ff
       (pump bench in the model bench), with 2.5 fF loads on the complement lines that the
       trim DAC and pump review still lists
   * - L4
     - high
     - With cp_en low the pump's bias, sources and balance amplifier were off. On enable the
       amplifier slewed its 500 fF compensation for about 8 ns while the DN sink came up
       first, so the first two comparisons acted as DN (2.5 and 5.3 mV against 1.5 and
       0.9 mV expected) and the loop overshot to +13.9 ps at tt. At ff (Cf 0.8 pF, sel delay
       32 ps) injection was lost in cycle 3.
     - The pump is biased from reset exit, and pfd_reset alone holds UP and DN in the dump.
       The first vctrl step must equal Icp e / Cf within 10 %.
     - ``pump_bench`` from enable and on the first pull-in pulses
     - balance loop holds through 125 to 400 ps pulses (under 2 %); first step in deck L 7.1, 12.4 and
       6.5 % at tt, ss and ff against 10 % (clean-clone CI of 51bd460; ss listed)
   * - L5
     - medium
     - The counter bench drove fb as an ideal 50 % square wave, but the product's fb is high
       for 84 to 88 ps of 200 ps at tt and 91 to 96 ps of 202 ps at ss. The bench's +12.3 ps
       late-sel margin at ss and 5 GHz was +3 to +7 ps in the product and about -10 ps at
       6 GHz, and a sel path 20 % slower (ss at -40 C, or doubled wires) closed it.
     - The counter bench is driven from the product ring and tap buffer. sel's release is
       bounded between 30 ps at ff and the high time of fb less the mux delay less 10 ps at
       the slowest crossing.
     - ``select_counter_bench`` on the product ring, sel margins at every corner and crossing
     - covered: every block bench now drives and loads its block as the core does
   * - L6
     - medium
     - The clean-clone CI took 34.7 min and 168 CPU-minutes on 8 cores for the ring, divider
       and loop benches alone, before deck U, the model, noise, logic and flow. On a 2-core
       machine the same run would take 84 min. KLU saved only 6 % on a 6 ns slice of deck L
       (36.6 s against 39.1 s), because BSIM-CMG evaluation dominates.
     - Fewer devices (L1), decks sized from a clean start (L4) and each block measurement
       made once a bench. CI is budgeted at 40 min and 180 CPU-minutes on 8 cores.
     - CI run times and CPU-minutes in the design notes (Simulation cost)
     - not met: CI over budget (listed); a transistor time point costs about twice as much on
       this host as on the host of the earlier CI runs, ledger in the design notes

L1 was first put down to the reference level. The free-running runs show no step at the
reference edges.

Findings on the revised plan
----------------------------

The plan revised after L1 to L6 was reviewed by hand against the specification and those
findings, before work on it started. Nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - P1
     - high
     - sel's release path was a fixed gate chain, 58.6 ps at ss and 32 ps at ff (a ratio of
       1.83), so 30 ps at ff meant 55 ps at ss, while fb falls at the mux 62 to 66 ps after
       the injected edge at ss and 5 GHz. The counter's clock buffer (L1) adds about 23 ps
       at ss. sel then falls 16 to 20 ps after fb, mux_out holds high on ref and the injected
       cycle grows by as much.
     - sel's release is timed from the ring itself (for example the falling output of the
       first cell, about a quarter period after the injected edge, through one gate armed by
       the counter). Both bounds are fractions of the ring period with 10 ps to spare at
       every corner and crossing.
     - ``select_counter_bench`` on the product ring, sel margins at every corner and crossing
     - covered at tt, ss and ff and at two crossings: both margins 18.7 ps or more
   * - P2
     - high
     - In lock, a trim step on every decision, seen two edges later through a loop of
       g = 0.2, settles into a limit cycle of 16 cycles with the error from -0.48 to
       +0.49 ps and the code swinging by 4 either way. At g = 0.05 the swing reaches about
       7 codes either way, touches a rail and raises lost.
     - In lock a signed count of 16 decisions moves trim by one step when it passes +8 or
       -8, so the dither is one step (0.3 ps).
     - logic bench (tb/logic_bench), cases ``g_02`` and ``g_005`` with a noiseless model
     - covered by logic bench cases g_02 and g_005: one-step dither, lost never set
   * - P3
     - high
     - Deck L cannot calibrate. From reset the logic needs about 1300 cycles, and an
       integrator live from cycle 0 sees only early decisions during pull-in, walks 13 codes
       and leaves 2.1 ps of wander. Nothing entered lock from a preset code.
     - Calibration runs on the model. Deck L starts from the code that calibration ends on,
       loaded through the port that the sequencer uses at the end of calibration, and the
       integrator counts only after its settling cycles.
     - logic bench (tb/logic_bench), calibration from reset on the model and the early share
       in lock (case ``offset_4ps``)
     - built: deck L starts from the model's calibration with the trim logic in d_cosim
   * - P4
     - high
     - A separate deck U that starts like deck L needs about 55 cycles. With deck L at 40
       the decks take about 130 CPU-minutes over three corners, and with the 103 CPU-minutes
       that the first CI spent outside deck L the budget of 180 is gone before the model,
       noise, logic and flow.
     - The step goes at the end of deck L, after its lock window (under 60 cycles in all).
       Deck U, for the stretch row dj_pretrim, becomes a make target outside CI. Each block
       bench runs once a bench, and the design notes keep a CPU ledger for each bench.
     - CI run times and CPU-minutes in the design notes (Simulation cost)
     - step in sign-off at tt (deck L at 2 ps, 57 reference periods, 12.6 %); ss and ff keep
       the 1 ps deck without the step, because a 2 ps deck lost lock at ff (listed); the loop
       bench runs only the block cases that its fit needs; CI over budget on this host
       (listed), its time in the design notes
   * - P5
     - high
     - With the measured K a fixed Icp gives g of 0.17 to 0.24 at tt (7.6 to 10.7 MHz), 0.21
       to 0.31 at ff (up to 14.8 MHz) and 0.10 to 0.16 at ss. Bandwidth fails at tt and ff,
       and at ss the loop settles too slowly for a 40-cycle deck.
     - A 2-bit icp_range in the pump (mdll_core port icp_range[1:0]), chosen by the logic
       from the band's K as the confirmation counts measure it, holds g at 0.13 to 0.2.
     - the pump's four current ranges (``pump_bench``) and the ``model`` bench (g and
       bw_mhz at the lock point)
     - built: 2-bit range, chosen from the confirmation counts; g 0.202 at tt in the model

Findings on the logic, the model and the three-corner loop
----------------------------------------------------------

The logic, the loop model and the closed loop at tt, ss and ff were reviewed against runs of
the real RTL inside the model and short transistor decks.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - Q1
     - high
     - In a clean-clone CI the model bench at tt started a pump run while a sibling run was
       still writing the shared folder's .spiceinit. ngspice read no osdi line ("Unknown
       model type bsimcmg_va"), and lock_time and bandwidth had no value at tt.
     - Every ngspice run has a folder of its own, build/BENCH/CORNER/WORKER/RUN, and its
       .spiceinit is written to a temporary name and renamed before ngspice starts. A run
       that loads no model fails with that line.
     - tests/test_spice.py (16 runs started at once through analysis/spice.py)
     - covered
   * - Q2
     - high
     - The ring remembers the injected period (a / tau of 0.22, 0.09 and 0.43 at tt, ss and
       ff), which adds an alternating root near -m to the loop. Deck L's lock window at ff
       fits an alternating root of -0.905, and the 2 ps deck at ff lost lock.
     - Remove the memory at its cause in the ring, so that the alternating root stays within
       0.5 at every corner and crossing. The model carries both roots.
     - counter bench memory case, model bench roots, deck L's pair differences
     - open: the model bench prints both roots (model.root_alt), the memory is not removed
   * - Q3
     - high
     - One missing reference edge in lock holds DN through the gap and vctrl falls to 0 V.
       Every second comparison then reads -1191 ps while lock stays 1 and lost 0, because
       injection wraps the counter every reference cycle whatever the ring does.
     - A reference watchdog in the ring_div domain, a clock-free reference timer in the core
       for the states in which the ring waits at the mux, a phase check that flags an error
       beyond about 20 ps either way (lost at 8 flags in 16 cycles), and a LOSS register with
       the cause. Every loss returns to the search.
     - logic bench cases gap_1_in_lock, gap_4_in_lock, gap_250_in_lock, gap_4_in_pull_in,
       gap_4_in_trim, gap_search, slip_early and slip_late; phase check and reference timer
       benches; make gap1 at tt
     - covered: every gap and slip case passes in the model, and in make gap1 at tt the
       transistor loop lost lock 10 comparisons after the missing edge (run before the timer
       was placed in the core)
   * - Q4
     - high
     - A sampler stuck at early, or an offset beyond the trim range, rails the trim search at
       code 0, gives lost and searches again every 1165 cycles for ever, with no status bit.
     - A trim search that ends at code 0 or 63 sets the sticky trim_failed and stops. The
       bring-up code reports it.
     - logic bench cases sampler_stuck and offset_beyond_trim; bring-up step
       report_failed_trim
     - covered
   * - Q5
     - high
     - trim_en cleared during the trim search loaded a half-searched code and raised lock at
       -6.1 ps. vctrl drifting up left the window with lock still 1.
     - Lock requires a completed trim search. vctrl outside the window (two comparators in
       the core) raises lost after 8 cycles.
     - logic bench cases trim_off_in_search, trim_toggle_in_lock, temperature_ramp and four
       drift cases; window comparator bench
     - covered in the model; the window comparator is in mdll_core, and deck L at tt held it
       low through lock
   * - Q6
     - high
     - The margin before fb falls is read at sel, while the mux opens its fb gate two
       inverters later. At ss and 6 GHz it is about 6.7 ps, not 20.1 ps, against 10 ps.
     - Read both margins at the mux's gate enables and drive the fb gate's enable within one
       gate of the release.
     - counter bench at every corner and crossing
     - open
   * - Q7
     - medium
     - The release follows the bands but not vctrl, since c1 falls through its NFET. Nra
       loads c1 in the injected cycle alone.
     - Time the release from an edge that vctrl tunes, through a gate of its own.
     - counter bench margins over the window, period pattern
     - open
   * - Q8
     - high
     - The binary trim DAC's unit sources are 1-fin devices. At the 31 to 32 carry sigma is
       about 2.7 units, so the step is negative on about a third of seeds.
     - Unary top bits and units at a lower gm / Id.
     - pump bench over 20 seeds at every carry
     - open
   * - Q9
     - medium
     - The pump's switch pairs are balanced by ideal 2.5 fF loads that scale with cfactor.
     - Equal gate loads by dummy devices, each pair from its own matched outputs.
     - pump offset at the crossings
     - open
   * - Q10
     - medium
     - The sampler's 2-fin input buffers give about 0.35 ps sigma between sides, and its bench
       runs at band 1 and 0.318 V at every corner.
     - Larger input buffers, and the bench at the corner's lock point.
     - sampler bench over 20 seeds at every corner
     - open
   * - Q11
     - medium
     - model.bw_mhz came from the slow mode alone, while the datasheet defines the -3 dB
       frequency of the transfer from reference phase to ring phase.
     - The transfer from the model's response to a 2 ps reference step, with both roots and
       the peaking.
     - model bench; tests/test_transfer.py on first- and second-order loops
     - covered
   * - Q12
     - medium
     - The logic bench's case offset_4ps carried the pump offset from before the L3 repair.
     - The bench's block figures typed again from the model bench.
     - logic bench case offset_4ps
     - covered
   * - Q13
     - high
     - Started 47 ps slow, the ring's own edge came after sel had closed the fb qualifier.
       The PFD got ref_q with no fb_q and from then on paired ref_q(k) with fb_q(k+1), with
       UP about 3 ns every cycle and vctrl at the rail for good.
     - A clear of the PFD's flip-flops on every fall of ref_clk, and qualifiers that close
       when c1 rises again after the release (0.72 of the ring period at tt).
     - make slow50 and make slow150 at tt; tests/test_slow_start.py (the model slips without
       the repair and recovers with it)
     - covered at tt: both decks end in lock; not run at ss and ff (listed)

Findings on lock integrity and the CI budget
--------------------------------------------

Main at bc6fc84 was reviewed from a clean clone's CI, the netlists changed since the lock
detector went into the core, this table, the open items, .ci/run and the configuration. The
logic's case families were run against the real RTL in the model at lengths and rates that
the logic bench did not use, and transistor decks built from the loop bench's netlist were run
with a slow start at ff, two missing reference edges at ss and a supply step at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - high
     - When the logic for d_cosim could not be built, the loop bench ran deck L with the trim
       held and no lock detector and exited 0, and nothing bounded deck L's lost_seen,
       lock_falls, phase_flags, window_flags or trim_logic_live (lost_seen read 1 at every
       corner in the CI of dc79af1, which ended open).
     - The loop bench fails when the logic cannot be built or loaded. Rows of the project's
       own in signoff/mdll.toml hold trim_logic_live = 1, lost_seen = 0, lock_falls = 0,
       lock_at_step = 1, phase_flags = 0 and window_flags = 0 at every corner (the goals
       check reads only the figures of spec rows).
     - tests/test_cosim_build.py (wrapper missing, RTL that does not compile); rows
       deck_logic_live, deck_lost, deck_lock_falls, deck_lock_at_step, deck_phase_flags and
       deck_window_flags in the clean-clone CI
     - covered; the lock detector's leaves are still read at tt by the logic bench (listed)
   * - S2
     - high
     - CI took 40.9 minutes and 188 CPU-minutes at bc6fc84 on a host where a deck L time point
       costs about 12 ms, for 17 of 26 rows, with the step at ss and ff, the noise bench, the
       flow and four faults still to come.
     - A CPU ledger by bench and corner, printed by .ci/run. Deck L at 2 ps with its step at
       every corner. The block benches inside the loop bench's calibration cut to the cases
       that the fit reads, and the model command cut to the same cases. Each ngspice run's
       own CPU in the ledger, grouped by block bench. The pump bench's 2 ps marks kept
       against a 0.5 ps reference. The two-run form was built and run at tt, cost more than
       one deck L and missed the lock row there, so it is not used.
     - the ledger of the clean-clone CI (design notes, CPU ledger; CI budget: three recorded
       attempts)
     - open after three recorded attempts: with the flow and the four faults the clean-clone
       CI of 78d5214 is 221.1 CPU-minutes at 12 ms a point against 180 (listed)
   * - S3
     - medium
     - A sampler stuck while the loop is locked left lock high for about 1,200 cycles while
       the trim walked to a rail.
     - A walk of 5 trim codes one way within 192 cycles takes lock low with LOSS.walk, sized
       from the drift cases.
     - logic bench cases early_stuck_1_in_lock and early_stuck_0_in_lock (lock falls 159 and
       137 cycles after the stick); tb/lock_rules
     - covered in the model; at 4 %/us of drift the walk also takes lock low (listed)
   * - S4
     - medium
     - Nothing watched the vctrl window or the phase during the trim search, so a ring running
       away during a retry ended in trim_failed.
     - The phase and window rules act during the trim search and restart it with
       LOSS.runaway.
     - logic bench case drift_in_retry
     - covered in the model
   * - S8
     - high
     - Lock rose while the phase check flagged every cycle (deck L's netlist at ss, two
       reference edges removed at comparison 22).
     - Lock rises only after 16 clean cycles in a row (no phase flag, vctrl inside the
       window); lost keeps its 8-in-16 rule.
     - logic bench case disturbed_at_lock; tb/lock_rules
     - covered in the model; deck L's gap deck at ss not rerun (listed)
   * - S10
     - high
     - The model missed the transistors' step response at ss and ff (30.5 and 32.8 % against
       20 %).
     - The ring's memory carried beyond the counter bench's span in the model; the rest comes
       from charge in the core around the PFD and pump that no block bench shows.
     - model_agreement at tt, ss and ff in sign-off; make step_replay
     - open after three recorded attempts (listed with its best figures)
   * - S5, S6, S7, S9
     - high to low
     - An unpaired comparison drives the pump for most of a period; the window comparator's
       simulator-only capacitors; stale documents; the slow decks' table reader.
     - As in the review.
     - make gap1 and supply-step decks at every corner; window bench over 20 seeds; make
       slow50 and make slow150 at every corner
     - open

Findings on the logic's flow and the faults
-------------------------------------------

The logic was taken through the stock OpenROAD flow, and four slips were planted, each in a
copy of the project, to show that a row catches it. The figures come from ``signoff sim`` on
one bench (the flow bench at e77587b's tree, the others at d2ca2ab with the patch applied)
and from the clean-clone CI of 78d5214, which ran every fault and caught all four.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - F1
     - high
     - The watchdog's missing flag, in the ring_div domain, reaches lock, pfd_reset and
       STATUS.lock with no synchroniser. The crossing's bound of one ring_div period took the
       ports' 800 ps output delay off and left -311 ps of setup slack at reg_rdata[0] at the
       slow corner in the first routed trial.
     - These three ports get one ring_div period beyond their output delay. The path stays
       unsynchronised, because ref_clk stops in a reference gap.
     - flow rows setup_slack_slow and setup_slack_fast
     - covered in timing; a status read during a reference failure can see STATUS.lock change
       (listed)
   * - F2
     - medium
     - Yosys's slang reader stops on mdll_lock's quiet flip-flop (an asynchronous set and
       reset), and Yosys's own reader cannot read the package import of mdll_logic.
     - slang leaves mdll_lock a black box, which flow/read_lock.tcl reads with Yosys's own
       reader. The RTL is unchanged.
     - flow bench (route_violations, the four slacks, flow_derate)
     - covered
   * - F3
     - high
     - A divider pull-up drawn at one fin in place of four (fault divider_pullup_one_fin)
       makes clk_out's duty 53.98, 55.53 and 52.96 % at tt, ss and ff.
     - Row duty_high (at most 52 %) over the nominal run and 20 seeds at every corner.
     - fault divider_pullup_one_fin in the clean-clone CI (55.53 % at ss)
     - covered
   * - F4
     - high
     - A pump sink diode drawn at half size (fault pump_diode_halved) doubles Icp on every
       range, and the model's bandwidth becomes 15.82, 14.67 and 10.50 MHz at tt, ss and ff
       while calibration ends on the same band and range.
     - Row bandwidth (2 to 10 MHz) on the model fitted to the block benches at each corner.
     - fault pump_diode_halved in the clean-clone CI (15.82 MHz at tt)
     - covered
   * - F5
     - medium
     - bad_n left out of the register reset (fault bad_n_without_reset) leaves STATUS.bad_n
       unknown at each of the reset test's 13 status reads. Verilator starts it at 0, so the
       logic bench's other cases pass.
     - Row reset_unknowns on the Icarus reset test.
     - fault bad_n_without_reset in the clean-clone CI (13)
     - covered
   * - F6
     - high
     - The timing repair after the clock tree and after global routing left out (fault
       hold_repair_skipped) routes the logic with no hold buffer and -0.1486 and -0.0896 ns
       of hold slack at slow and fast, while setup, derate and routing still pass.
     - Rows hold_slack_slow and hold_slack_fast on the routed layout timed one corner at a
       time.
     - fault hold_repair_skipped in the clean-clone CI of 78d5214 (-0.0896 ns)
     - covered
   * - F7
     - medium
     - The first SDC loaded every output with 2 fF, while preset[0] and preset[1] drive the
       loop filter's preset switches in the core directly, 338 and 114 gate fins (about 35
       and 12 fF at 0.103 fF a fin), so their paths were timed at a fifteenth of their load.
     - set_load from the core's gate fins: 40 and 15 fF on the two preset bits, 3 fF on the
       rest; a test counts the fins that each output reaches in spice/ and fails where the
       SDC's load falls short.
     - tests/test_gate_load.py and the flow bench in the clean-clone CI of 78d5214 (hold
       slack 0.0553 and 0.0163 ns)
     - covered
   * - F8
     - low
     - Every input but the clocks was driven by BUFx2 (6 fins a side), while the core's flags
       come from stages of 1 and 2 fins, so their slew at the logic was understated.
     - Each flag gets the kit's inverter of its driver's fins: INVxp67 for phase_err and
       INVxp33 for vc_high, vc_low, ref_quiet, early and ring_div. The gate-fin count now
       fails where a code pin reaches a drain, source, resistor or capacitor other than wire.
     - flow bench (the four slacks unchanged at 0.1201, 0.0553, 0.4601 and 0.0163 ns;
       vc_low's slew at the logic 18.7 ps against 10.5 ps for reg_we at the slow corner)
     - covered
   * - F9
     - medium
     - vc_low leaves the window comparator from its second stage, with no output inverter,
       and rises through a 2-fin 84 nm source of one bias unit. In ``make window`` at tt
       (schematic, 1 fF stand-in for the synchroniser, vctrl at 5 mV/us, 1 ns time step)
       vc_low took 139.8 ns from 10 to 90 % on its rise and 89.7 ns on its fall, against
       5.8 and 3.8 ns for vc_high, which has the inverter. A rise that spans about 35
       ref_clk cycles may be sampled high and low in turn by the synchroniser.
     - not mended: a gain stage on vc_low changes the comparator's trip points and
       hysteresis, which its bench and deck L must run again at every corner.
     - window bench; signoff/pending row window_low_edge
     - open (listed)
   * - F10
     - medium
     - Yosys's on-disk cache of merged Liberty files sat in one folder of /tmp for every run of
       the same user, so the flow bench, its fault's run and make flow read a file that
       another run had written, outside their run folders.
     - Tried: flow/run.sh setting TMPDIR to a folder of the run's own. In the clean-clone CI
       of 375c805 both flow runs then stopped in Yosys's first abc pass, deadlocked on its
       pipes, so the change was taken out again.
     - flow bench in the clean-clone CI; signoff/pending row flow_liberty_cache
     - open (listed)

Findings on the detector at ss and ff, the lock flag on transistors and the CI cost
-----------------------------------------------------------------------------------

Main at 1b5de87 was reviewed from a clean clone's CI, its deck L tables at ss and ff read
comparison by comparison, the PFD and pump netlists, make run on a fresh clone, and
transistor decks built from the loop bench's netlist (a supply droop, a slow start and
missing reference edges). T8, the loop at ff near a period-two instability, is taken with the
ring's memory and is not in this table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - T1
     - high
     - At ss the PFD's DN output rose 119.97 ps after fb_q in lock and 124.80 ps at +6.8 ps
       of lead in deck L, so the net width grew 2.4 ps a picosecond of lead there and the
       model missed the step by 30.5 %.
     - A detector bench of the core around ring edges from sources, with variants that
       replace one neighbour of the PFD each. Read from it at ss: a late fb, ended by the
       injected edge, cut the DN flip-flop's clock short (missed captures at +10.5 and
       +20.3 ps), and the reset NOR's PFET coupled its rise into the later qn. Each PFD
       qualifier now holds its output until the window closes, and the NOR reads buffered
       copies of qn.
     - make detector at tt, ss and ff (rise delays within 0.33 ps over -20 to
       +20 ps); model_agreement at ss in the clean-clone CI
     - mended; the bench is not in the model command (pfd_gain_table, listed); model_agreement at ss 17.42 % in the clean-clone CI of 35e8832
   * - T2
     - high
     - At ff deck L rested at -1.16 ps of lead before the step and near +0.79 ps after it,
       two lock points on either side of zero.
     - The detector bench's zero schedule at ff, run at 0.5, 1 and 2 ps and with other
       integration settings, one change a run: at 0.5 ps the charge is one straight line
       through the swap of UP and DN (a step of 0.38 aC), at 2 ps it strays about 30 aC
       either side, so the two points are the 2 ps step's, not the circuit's. Deck L stays
       at 2 ps, under the specification's 30 minutes a corner.
     - make detector CORNER=ff SCHEDULE=zero with --max-step and --option; deck L at ff
       at 1 and 2 ps by hand
     - open: with the mends the loop at ff cycles at fref / 2 in its lock window (lock
       wander 2.22 ps at 2 ps), and at 1 ps it rings after the step, so T8 decides it (rows
       lock at ff and model_agreement at ff, listed)
   * - T3
     - high
     - Lock stayed high through a gross slip: three comparisons with a ref_q and no fb_q at
       ff after two missing edges, and 10 cycles of -15 to -125 ps errors at ss after a
       droop, since only lost's 8-in-16 count took lock down.
     - Lock falls on the second of two phase flags in a row while it is high, with LOSS.slip
       and no search or lost of its own; the phase check flags an unpaired comparison as
       well.
     - logic bench cases step_in_lock (never drops), slip_in_lock and unpaired_in_lock
       (lock low 2 cycles after the slip); deck_phase_flags in every lock window of deck L;
       the ff gap deck (two edges removed at comparison 30): lock low on the second
       phase flag after the gap, four comparisons after it
     - covered in the model; the gap decks at tt and ss not rerun (listed)
   * - T4
     - high
     - ngspice stopped ("timestep too small") in the free-running start-point run at ff,
       band 3, 0.3363 V, at 5.07 ns, and in the ff gap deck at 157.08 ns.
     - The sampler's pair drain on the losing side floated at vdd once the other side won,
       until a late input edge coupled it above the supply. A 1-fin PFET a side, gated by
       the other output, drains it.
     - tests/test_free_running.py (five control voltages at tt, ss and ff, 15 decks);
       the ff gap deck, which ran to its end
     - mended
   * - T5
     - medium
     - The gap bench printed lock_fell = 1 and exited 0 where lock had not risen before the
       gap, and make gap1 removed an edge before lock rose.
     - The gap bench fails unless lock was high before the gap; make gap1 removes the edge
       of comparison 28.
     - tests/test_reference_gap.py (a table where lock never rose)
     - mended
   * - T6
     - high
     - The clean-clone CI of 1b5de87 took 47.1 minutes and 239.3 CPU-minutes (206 at 12 ms a
       deck L point) against 40 and 180.
     - Not cut here: the detector bench stays outside CI, and the free-running sweep test
       adds about 9 CPU-minutes. The clean-clone CI of 35e8832 took 44.6 minutes and 243.4
       CPU-minutes at 12.94 ms a point, 225.7 CPU-minutes and 41.4 minutes at 12 ms.
     - the ledger of the clean-clone CI (design notes, CI runs)
     - open (ci_budget, listed)
   * - T7
     - low
     - make run rewrote two committed plots, and the README's results opened with twelve
       lines on CI cost.
     - make run, make loop and make flow draw under build/plots, and make doc_plots redraws
       the committed ones; the README's results open with the table and its run.
     - read in the README and the Makefile
     - mended
   * - T8
     - high
     - At 125 C the slowest band sat above 3.0 GHz (3.85 at tt, 5.49 at ff, 0.735 V).
     - Clamp on the degeneration, lvt bias, larger bank.
     - rows *_crossings
     - mended
   * - T9
     - high
     - The model's bandwidth exceeded 10 MHz at five crossings (16.50 MHz at ff, 125 C, 0.665 V).
     - Switched-capacitor pump reference, Cf 2 pF, table aimed at g = 0.14.
     - row bandwidth_crossings (make crossings)
     - mended
   * - T10
     - medium
     - After T9 the model's step agreement at ss read 21.84 %.
     - Ring bench at nine steps (K 6 % low from five); ff rose to 72.10 %, not kept.
     - loop at tt, ss and ff; make step_replay
     - open (model_agreement, listed)
