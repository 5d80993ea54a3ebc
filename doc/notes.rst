Design notes
============

Failures met while the blocks were designed and the loop was closed, each with its cause
and fix, and the simulation costs that size the closed-loop deck. Every figure here comes
from the schematic, with cwire on every local net, at tt unless a corner is named.

Simulation cost
---------------

BSIM-CMG through OSDI dominates every closed-loop run. In the whole core each device costs
about 10 us per Newton iteration, a device that never switches costs as much as one that
does, and the kit cells add their extracted parasitic networks to the matrix.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Time points
     - Newton iterations
     - Wall time
     - Per time point
   * - whole core, first nanosecond, 0.5 ps step, kit tie cells
     - 1 ns
     - 2,224
     - 11,892
     - 140 s
     - 63 ms
   * - the same, codes tied to the rails
     - 1 ns
     - 2,074
     - 6,972
     - 63 s
     - 30 ms
   * - the same, 1 ps step
     - 1 ns
     - 1,034
     - 3,530
     - 36 s
     - 35 ms
   * - five-cycle deck L, 1 ps step, abstol 1e-10, vntol 1e-5
     - 25 ns
     - 25,099
     - 71,776
     - 383 s
     - 15.3 ms

The first three rows ran with the first cuts of the pump, trim DAC, filter and PFD (about
720 devices with the kit cells). The five-cycle deck ran with their second cuts: 511
devices, of which 231 are in the select counter and 66 in the PFD's two kit flip-flops.
The machine was shared with other simulations during every run, so the wall times are upper
bounds. The relaxed abstol and vntol moved the ring period by under 0.01 ps against the
default tolerances in a 3 ns check, and a 2 ps step moved it by 0.1 ps; the step was first
kept at 1 ps (200 steps a ring cycle at 5 GHz) and is now 2 ps (below).

Deck L at tt (38 reference cycles after the launch, 158 ns) ran for 21.6 minutes in the
sign-off run, alongside the other benches and corners. A first sizing with 32 cycles ran for
20 minutes, but its lock wander of 0.99 ps still held part of the settling tail, so six
cycles were added. The whole sign-off run took 31 minutes on 8 cores.

Deck L was sized from these costs. At 15 ms a time point the plan's 100 reference cycles
would take about 1.7 hours, so the deck was cut to what the rows need. The loop gain at tt
is about 0.2 a reference cycle for large errors and about 0.1 near lock, so a start error of
35 to 50 ps settles to a flat tail within about 22 cycles. Deck L runs 38 reference cycles
after the launch, and the last 16 give lock_wander, dj, spur and power.

Time step of the transistor decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A time point of the whole core costs the same at any step (16.2 ms for deck L, 3.4 Newton
iterations a point), and ngspice takes every step at the maximum, so the deck's cost is its
length over the step. Tighter or looser tolerances (reltol 2e-3 or 3e-3, vntol 5e-5, abstol
1e-9), bypass and xmu left the iteration count within 4 % on a 5.3 ns free-running core deck,
so the step is the only handle. To size it, the hand-run deck L at tt
(build/deck_l_check/tt/check, 12 settling comparisons, the trim logic in d_cosim) ran again
from the same deck with a 2 ps step in place of 1 ps (build/dev/tt/step2), and both
waveforms were read by the loop bench's own figures over the same 15-decision window:

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 ps
     - 2 ps
   * - first detector error (ps)
     - 21.96
     - 17.58
   * - lock wander (ps)
     - 1.84
     - 1.88
   * - dj (ps)
     - 2.62
     - 2.73
   * - spur (dBc)
     - -50.3
     - -51.9
   * - injected cycle less the others (ps)
     - -1.87
     - -1.76
   * - sampler-input offset (ps)
     - 1.02
     - 0.90
   * - run time (s; the 1 ps run shared the machine with the other corners' decks)
     - about 2,100
     - 963

The 2 ps ring runs 0.22 ps a ring period slower (0.1 %), so a start point refined at 1 ps
starts 4.4 ps closer at 2 ps; the two runs' detector errors meet within 0.4 ps after 12
comparisons and settle 0.25 ps apart, a static shift that trim takes out. dj moved by 0.11
ps and the injected-cycle error by 0.11 ps. 2 ps is 200 steps a clk_out cycle at N = 20.

Deck L with the +20 ps step at 2 ps (57 comparisons, about 33 minutes of one core) was then
run in the sign-off configuration at tt, ss and ff (``signoff sim ... loop --corner C``, 20
settling comparisons). tt and ss ran through. At ff ngspice stopped with "Timestep too small"
at 157.079 ns, as the reference and fb edges of comparison 39 reached the PFD together, and a
rerun of the same deck stopped at the same instant (build/dev/ff/crash_same). With rshunt of
1 Gohm on every node the same deck ran through (build/dev/ff/crash_rshunt), but the loop lost
lock there: the error rose from 2.03 to 2.74 ps over comparisons 30 to 36, faster each cycle,
then read -17.1 (the step), +12.0, -400 and -1642 ps, with trim moving from 7 to 8 (four bits
at once) before comparison 38. At 1 ps the same corner had held a smooth 0.1 ps a cycle over
comparisons 20 to 28. Which of the step, the trim move and the time step sets this has not
been isolated, so deck L stays at 1 ps and stops after its lock window in sign-off, and the
step runs with make step. The ring bench stays at 2 ps; the loop refines its start point in
the core at deck L's own step. The sampler bench went
from 0.5 to 1 ps: the offset at tt moved from 0.180 to 0.193 ps, inside its search's 0.125 ps
resolution, and the run time halved (317 to 158 s).

Two block benches were shortened in the same way, each checked against its longer run at tt.
The ring bench's settling before its six measured edges went from 2 ns to 1.2 ns and its run
from 6 ns to 5 ns: no frequency of the 40-point table moved by more than 0.04 %, and the run
took 179 s against 244 s on a shared machine. The pump bench steps at 2 ps over a span around
every input edge, since the kit flip-flops stall ngspice when a longer step meets one of their
edges; a falling ref or fb edge, which moves only the flops' clock inverters, is now marked
over 110 ps in place of 330 ps. Every figure of its loop-model set (window middles of the four
ranges, leakage and presets) stayed within 0.0002 of its old value in its fourth digit, and
the set took 240 s in place of 328 s. A reltol of 3e-4 in place of 1e-4 changed neither the
figures nor the time, since the marks and not the error control set the pump bench's steps.

Deck L with the step at 2 ps at every corner
   Deck L with its step at a 2 ps time step was later run by hand at tt, ss and ff on the
   circuits of 0cff3da (``python3 -m benches.loop --step`` with ss and ff added to the stepped
   corners, build/loop/CORNER/step_CORNER; 49.5, 46.2 and 48.0 CPU-minutes with the
   calibration). All three ran through and held lock, with no loss, no fall of lock and no
   phase or window flag: lock wander 0.302, 0.245 and 0.141 ps, dj 0.387, 0.956 and 1.885 ps,
   spur -63.3, -50.5 and -48.9 dBc, and step error 7.63, 30.51 and 32.81 % at tt, ss and ff.
   The same deck at ff at 1 ps without the step (bc6fc84) read dj 1.43 ps and an injected-cycle
   error of -0.66 ps against 1.89 and 0.12 ps at 2 ps, so the lock window's figures move by
   up to 0.8 ps with the step, while each row keeps a margin of over 3 ps (dj against 5 ps) or
   13 dB (spur). A 1 ps deck with the step would take about 66 CPU-minutes a corner. Deck L
   therefore runs at 2 ps with the step at every corner in sign-off, and model_agreement is
   judged at tt, ss and ff. The dj stretch row's margin at ff (1.1 ps against 3 ps) is the
   smallest and is read with that 0.46 ps shift in mind.

Cost of a time point on this host
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first 22 ns of deck L at tt (band 2, range 1, trim 30, the logic in d_cosim; the sign-off
deck of commit 5e2b9d8 cut short, build/signoff/mdll.sim.loop/spec/loop/tt/deck_l.sp) was run
by hand at both steps with ngspice's own counts (``rusage all``):

.. list-table::
   :header-rows: 1

   * - Step
     - Time points
     - Newton iterations
     - Run time
     - Per time point
   * - 1 ps, beside two other runs
     - 22,108
     - 51,723
     - 409 s
     - 18.5 ms
   * - 2 ps, beside two other runs
     - 11,109
     - 27,341
     - 216 s
     - 19.4 ms
   * - 2 ps, alone
     - 11,109
     - 27,341
     - 194 s
     - 17.4 ms
   * - 2 ps, only the 17 recorded vectors saved
     - 11,109
     - 27,341
     - 183 s
     - 16.5 ms

A time point costs the same at either step, with 2.3 to 2.5 iterations a point, so a 2 ps deck
costs half a 1 ps one, and saving only the recorded vectors changes little. Device evaluation
is 78 % of the time (matrix load 150 of 193 s alone). On this host an iteration costs about
7 ms against about 3 ms on the host of the earlier CI runs below (8.5 ms a time point at 2.76
iterations), so every transistor deck runs about twice as long here, while the block benches,
with fewer devices, ran 10 to 40 % longer (sampler bench 174 s against 158 s).

CI runs
-------

CPU ledger
~~~~~~~~~~

Every bench run by sign-off writes its CPU time (user plus system, its own and that of the
ngspice runs and other children it waited for) into cpu_ledger.txt in its run folder at exit,
and the loop bench writes the CPU and time points of deck L into point_cost.txt. After
``make test``, .ci/run prints the ledger by bench and corner, the rest of the run (pytest
and sign-off's own work) from the shell's ``times``, and the budget scaled by the measured
cost of a deck L time point against 12 ms. The CI of bc6fc84 had no such record; its deck L
took 26, 31.5 and 33 CPU-minutes at tt, ss and ff in 188 CPU-minutes in all, on a host at
11.5 to 13.4 ms a point.

A clean clone of main at 85de367 (deck L at 2 ps with its +20 ps step at tt, ss and ff, the
lock rules of the logic, the loop bench's calibration cut to the block cases the fit reads)
ran ``time bash .ci/run`` in a fresh temporary folder with a read-only copy of the shared
folder beside it, an empty HOME, CI=true and no other environment than the tool paths. It
took 35.6 minutes and 186.5 CPU-minutes (185.2 user, 1.3 system) and ended SIGNOFF FAIL,
because the goals check reads only the figures of [[spec]] rows and found none of the six
[[goal]] figures on deck L; the deck printed every one of them within its bound at every
corner. Every spec row that failed stood in signoff/pending (17 of 26 passed).

.. list-table:: CPU-minutes by bench, clean-clone CI of 85de367
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 1.2
     - 1.2
     - 1.0
     - 3.5
   * - divider
     - 0.9
     - 0.9
     - 0.8
     - 2.6
   * - loop (calibration, start point, deck L, model step run)
     - 42.7
     - 41.7
     - 42.6
     - 127.0
   * - model
     - 16.6
     - 16.4
     - 16.2
     - 49.1
   * - logic (no corners)
     - 2.1
     -
     -
     - 2.1
   * - pytest and the rest of sign-off
     -
     -
     -
     - 2.2

Deck L ran 116,455 time points at every corner, at 13.21, 12.74 and 13.43 ms a point at tt,
ss and ff (25.6, 24.7 and 26.1 CPU-minutes). The budget scaled by 13.13 ms against 12 ms is
43.8 minutes and 196.9 CPU-minutes, so the run left 10.4 CPU-minutes, against the 45 that
the noise bench, the flow and four faults need. The loop bench's calibration (about 14
CPU-minutes a corner) and the model bench (about 16) run the same pump, counter, sampler and
ring block benches at each corner, the pump bench's four window middles taking about 8
CPU-minutes in each (Block benches sized to their figures). That repetition and deck L's 57
periods are what is left to cut.

With deck L's own figures bound as project rows (deck_logic_live, deck_lost,
deck_lock_falls, deck_lock_at_step, deck_phase_flags and deck_window_flags), a clean clone
of 05c0dc1 ran the same way in 37.9 minutes and 189.5 CPU-minutes (188.2 user, 1.3 system)
and exited 0 with SIGNOFF OPEN: 23 of 32 spec items passed, the six new rows met at tt, ss
and ff, and every failure (model_agreement at ss and ff, random_jitter, logic_bench and the
six flow rows) in signoff/pending; 486 tests passed. Its ledger read ring 3.3, divider 2.5,
loop 44.9, 43.4 and 45.3 (133.6), model 15.5, 15.4 and 15.1 (46.0), logic 1.9 and the rest
2.1 CPU-minutes. A deck L time point cost 14.20, 13.46 and 14.59 ms at tt, ss and ff over
116,455 points, about 8 % more than in the run of 85de367 on the same host and the same
decks, so the scaled budget was 46.9 minutes and 211.2 CPU-minutes and 21.8 CPU-minutes were
left, against the 45 needed. The loop and model figures of the two runs agreed.

A third clean clone, of fb5af8b (which changes only documents and project rows of
signoff/pending after 05c0dc1), ran the same way in 33.3 minutes and 168.5 CPU-minutes (167.4
user, 1.1 system) and exited 0 with SIGNOFF OPEN, 23 of 32 spec items passed and the same
failures, all pending. Its ledger read ring 1.1, 1.1 and 0.9 (3.1), divider 0.8, 0.8 and 0.8
(2.4), loop 39.5, 38.6 and 39.4 (117.4), model 14.2, 14.2 and 13.6 (42.0), logic 1.8 and the rest
1.8 CPU-minutes, with a deck L time point at 12.92, 12.33 and 12.96 ms over 116,455 points.
Against 40 minutes and 180 CPU-minutes at 12 ms, scaled to 42.5 minutes and 191.1
CPU-minutes at 12.74 ms, it left 22.6 CPU-minutes, against the 45 that the noise bench, the
flow and four faults need, so the budget stays open.

A fourth clean clone, of 4f3606a (each ngspice run's own CPU in the ledger, the model command
on the counter bench's fit cases), ran the same way in 47.0 minutes and 228.3 CPU-minutes
(226.7 user, 1.6 system) and exited 0 with SIGNOFF OPEN, 23 of 32 spec items passed, the
same failures, all pending, and every loop and model figure equal to the run of fb5af8b to
the last printed digit; 491 tests passed. The host was slower: a deck L time point cost
18.45, 17.92 and 19.02 ms at tt, ss and ff over 116,455 points, 45 % more than in the run of
fb5af8b, while the other benches took 12 to 39 % more CPU (the ring bench 12 %, the loop
bench outside deck L 26 %, the model command 32 % with fewer runs, the logic bench 39 %). Its ledger read ring 1.2,
1.2 and 1.1 (3.5), divider 0.9, 0.9 and 0.9 (2.7), loop 54.0, 53.4 and 54.7 (162.1), model
18.3, 18.7 and 18.2 (55.3), logic 2.5 and the rest 2.2 CPU-minutes. By block bench, the loop
bench at tt spent 35.80 CPU-minutes in deck L, 9.87 in the pump's runs, 3.15 in the
counter's, 1.24 in the ring's, 1.08 in the sampler's and 1.58 in the two free-running runs
of its start point; the model command at tt spent 12.10, 3.34, 1.31 and 1.06 in the same
four block benches. The model command's pump runs took 22 % more CPU than the same decks in
the loop bench beside them, as earlier runs found on a loaded host. The ledger scaled its
budget by 18.46 ms against 12 ms to 61.5 minutes and 276.9 CPU-minutes and printed 48.6
CPU-minutes left, over the 45 needed, but that scaling credits the run with deck L's larger
slowdown. With every CPU-minute of a run scaled by its own point cost to 12 ms, the runs of
85de367, 05c0dc1, fb5af8b and 4f3606a come to 170.4, 161.5, 158.7 and 148.4 CPU-minutes,
leaving 9.6, 18.5, 21.3 and 31.6 against 180, so the budget stays open.

A fifth clean clone, of c351fd3 (the ledger failing on a run that left no CPU record, the
shared-folder test failing without ngspice or the kit, documents and pending rows), ran the
same way in 46.6 minutes and 232.3 CPU-minutes (230.6 user, 1.7 system) and exited 0 with
SIGNOFF OPEN, 23 of 32 spec items passed, the same failures, all pending, and every loop and
model figure equal to the two runs before; 492 tests passed. It printed this ledger:

.. list-table:: CPU-minutes by bench, clean-clone CI of c351fd3
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 1.6
     - 1.6
     - 1.3
     - 4.5
   * - divider
     - 1.1
     - 1.2
     - 1.2
     - 3.5
   * - loop
     - 54.8
     - 54.3
     - 55.5
     - 164.6
   * - model
     - 18.6
     - 18.6
     - 17.6
     - 54.8
   * - logic (no corners)
     - 2.5
     -
     -
     - 2.5
   * - pytest and the rest of sign-off
     -
     -
     -
     - 2.4

A deck L time point cost 17.45, 17.11 and 17.95 ms at tt, ss and ff over 116,455 points
(deck L 33.87, 33.21 and 34.85 CPU-minutes). By block bench the loop bench at tt spent 11.86
CPU-minutes in the pump's runs, 3.43 in the counter's, 1.36 in the ring's, 1.12 in the
sampler's and 1.75 in its start point's two free-running runs, and the model command at tt
11.24, 3.78, 1.61 and 1.35 in the same four. The ledger scaled its budget by 17.50 ms to
58.3 minutes and 262.6 CPU-minutes and printed 30.3 CPU-minutes left. Scaled to 12 ms a
point the run is 159.3 CPU-minutes, 20.7 left against the 45 needed, against 31.6 for the
same work in the run of 4f3606a: on this host the block benches' share moved by about 10
CPU-minutes between two runs, against deck L's, so the budget stays open.

A sixth clean clone, of 9cc7e2a (the logic's flow as bench flow and the four faults), ran the
same way in 43.3 minutes and 233.2 CPU-minutes (231.2 user, 2.1 system) and exited 0 with
SIGNOFF OPEN, 29 of 32 spec items passed (the six flow rows now among them), the same three
failures, all pending, and the faults check passing with 4 of 4 faults caught in 592 s; 522
tests passed. Every loop and model figure equalled those of c351fd3, and the flow printed the
figures of its run by hand at 85d7507. Its ledger:

.. list-table:: CPU-minutes by bench and fault, clean-clone CI of 9cc7e2a
   :header-rows: 1

   * - Bench or fault
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 1.2
     - 1.3
     - 1.1
     - 3.5
   * - divider
     - 0.9
     - 0.9
     - 0.8
     - 2.6
   * - loop
     - 40.2
     - 39.3
     - 39.9
     - 119.5
   * - model
     - 13.6
     - 13.4
     - 13.0
     - 40.0
   * - logic (no corners)
     - 1.8
     -
     -
     - 1.8
   * - flow (no corners)
     - 10.1
     -
     -
     - 10.1
   * - fault divider_pullup_one_fin (divider bench; duty_high 55.53 % at ss)
     - 0.9
     - 0.9
     - 0.8
     - 2.6
   * - fault pump_diode_halved (model bench; bandwidth 15.82 MHz at tt)
     - 13.2
     - 13.4
     - 12.7
     - 39.3
   * - fault bad_n_without_reset (logic bench; reset_unknowns 13)
     - 1.9
     -
     -
     - 1.9
   * - fault hold_repair_skipped (flow bench; hold_slack_fast -0.0901 ns)
     - 10.0
     -
     -
     - 10.0
   * - pytest and the rest of sign-off
     -
     -
     -
     - 1.8

A deck L time point cost 12.96, 12.52 and 13.05 ms at tt, ss and ff over 116,455 points, so
the host ran about 1.36 times faster than for c351fd3 (17.50 ms). By block bench the loop bench at tt
spent 25.15 CPU-minutes in deck L, 8.52 in the pump's runs, 2.44 in the counter's, 1.07 in
the ring's and 0.81 in the sampler's, and the model command at tt 8.46, 2.60, 1.14 and 0.92
in the same four. The ledger scaled its budget by 12.84 ms to 42.8 minutes and 192.6
CPU-minutes and printed 40.6 CPU-minutes over. Scaled to 12 ms a point the run is 217.9
CPU-minutes against 180: the benches of c351fd3 come to 158.1 (159.3 in that run), the flow
to 9.4 and the four faults to 50.3, of which the model fault is 36.7, with the noise bench
still to come.

A seventh clean clone, of 78d5214 (the review's mends: the flow's output loads counted from the
core's gate fins, the hold fault's patch remade, the ledger's block lines in one helper),
ran the same way in 44.2 minutes and 234.2 CPU-minutes (230.9 user, 3.4 system) and exited 0
with SIGNOFF OPEN, 29 of 32 spec items passed, the same three failures, all pending, and the
faults check passing with 4 of 4 faults caught in 596 s; 527 tests passed. Every ring,
divider, loop and model figure equalled those of 9cc7e2a (model_agreement 7.63, 30.51 and
33.31 %, bandwidth 7.32, 6.95 and 5.51 MHz), and the flow printed setup slack 0.1201 and
0.4601 ns and hold slack 0.0553 and 0.0163 ns with 2662 cells, the figures of its run by hand
on the same tree. Its ledger:

.. list-table:: CPU-minutes by bench and fault, clean-clone CI of 78d5214
   :header-rows: 1

   * - Bench or fault
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 1.2
     - 1.2
     - 1.0
     - 3.5
   * - divider
     - 0.9
     - 0.9
     - 0.8
     - 2.6
   * - loop
     - 40.2
     - 38.7
     - 40.3
     - 119.2
   * - model
     - 13.7
     - 13.6
     - 13.1
     - 40.4
   * - logic (no corners)
     - 1.7
     -
     -
     - 1.7
   * - flow (no corners)
     - 10.1
     -
     -
     - 10.1
   * - fault divider_pullup_one_fin (divider bench; duty_high 55.53 % at ss)
     - 0.9
     - 1.0
     - 0.8
     - 2.7
   * - fault pump_diode_halved (model bench; bandwidth 15.82 MHz at tt)
     - 14.2
     - 14.4
     - 11.5
     - 40.1
   * - fault bad_n_without_reset (logic bench; reset_unknowns 13)
     - 1.9
     -
     -
     - 1.9
   * - fault hold_repair_skipped (flow bench; hold_slack_fast -0.0896 ns)
     - 9.7
     -
     -
     - 9.7
   * - pytest and the rest of sign-off
     -
     -
     -
     - 2.2

A deck L time point cost 12.88, 12.23 and 13.01 ms at tt, ss and ff over 116,455 points. By
block bench the loop bench at tt spent 25.01 CPU-minutes in deck L, 8.27 in the pump's runs,
2.47 in the counter's, 1.14 in the ring's and 0.87 in the sampler's, and the model command at
tt 8.53, 2.65, 1.15 and 0.85 in the same four. The ledger scaled its budget by 12.71 ms to
42.4 minutes and 190.6 CPU-minutes and printed 43.6 CPU-minutes over. Scaled to 12 ms a point
the run is 221.1 CPU-minutes against 180: the benches of c351fd3 come to 158.0, the flow to 9.5
and the four faults to 51.5, of which the model fault is 37.9. The wall time scaled the same
way is 41.7 minutes against 40. The benches retry no run, and no bench in it failed to run.

A clean clone of 375c805 (the review's second mends and TMPDIR in the flow's run folder) was
stopped after the flow's synthesis deadlocked in it (design notes, The logic's OpenROAD flow),
and its log holds no ledger. An eighth clean clone, of eb0918b (the same mends with the TMPDIR
change taken out: the core's flags driven by the kit's cells of their drivers' fins, the gate-fin
count stopping at any load but a gate or a wire, the fault patches' changed lines marked),
ran the same way in 33.0 minutes and 177.4 CPU-minutes (174.8 user, 2.6 system) and exited 0
with SIGNOFF OPEN, 29 of 32 spec items passed, the same three failures, all pending, and the
faults check passing with 4 of 4 faults caught in 424 s; 531 tests passed. Every value in its
values.csv equalled that of 78d5214's but the flow's cell count and area, 2661 cells in 326.61
um2, with the same slacks (0.1201 and 0.4601 ns setup, 0.0553 and 0.0163 ns hold). Its ledger:

.. list-table:: CPU-minutes by bench and fault, clean-clone CI of eb0918b
   :header-rows: 1

   * - Bench or fault
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 0.9
     - 0.9
     - 0.8
     - 2.5
   * - divider
     - 0.7
     - 0.7
     - 0.7
     - 2.0
   * - loop
     - 30.4
     - 29.9
     - 30.4
     - 90.7
   * - model
     - 10.8
     - 10.8
     - 10.5
     - 32.2
   * - logic (no corners)
     - 1.4
     -
     -
     - 1.4
   * - flow (no corners)
     - 8.1
     -
     -
     - 8.1
   * - fault divider_pullup_one_fin (divider bench; duty_high 55.53 % at ss)
     - 0.6
     - 0.6
     - 0.6
     - 1.9
   * - fault pump_diode_halved (model bench; bandwidth 15.82 MHz at tt)
     - 9.6
     - 9.6
     - 9.0
     - 28.2
   * - fault bad_n_without_reset (logic bench; reset_unknowns 13)
     - 1.4
     -
     -
     - 1.4
   * - fault hold_repair_skipped (flow bench; hold_slack_fast -0.0896 ns)
     - 7.2
     -
     -
     - 7.2
   * - pytest and the rest of sign-off
     -
     -
     -
     - 1.8

The host was faster: a deck L time point cost 9.61, 9.30 and 9.78 ms at tt, ss and ff over
116,455 points, and the loop bench at tt spent 18.65 CPU-minutes in deck L. The ledger scaled
its budget by 9.57 ms to 31.9 minutes and 143.5 CPU-minutes and printed 33.9 CPU-minutes over.
Scaled to 12 ms a point the run is 222.4 CPU-minutes against 180 (the benches of c351fd3 161.5,
the flow 10.2, the four faults 48.4, of which the model fault 35.4) and 41.4 minutes against 40.

CI budget: three recorded attempts
   1. Cuts of fa92abc to 05c0dc1: deck L at 2 ps with its step at every corner in one run,
      the calibration's counter bench cut to the fit's cases and the sampler's cycle to 1.2
      ns (Block benches sized to their figures). The pump bench's trim codes and its marks
      were tried there and backed out. Run of 05c0dc1: 18.5 CPU-minutes left at 12 ms.
   2. The pump bench's time step (Cost of the block benches): marks 3, 4 and 6 ps apart,
      shorter spans after ref_clk's fall and after rising edges, reltol 1e-3, no marks at a
      2 ps step, comparisons every 2 ns, and bypass. Each form that saved CPU either moved a
      pump figure beyond its resolution against a 0.5 ps reference or stopped ngspice at
      ss; none was kept.
   3. The block benches' cases (Cost of the block benches): the model command on the
      counter's fit cases, kept, about 1.5 CPU-minutes a corner; the reference range's trim
      codes, backed out again once the code before code 63 was shown to move the reading;
      the start point with one free-running run, and deck L's launch 8 ns sooner from a
      settled compensation node, both about 0.6 to 0.85 CPU-minute a corner, not taken.
      Runs of 4f3606a and c351fd3: 31.6 and 20.7 CPU-minutes left at 12 ms.

   What is left is deck L (about 25 CPU-minutes a corner at 12.7 ms a point, set by its 606
   devices and 116,455 points) and the same block benches run twice at each corner (about 12
   and 11 CPU-minutes at tt in the model command and the calibration at 12.7 ms), since
   sign-off's benches share no results. A fault that moves a model row reruns the model
   command at every corner: 39.3 CPU-minutes in the CI of 9cc7e2a, 36.7 at 12 ms, since both
   model rows hold every corner and the model command runs every block bench whichever block
   holds the slip. The flow and its fault take 10.1 and 10.0 CPU-minutes, two thirds of each
   in the detailed router.

The commits after 138085a change documents and the reasons in signoff/pending, except
771dc76, which makes the fit require the PFD's clear and the qualifier window (the fit had
taken a missing figure for the detector without them). That commit ran the pytest suite
(367 passed) and no clean-clone CI, which takes about 70 minutes on this host.

A clean clone of main at 138085a, in a fresh temporary folder with a read-only copy of the
shared folder beside it, ran ``time bash .ci/run`` with an empty HOME, CI=true and no other
environment than the tool paths: 70.6 minutes of wall time and 345.9 CPU-minutes (343.7 user,
2.1 system), against 40 minutes and 180 CPU-minutes, missed. It exited 0 with SIGNOFF OPEN,
17 of 26 spec items passed, every failure in signoff/pending, and 366 tests passed. It is the
first CI with the PFD's per-cycle clear, the ring-timed qualifiers, the lock detector's
logic and the transfer from a 4 ps step. A first start at 7b25c96 (transfer from a 2 ps step)
was stopped by hand after 31 minutes, when the model and loop benches had failed at ff (see
Transfer step below the model's resolution). The benches ran these wall times, from their run
folders' first and last files:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss (min)
     - ff (min)
   * - ring
     - 13.7
     - 13.3
     - 15.7
   * - divider
     - 11.6
     - 11.8
     - 7.8
   * - model (niced, waits for the loop benches' calibration)
     - 20.2
     - 19.0
     - 19.4
   * - loop, of which deck L
     - 57.4, 44.8
     - 67.0, 54.3
     - 70.6, 57.6
   * - logic (no corners)
     - 8.2
     -
     -

Deck L took 3 to 7 minutes longer than in the run of 8802498, with 12 more devices in the PFD
and 3 fewer in the counter, and the machine's load stood at 14 to 19 for the first 25 minutes
while the three calibrations, the ring and divider benches and the model benches ran side by
side. Its figures at tt, ss and ff: lock wander 0.341, 0.266 and 0.515 ps, first error
25.97, 24.31 and 23.16 ps, dj 0.437, 0.991 and 0.774 ps, spur -61.9, -50.3 and -67.7 dBc,
power 0.267 mW at tt, step error 9.08 % at tt, injected cycle less the others -1.49, -2.44
and -1.01 ps, sampler-input offset 0.41, 1.69 and 0.19 ps, first step 10.6, 16.7 and 6.0 %
over Icp e / Cf. The model: lock 4.41 us at every corner, bandwidth 7.26, 6.90 and 5.39 MHz,
peaking 0, 0 and 3.51 dB, alternating root -0.32, -0.13 and -0.64, g 0.159, 0.157 and 0.109.

A clean clone of main at 8802498, whose one change to a file that CI runs refuses the model
bench's typed mode under sign-off, ran the same way: 56.5 minutes of wall time and 272.4
CPU-minutes (270.9 user, 1.6 system), against 40 minutes and 180 CPU-minutes, missed. It
exited 0 with SIGNOFF OPEN, 17 of 26 spec items passed, every failure in signoff/pending and
311 tests passed, with the figures of the runs of 51bd460 and bbd1a8a.

A clean clone of main at bbd1a8a, which changes from 51bd460 only comments, documents, the
reasons in signoff/pending and the make run target, ran the same way: 57.6 minutes of wall
time and 281.4 CPU-minutes (279.6 user, 1.7 system), against 40 minutes and 180 CPU-minutes,
missed. It exited 0 with SIGNOFF OPEN, 17 of 26 spec items passed, every failure in
signoff/pending and 311 tests passed, with the figures of the run of 51bd460 to the last
printed digit. Its loop benches took 48.4, 56.6 and 57.6 minutes at tt, ss and ff, of which
deck L took 38.2, 46.4 and 47.0, and the model benches 13 to 14 minutes. make run ran beside
its three decks for 3.7 minutes of one core.

A clean clone of main at 51bd460, in a fresh temporary folder with a read-only copy of the
shared folder beside it, ran ``time bash .ci/run`` with an empty HOME and CI=true on this
session's 8-core host: 63.3 minutes of wall time and 326.6 CPU-minutes (324.5 user, 2.0
system), against the budget of 40 minutes and 180 CPU-minutes, missed. It exited 0 with
SIGNOFF OPEN: 17 of 26 spec items passed, and every failure stands in signoff/pending
(model_agreement at ss and ff, logic_bench with case temperature_ramp, random_jitter and the
six flow rows); 311 tests passed. Its figures equal those of the run of a347c81 except deck L
at tt, which now runs at 2 ps with its step, and the logic bench, whose block figures were
retyped. The benches ran these wall times, from their run folders' first and last files:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss (min)
     - ff (min)
   * - ring
     - 13.6
     - 13.9
     - 14.8
   * - divider
     - 12.2
     - 12.4
     - 5.7
   * - model (niced, started after the ring and divider benches)
     - 18.2
     - 17.2
     - 17.4
   * - loop, of which deck L
     - 53.8, 41.7
     - 61.8, 49.4
     - 63.3, 50.4
   * - logic (no corners)
     - 4.7
     -
     -

The loop benches' calibration and start point took 12.1 to 12.9 minutes beside the other
benches, and deck L then ran alone on its core. At 1 ps deck L (39 reference periods after
the launch) took 49 to 50 minutes at ss and ff, and at 2 ps with the step (57 periods) 42
minutes at tt. On the host of the earlier runs below the same 1 ps deck took about 23
minutes, and the whole CI 31 minutes and 162 CPU-minutes (Cost of a time point on this host).

A clean clone of main at a60e7f5, after the review's commits (a comment on the pump's
complement loads, a pump bench test and notes; no bench, circuit or model changed), ran
``time bash .ci/run`` the same way: 31.1 minutes of wall time and 162.1 CPU-minutes (160.9
user, 1.2 system), inside the budget of 40 minutes and 180 CPU-minutes, exit 0 with SIGNOFF
OPEN, 17 of 26 spec items passed, every failure in signoff/pending, 300 tests passed. Its
figures equal those of the run of a347c81.

A clean clone of main at 65e92a1, which removes those two pending rows and changes no
bench, circuit or model, then ran the same way: 30.0 minutes of wall time and 157.6
CPU-minutes (156.5 user, 1.1 system), exit 0 with SIGNOFF OPEN, 17 of 26 spec items passed
and every failure in signoff/pending. Its figures equal those of the run of a347c81.

A clean clone of main at a347c81, in a fresh temporary folder, ran ``time bash .ci/run`` with an
empty HOME and CI=true on the 8-core machine: 28.8 minutes of wall time and 149.3 CPU-minutes
(148.3 user, 1.1 system), inside the budget of 40 minutes and 180 CPU-minutes. Its verdict
was SIGNOFF FAIL only because the rows lock and lock_start, pending until then, passed at
every corner and their pending rows had to go (17 of 28 spec items passed; every other
failure stood in signoff/pending). The benches ran at these wall times, eight runs at a
time, in the order signoff starts them:

.. list-table:: Wall time of each run in that CI, from its run folder's first and last files,
   and the CPU time of the same bench run alone at tt on the same machine
   :header-rows: 1

   * - Bench
     - Wall time in the CI, tt / ss / ff (s)
     - CPU alone at tt (minutes)
   * - ring (40 operating points)
     - 385 / 374 / 400
     - 1.6
   * - divider (nominal and 20 seeds)
     - 310 / 313 / 200
     - 1.2
   * - model (pump, ring, counter and sampler benches, fit, model)
     - 466 / 416 / 423
     - 11.5
   * - loop (the model's calibration, two free-running runs, deck L of 39 reference periods)
     - 1708 / 1686 / 1709
     - 37.5
   * - logic (no corners)
     - 128
     - 1.6

The loop benches set the wall time. On this machine a 15 ns piece of deck L ran 128 s
alone (8.5 ms a time point, 2.76 Newton iterations a point, the same with the pump or the
logic taken out), and eight copies of a 2 ns core deck each took 1.2 to 1.4 times as long as
one alone. The ledger of the earlier runs below put deck L at about 18 s a nanosecond, so
their CPU-minutes are not comparable with this run's.

A clean clone of main at dcbb579, in a fresh temporary folder, ran ``time bash .ci/run`` with an
empty HOME and CI=true on the 8-core machine: 70.9 minutes of wall time and 349.4 CPU-minutes
(347.3 user, 2.1 system), against the budget of 40 minutes and 180 CPU-minutes, missed. It
exited 0 with SIGNOFF OPEN: 15 of 26 spec items passed and every failure stands in
signoff/pending (lock 1.012 ps and lock_start 19.56 ps at ff, model_agreement not measured
in sign-off, logic_bench 1, random_jitter and the six flow rows not built). The ring,
divider, logic and model benches ended within 35 minutes; the three loop benches ran from
the start to the end, their deck L at 1 ps taking about 55 minutes each beside the others.
The run before it, of e6ee627 (without the memory span and the grid check), took 70.6
minutes and 354.4 CPU-minutes with the same verdict and the same lock figures. A first start
of d3a6797, with the bandwidth fitted over the first cycles after the step, was
stopped by hand when the model bench at ff could not fit the alternating step response.


A clean clone of main at ea81837 ran ``bash .ci/run`` with an empty HOME and CI=true on the
8-core machine: 62.1 minutes of wall time and 325.9 CPU-minutes (323.7 user, 2.2 system),
against the budget of 40 minutes and 180 CPU-minutes. Its verdict was SIGNOFF FAIL, because
deck L broke in its first cycles at every corner (see the qualifier entry below) and the
rows lock_tt, lock_start and power, met before, gave no figure. The fix was checked with deck
L run by hand at each corner; the whole CI was not run again.

.. list-table:: CPU ledger of that run, from the runs' own times where they were taken and
   from the remainder otherwise
   :header-rows: 1

   * - Bench
     - Each corner (CPU-minutes)
     - All corners
   * - ring (40 operating points)
     - about 7
     - about 21
   * - divider (nominal and 20 seeds)
     - 2.4 at tt
     - about 7
   * - model (pump, ring, counter and sampler benches, fit, model)
     - 27.9 at tt
     - about 84
   * - loop (the model bench's work again, two free-running runs, deck L of 29 comparisons)
     - about 70
     - about 210
   * - logic (no corners)
     - 1.6
     - 1.6
   * - pytest and the register check
     - 
     - under 1

Deck L alone ran about 35 CPU-minutes a corner (118 ns at 1 ps). The model bench's work is
done twice a corner, once by each bench, since benches share no results. Cutting either is
the next step for the budget: the spec's alternative for a deck over 30 minutes (a
behavioural settling run and ten transistor cycles started in lock), and block benches that
measure only what the fit needs.

A clean clone of 35e8832 (the detector mends, the sampler's drain release, the lock flag's
slip rule, the free-running sweep test and the gap verdict) ran ``time bash .ci/run`` in a
fresh temporary folder with a read-only copy of the shared folder beside it, an empty HOME,
CI=true and no other environment than the tool paths. It took 44.6 minutes and 243.4
CPU-minutes (240.1 user, 3.3 system) and exited 0 with SIGNOFF OPEN: 28 of 32 spec items
passed, and the four that failed (lock and model_agreement at ff, random_jitter,
logic_bench) stand in signoff/pending; the faults check caught 4 of 4 in 527 s, and 555
tests passed, the free-running sweep among them. Every loop figure equalled that of the
by-hand runs of the same circuits (The detector as the core drives it). Deck L ran 116,455,
116,455 and 116,452 time points at 12.99, 12.66 and 13.18 ms a point at tt, ss and ff. Its
ledger:

.. list-table:: CPU-minutes by bench and fault, clean-clone CI of 35e8832
   :header-rows: 1

   * - Bench or fault
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 1.2
     - 1.2
     - 1.0
     - 3.3
   * - divider
     - 0.9
     - 0.9
     - 0.9
     - 2.6
   * - loop (deck L 25.2, 24.6 and 25.6)
     - 41.3
     - 40.8
     - 41.1
     - 123.2
   * - model
     - 14.2
     - 14.4
     - 13.6
     - 42.2
   * - logic (no corners)
     - 1.9
     -
     -
     - 1.9
   * - flow (no corners)
     - 9.9
     -
     -
     - 9.9
   * - fault divider_pullup_one_fin (duty_high 55.53 % at ss)
     - 0.9
     - 1.0
     - 0.8
     - 2.7
   * - fault pump_diode_halved (bandwidth 15.76 MHz at tt)
     - 12.7
     - 12.7
     - 10.8
     - 36.2
   * - fault bad_n_without_reset (reset_unknowns 13)
     - 1.9
     -
     -
     - 1.9
   * - fault hold_repair_skipped (hold_slack_fast -0.0914 ns)
     - 8.3
     -
     -
     - 8.3
   * - pytest and the rest of sign-off
     -
     -
     -
     - 11.2

The ledger scaled its budget by 12.94 ms to 43.1 minutes and 194.2 CPU-minutes and printed
49.2 CPU-minutes over. Scaled to 12 ms a point the run is 225.7 CPU-minutes and 41.4 minutes
against 180 and 40, where the CI of 1b5de87 was 206 CPU-minutes at 12 ms, so it grew by
about 20. The free-running sweep test (15 decks, about 9 CPU-minutes, in pytest) is about
half of that; the rest was not broken down, since these notes do not hold that run's ledger
by bench. The detector bench (7.7 to 7.9 CPU-minutes a corner) stays outside CI, since no
cut elsewhere pays for it yet (pending ci_budget and pfd_gain_table). The same run gave first_step_error_pct 2.34, 2.76 and -5.41 % at tt, ss and
ff, within the plan's 10 %, so the budget row first_step left the pending list.

The CI run on record for 20debfd (the ring's repair and its crossing rows) exited 2 after 69.2
minutes: the rows ring_low_crossings, band_overlap_crossings and
band_overlap_frequency_crossings were met at every crossing but still stood in
signoff/pending, and sign-off fails a pending row that nothing fails under. Those rows left
the list in 2e4e461.

A clean clone of 2e4e461 (the ring's repair, the band ceiling of the sequencer, the sampler
bench's realignment, and documents) ran the same way in 91.4 minutes and 504.7 CPU-minutes
(500.0 user, 4.8 system) and exited 0 with SIGNOFF OPEN: 33 of 37 spec items passed, and the
four that failed (lock and model_agreement at ff, random_jitter, logic_bench) stand in
signoff/pending; the faults check caught 4 of 4 in 1191 s, and 564 tests passed. Every ring,
divider, loop and model figure equalled that of the by-hand runs on 20debfd (The ring's range
when hot), and the flow's those of its run by hand on d134e60. The host ran about twice as
slow as for 35e8832: deck L ran 116,455, 116,455 and 116,452 time points at 24.97, 25.32 and
26.74 ms a point at tt, ss and ff, and pytest took 325 s against 238 s. Its ledger:

.. list-table:: CPU-minutes by bench and fault, clean-clone CI of 2e4e461
   :header-rows: 1

   * - Bench or fault
     - tt
     - ss
     - ff
     - Total
   * - ring, the corner's own run
     - 2.8
     - 3.1
     - 2.4
     - 8.4
   * - ring, the four crossings (not in the ledger's lines, read from each run's cpu_ledger.txt)
     - 5.8
     - 6.6
     - 4.6
     - 16.9
   * - divider
     - 1.5
     - 1.5
     - 1.4
     - 4.4
   * - loop (deck L 48.5, 49.1 and 51.9)
     - 78.4
     - 79.5
     - 80.9
     - 238.8
   * - model
     - 28.6
     - 29.3
     - 28.3
     - 86.2
   * - logic (no corners)
     - 3.6
     -
     -
     - 3.6
   * - flow (no corners)
     - 19.9
     -
     -
     - 19.9
   * - fault divider_pullup_one_fin (duty_high 55.52 % at ss)
     - 1.5
     - 1.5
     - 1.5
     - 4.4
   * - fault pump_diode_halved (bandwidth 17.26 MHz at ss)
     - 27.4
     - 27.8
     - 24.6
     - 79.7
   * - fault bad_n_without_reset (reset_unknowns 13)
     - 3.6
     -
     -
     - 3.6
   * - fault hold_repair_skipped (hold_slack_fast -0.0896 ns)
     - 18.5
     -
     -
     - 18.5
   * - pytest and the rest of sign-off, less the crossings above
     -
     -
     -
     - 20.4

The ledger scaled its budget by 25.68 ms to 85.6 minutes and 385.1 CPU-minutes and printed
119.6 CPU-minutes over. Scaled to 12 ms a point the run is 235.8 CPU-minutes and 42.7
minutes against 180 and 40, against 225.7 CPU-minutes for 35e8832: the ring's crossings
add about 8 CPU-minutes at 12 ms and the corner's own ring runs, with the longer stop at the
slowest point, about 1. The ledger files the crossing runs, whose folders carry the crossing in their names, under
the rest rather than under the ring (listed, ledger_crossing_runs).

A clean clone of bc0aaf2 (the switched-capacitor pump reference, the 2 pF filter and the
range table aimed at g = 0.14, with documents) ran ``bash .ci/run`` with an empty HOME in
43.8 minutes and 243.0 CPU-minutes at 11.52 ms a deck L time point, and exited 0 with
SIGNOFF OPEN: 33 of 37 spec items passed, the four that failed (lock at ff, model_agreement
at ss and ff, random_jitter, logic_bench) stand in signoff/pending, the faults check caught
4 of 4, and 579 tests passed.

A clean clone of 627e4d5 (the review of the reference and its bench) in a fresh temporary
folder ran ``time bash .ci/run`` with an empty HOME: real 51 min 51 s, user 294 min 23 s,
sys 2 min 30 s, exit 0. Its last lines: SIGNOFF OPEN, 33 of 37 spec items passed with the
same four failures, all in signoff/pending; faults 4 of 4 in 653 s; 582 tests passed in
182 s. The host was slower than for bc0aaf2 (deck L at 14.15, 13.87 and 14.36 ms a point
over 116,455, 116,455 and 116,452 points at tt, ss and ff), and every figure equalled that of
bc0aaf2's run and of the runs by hand on b0d588b (bandwidth 6.605, 7.345 and 4.670 MHz, lock
wander 0.211, 0.280 and 2.209 ps), so neither run depended on the other or on the load. The
ledger that .ci/run printed:

.. list-table:: CPU-minutes by bench and fault, clean-clone CI of 627e4d5
   :header-rows: 1

   * - Bench or fault
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 1.7
     - 1.8
     - 1.4
     - 4.8
   * - divider
     - 0.8
     - 0.8
     - 0.9
     - 2.4
   * - loop (deck L 27.46, 26.91 and 27.88)
     - 48.9
     - 49.0
     - 49.1
     - 147.1
   * - model
     - 19.1
     - 18.7
     - 17.7
     - 55.5
   * - logic (no corners)
     - 2.0
     -
     -
     - 2.0
   * - flow (no corners)
     - 11.3
     -
     -
     - 11.3
   * - fault divider_pullup_one_fin (duty_high 55.52 % at ss)
     - 0.6
     - 0.6
     - 0.6
     - 1.8
   * - fault pump_diode_halved (bandwidth 14.05 and 15.32 MHz at tt and ss, 9.26 at ff)
     - 13.8
     - 14.1
     - 13.6
     - 41.6
   * - fault bad_n_without_reset (reset_unknowns 13)
     - 1.6
     -
     -
     - 1.6
   * - fault hold_repair_skipped (hold_slack_fast -0.0916 ns)
     - 8.9
     -
     -
     - 8.9
   * - pytest and the rest of sign-off
     -
     -
     -
     - 20.0

The ledger scaled its budget by 14.13 ms to 47.1 minutes and 211.9 CPU-minutes, and printed
the run at 51.8 minutes and 296.8 CPU-minutes, 85.0 CPU-minutes over. Scaled to 12 ms a point
the run is about 44.0 minutes and 252 CPU-minutes against 40 and 180 (235.8 for 2e4e461).
The bias's own start runs take 0.14 to 0.17 CPU-minutes a corner in each model command; its
devices inside the pump bench's decks and deck L are not separated by the ledger. The pump
fault now fails the bandwidth at tt and ss and reads 9.26 MHz, inside the row, at ff.
ci_budget stays listed.

The first ``make crossings`` of this change, run beside three loop benches and a model run at
three corners on the same host (about 50 ngspice processes on 8 cores), lost six of its twelve
model commands to sign-off's 30-minute limit; the same command split in three parts, beside
at most one other bench, ran every crossing well inside it and gave the figures above. Two
loop benches started by hand with signoff sim's default report folder, which a running loop
bench at ff already used, were stopped within seconds; the ff run's figures equal those of
both clean-clone runs. No run of the change failed and then passed with the same load.

Two clean clones of 4047a9c (documents only since 627e4d5; no circuit, bench or script
changed) each ran ``time bash .ci/run`` in a fresh temporary folder with a read-only copy of
the shared folder beside it, an empty HOME and CI=true, one after the other with nothing
else running on the host. The host was slower than for 627e4d5: deck L cost 29.27, 27.85 and
30.13 ms a point in the first and 26.60, 25.94 and 26.85 ms in the second.

* First: real 103 min 12 s, user 562 min 4 s, sys 5 min 3 s, SIGNOFF FAIL, exit 1. The
  model command at tt had not finished after sign-off's 30 minutes, so lock_time, bandwidth
  and band_search_every_n had no value at tt, and the faults check then refused
  pump_diode_halved, since bandwidth failed without the fault too; 582 tests passed.
* Second: real 96 min 43 s, user 546 min 2 s, sys 5 min 1 s, exit 0. Its last lines:
  faults 4 of 4 in 1380 s (pump_diode_halved 14.05, 15.32 and 9.26 MHz at tt, ss and ff;
  reset_unknowns 13; hold_slack_fast -0.0916 ns), SIGNOFF OPEN, every failure (lock at ff,
  model_agreement at ss and ff, random_jitter, logic_bench) in signoff/pending; 582 tests
  passed in 329 s. Every figure equalled that of the first run where both gave one (model
  bandwidth 7.34466 and 4.6698 MHz at ss and ff, lock wander 0.21083 to 2.2092 ps) and that
  of 627e4d5's run.

The one difference is the model command's wall time at tt against its 30 minutes, read from
its folder's files (command start, model.params, cpu_ledger.txt): its block benches took
1792 s in the first run, which then stopped it before its model runs, and 1722 s in the
second, which ended at 1745 s. At ss and ff the command ended at 1667 and 1496 s, and 1602
and 1479 s. The command runs at nice 10 beside the three loop benches, so its wall follows
the host's speed and the others' load; at 14 ms a point it had about half the limit to spare.
No run folder held two ngspice runs in either build tree (each deck in its own folder, the
divider's varied netlists being includes), and the figures did not move, so the first run's
failure is the time-out's margin on a slower host, not two runs sharing a file. It is not
mended here: the limit stays, and ci_budget lists the margin.

The ledger that .ci/run printed for the second run:

.. list-table:: CPU-minutes by bench and fault, second clean-clone CI of 4047a9c
   :header-rows: 1

   * - Bench or fault
     - tt
     - ss
     - ff
     - Total
   * - ring
     - 3.1
     - 3.2
     - 2.6
     - 8.9
   * - divider
     - 1.5
     - 1.6
     - 1.6
     - 4.6
   * - loop (deck L 51.64, 50.35 and 52.12)
     - 85.0
     - 83.6
     - 85.8
     - 254.5
   * - model
     - 32.8
     - 32.9
     - 31.1
     - 96.8
   * - logic (no corners)
     - 3.4
     -
     -
     - 3.4
   * - flow (no corners)
     - 24.1
     -
     -
     - 24.1
   * - fault divider_pullup_one_fin
     - 1.6
     - 1.6
     - 1.4
     - 4.6
   * - fault pump_diode_halved
     - 31.1
     - 31.7
     - 26.0
     - 88.7
   * - fault bad_n_without_reset
     - 3.5
     -
     -
     - 3.5
   * - fault hold_repair_skipped
     - 20.2
     -
     -
     - 20.2
   * - pytest and the rest of sign-off
     -
     -
     -
     - 41.6

The ledger scaled its budget by 26.47 ms to 88.2 minutes and 397.0 CPU-minutes, and printed
the run at 96.7 minutes and 551.0 CPU-minutes, 154.0 CPU-minutes over. Scaled to 12 ms a
point the run is about 43.8 minutes and 250 CPU-minutes against 40 and 180, as for 627e4d5
(44.0 and 252). The first run's ledger printed 103.1 minutes and 567.1 CPU-minutes against
96.9 and 436.3 at 29.08 ms, with the model at tt missing.

Failures and fixes
------------------

Closed-loop start-up
   The first transistor decks found no operating point: the dynamic nodes of the TSPC
   stages and the kit flip-flops have no DC solution, and ngspice's transient fallback
   also dropped the ``.ic`` on vctrl, so the ring started slow and the first injected edge
   had no fb edge to pair with. The pump then ran away upwards. The decks now ramp both
   supplies from zero over 0.5 ns with ``uic``, which keeps vctrl at its preset value.

Fixed codes from kit tie cells
   Seventeen TIEHI and TIELO cells holding the fixed codes doubled the Newton iterations a
   step (11,892 against 6,972 for the first nanosecond). The fixed codes are tied to the
   rails instead, and the timed controls come from sources with 20 ps edges through 1 kohm.

Ring period moved with the reference level
   In the first deck L the ring period was 203.5 ps while ref was high and 197.6 ps while
   it was low. The sampler's 12-fin input pair sat directly on fb, and its gate capacitance
   changes with the StrongARM's state, which follows ref. The free-running estimate of the
   lock point, taken while ref was high, came out 2 % slow, so the first detector error was
   101 ps instead of the 45 ps aimed at. The sampler now sees fb and ref through equal
   two-inverter buffers, with a dummy load that matches the clock inverter on the ref side,
   and the free-running frequency is taken over one whole reference period. The sampler's
   time offset moved from 0.32 ps to -0.51 ps, inside its 1 ps limit.

Period pattern over the count, not over the reference level
   After the sampler's buffers went in, the remaining in-cycle pattern was put down to the
   reference level, wrongly. In the free-running core at tt (band 1, vctrl 0.31 V, injection
   and pump off) the ring period ramped from 198.5 to 200.6 ps and back over the 20-count
   cycle, following the Johnson count of the first counter, whose clocked stages were about
   95 % of the load on mux_out. The counter is now clocked through one NAND2 of its own, the
   only gate on mux_out. The same free-running core then read 184.78 to 185.04 ps over the
   count with no ramp (select counter bench by hand, build/select_counter_core/tt/counter).
   The counter bench's isolating runs at tt name what is left: with ref held high and the
   divider removed the pattern is 0.002 ps; the divider on tap adds an alternation of about
   0.17 ps between even and odd periods; a period that holds a ref rise is about 0.1 ps
   longer, and one while ref is high 0.04 to 0.05 ps longer.

Delay cell swapped alone into the behavioural loop
   The transistor delay cell with the behavioural bias ran at 6.6 to 7.9 GHz and did not
   lock, because the stand-in's vb suited no real PFET load. The whole ring (cells, banks,
   biases, tap buffers and mux) was swapped in together instead. In band 0 it stayed above
   5.5 GHz across the window, too fast for N = 20, and in band 2 it locked from a 62.6 ps start error
   with 0.71 ps of wander over the last 16 of 32 cycles.

Charge pump swapped into the behavioural loop
   The swap failed at 0.18 ns with a time step too small at a kit buffer node during the
   supply ramp. No fix was found within the behavioural bench; deck L drives its controls
   without kit buffers and does not meet it.

Sampler and kit NAND loads stalled ngspice
   A floating StrongARM tail during reset, and a kit NAND2 with one input held high, drove
   ngspice into femtosecond steps. The sampler holds its tail at vss in reset, and benches
   use transistor copies of the NAND loads.

PFD reset pulse and trim step over corners
   The first PFD set its 40 ps pulse with a gate chain, which gave 56 ps at ss and 29 ps at
   ff, and the trim step followed it. The pulse now comes from a current-starved stage
   biased from the same delta-Vgs reference as the pump, which holds it at 38.9 to 41.7 ps,
   and the trim unit is a scaled copy of the pump's bias.

Pump overshoot after large DN pulses
   In deck L at tt, the first two DN pulses (47.7 and 28.5 ps of error) moved vctrl by 2.5
   and 5.3 mV where 1.5 and 0.9 mV were expected, and the cycle after them still moved it
   down although the error had turned positive. The charge pump's balance loop drives the UP
   source gate until the dump node sits at vctrl, and a long DN pulse pulls that loop off its
   point for several reference cycles. At tt the loop overshoots to +13.9 ps and recovers. At
   ff the same overshoot leaves the ring more than the 32 ps sel delay slow in cycle 3, so
   injection is lost. A faster balance loop, or one that holds its state while the pulses
   last, is the likely fix. It has not been tried, and the row lock stands open at ff.

Lock point at the bottom of the window at ss
   The first sign-off rehearsal picked band 0 at ss, whose frequency at mid-window was
   nearest 5.0 GHz on the ring bench. In the core the ring ran faster than on the ring bench
   (its stand-in loads differ), so the lock point fell to about 0.14 V, below the window,
   where the clamp leaves little tuning gain. After 32 cycles the error was still -18 ps and
   the wander 8.1 ps. The loop bench now refines the pick in the core and moves one band
   towards the middle when the lock point falls in the outer fifth of the window, as the band
   search will. In band 1 the loop locked at ss with 0.58 ps of wander.

Select counter release at ss
   The counter's sel delay is 58.6 ps at ss, so at a 6 GHz ring sel falls 3.8 ps after the
   next falling edge of clk. At 5 GHz the margin is +12.3 ps. The ring at ss tops out at
   6.2 GHz in its fastest band, so this margin binds only above the N = 20 band.

The ring's range when hot
-------------------------

The ring bench at each crossing of 0.665 and 0.735 V with -40 and 125 C (rows
ring_low_crossings, ring_high_crossings, band_overlap_crossings and
band_overlap_frequency_crossings, ``signoff sim signoff/mdll.toml ring`` at tt, ss and ff on
the circuits of 1da8b41) put the slowest band above 3.0 GHz when hot: 3.853 GHz at tt, 125 C
and 0.735 V, and 3.992 and 5.486 GHz at ff, 125 C, 0.665 and 0.735 V. The overlap fell to
11.96 % at ss, 125 C and 0.735 V, and the frequency overlap to 4.29 and 2.62 % at tt and ss
there. The cold corners kept their range (0.790 to 7.78 GHz at tt, -40 C and 0.665 V). The
5 ns stop of the slowest point also left too few edges at -40 C and 0.665 V (0.51 GHz at ss),
so that point now runs to 15 ns.

Cause
   At the window bottom the main device of ring_bias was off, and the load current came from
   the PFET diode and the NFET clamp in series across the supply, both near threshold, so it
   rose steeply with temperature. An operating point of ring_bias with one cell load (10 fins,
   drain at vdd / 2, control at 0.15 V), run by hand, gave 9.21 uA at tt and 25 C, 17.36 uA
   at tt and 125 C, 21.90 uA at tt, 125 C and 0.735 V, 11.06 uA at ff and -40 C and 28.74 uA
   at ff, 125 C and 0.735 V, against 43.49 uA at the window top there: a band spanned 1.2 to
   1.3 in frequency when hot, and the bank, sized at ff and -40 C, could not reach 3.0 GHz.

Fix
   The clamp's source moved onto the degeneration resistor (20 kohm), so the floor current is
   set through the resistor and no longer by two device drops alone. The main device and the
   clamp (20 and 2 fins, one tenth) are lvt at 42 nm, so that vctrl steers the current from
   near the window bottom, and 10 kohm in the main branch alone sets each band's span without
   moving the floor. The diode went to 4 fins and the cell load to 8, which puts vb's
   impedance at the ff lock point at 7.5 kohm (8.8 kohm before, 14.2 kohm with a 2-fin diode;
   small-signal runs by hand), and the bank unit to 0.756 fF. The buffer bias is the
   same replica. The same operating point now gives 13.20 uA at ff, 125 C and 0.735 V (8-fin
   load) against 5.92 uA at tt and 25 C, and the ring bench meets every crossing (lowest
   2.797 GHz at ff, 125 C and 0.735 V, highest at least 6.339 GHz at ss, -40 C and 0.665 V,
   overlap at least 34.8 % and 14.1 % of frequency at ss, 125 C and 0.735 V).

Attempts were run with ``signoff sim`` by hand on copies of the tree: the ring bench at tt,
ss, ff and every crossing, then the model bench at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Bias and bank
     - Result
     - Why not kept
   * - slvt main and clamp (10 and 1 fins, 84 nm), clamp on the 60 kohm degeneration, bank
       unit 0.98 fF
     - every crossing met (slowest band 2.58 GHz at ff, 125 C, 0.735 V); K at the band
       middles 2.5 to 3.0 per volt at tt; bandwidth 4.02 and 8.81 MHz at tt and ss
     - the counter bench at ff found no edge pair within 3 ps (below); vb's impedance at the
       ff lock point rose from 8.8 to 14.2 kohm, and the memory's slope a / tau at ff from
       0.48 to 0.64 (0.48 with vb from an ideal copy)
   * - the slvt bias branch doubled (20 and 2 fins, 30 kohm, 4-fin diode, 7.1 kohm at vb),
       cell load 8 fins, bank unit 0.70 fF
     - crossings met; bandwidth 8.55 MHz at tt, 10.56 MHz at ss
     - ss over 10 MHz at range 1
   * - the same with 7.5 kohm in the main branch
     - crossings met (frequency overlap 12.3 %); bandwidth 8.59, 10.63 and 6.98 MHz
     - at ss range 2 was chosen, since the band is 1.34 to 1.46 times steeper at mid-window
       than its mean, which the pump range table does not assume
   * - the same with the bank unit at 1.12 fF
     - at tt band 3 ran slower than band 4: at the window bottom the first cell's output
       peaked at 0.51 V and the second's fell only to 0.17 V
     - bands out of order
   * - lvt main and clamp at 84 nm, 30 kohm
     - K 3.5 to 3.9 per volt; the ring at ss, -40 C and 0.665 V below the bench's reach
     - gain too high
   * - lvt at 42 nm, 15 kohm in the main branch (the fix but for this resistor)
     - crossings met (frequency overlap 7.6 %); bandwidth 5.79, 10.78 and 3.52 MHz
     - at ss band 0 spanned 29.5 counts, range 2

A change of the pump range table by a shape factor met the bandwidth with the 7.5 kohm
variant (6.00, 7.19 and 6.99 MHz), but the logic bench, whose loop model reads the typed tt
ring, then missed drift_in_retry (trim_failed before runaway in the retry), so the logic was
left as it was.

On the fixed circuits (20debfd) the loop bench at tt, ss and ff held every row it held
before: lock wander 0.126 and 0.245 ps at tt and ss, dj 0.968, 1.526 and 2.211 ps, spur -50.0,
-46.3 and -74.0 dBc, power 0.249 mW at tt and model agreement 3.89 and 19.24 % at tt and ss.
At ff the lock window still cycles at fref / 2 (-1.55 and +0.55 ps in turn, wander 2.16 ps
against 2.22 before) and the model agreement moved from 24.87 to 35.16 %, with deck L's roots
after the step at 0.165 and -0.817 against the model's 0.207 and -0.620. The model bench gave
bandwidths of 6.84, 7.93 and 7.83 MHz, lock in 4.41 us at N = 20 and within 5.01 us at
every N.

``make crossings`` on the same circuits ran the model bench at the twelve crossings. Ten ran
through. At -40 C and 0.665 V, N = 12 and 14 did not lock at tt, nor N = 12 and 16 at ff, and
at ss and -40 C the sampler bench inside the model bench found no flip at either supply. Both
are mended below, and on the mended tree (d134e60, with the sampler bench of fdb8433 at -40 C
at tt and ss) every crossing ran and every N from 12 to 20 locks within 5.01 us.

The bandwidth still exceeds 10 MHz at ff, 125 C with 0.665 and 0.735 V (16.50 and 12.37 MHz),
ff, -40 C, 0.665 V (14.77), tt, 125 C, 0.665 V (12.93) and tt, -40 C, 0.665 V (11.13), where
the pump range table, which takes a band whose gain is even across the window, meets a band
1.24 to 1.34 times steeper at mid-window (ring bench at tt, ss and ff), and the pump's current
rises with temperature against the nominal range currents and Cf = 1 pF that the table takes.
The shape-factor change above was not run at the crossings. At the other seven crossings it
reads 5.48 to 8.81 MHz. The model's alternating root after the step passes -0.5 at ff at three
crossings (-0.64 at -40 C and 0.735 V, -0.52 at 125 C and 0.665 V, -0.75 at 125 C and 0.735 V,
where the transfer peaks by 10.3 dB), as it does at ff itself (-0.62).

Pull-in at twice the target
   At tt, -40 C and 0.665 V every trial of the search counts slow at N = 12 (band 1 reads
   2.953 GHz at mid-window for 3.0 GHz), so band 0 was taken. It confirmed (count 160 at the
   window top, 2.41 GHz at the bottom), but the pull-in from its window top, 7.52 GHz, settled
   at vctrl 0.422 V with the ring at 6.06 GHz, ring_div counting two a reference cycle and
   the detector's error converging to -112 ps (the model's trace, make crossings on 20debfd).
   The count check then started the same search again, every 455 cycles, until the run
   stopped. N = 14 at tt and N = 12 and 16 at ff there failed the same way, from band tops
   over twice the target.

Fix
   The confirmation at the window top now also requires a count of at most 120, under twice
   the target, and a band over it gives way to the next slower band, up to band 7
   (rtl/mdll_sequencer.sv). The case band_top_harmonic of the logic bench types that
   crossing's ring table at N = 12. On the logic of 20debfd it never locks, and on d134e60
   bands 0 and 1 (counts 160 and 122) are passed over and band 2 locks. At tt, ss and ff the
   search picks the same band at every N as before, and the logic bench's other cases and the
   flow's rows read as before (the flow's slacks 0.1183, 0.0577, 0.4601 and 0.0164 ns with
   2687 cells, signoff sim signoff/mdll.toml flow on d134e60).

Counter bench near lock
   The counter bench's N = 14 case placed its two near-lock cycles after the slow one, whose
   early injected edge shortens the next cycle. On the circuits of 1da8b41 at ff the own edges
   read 6.41, -5.23 and 1.48 ps against 8, 3 and 1 ps aimed at, so only the last landed
   within 3 ps; on the first fixes they read 6.5, -3.6 and 6.2 ps and the bench failed. The
   near cycles now run first. On 1da8b41 they then read 1.10 and -1.18 ps at tt, 1.83 and
   -0.62 ps at ss and 1.41 and -1.86 ps at ff, and the qualifier skew moved by under 0.01 ps.

Sampler bench lock point
   The sampler bench drives its fb path at the N = 20 lock point at tt. At the old point
   (band 1, 0.318 V) on the new ring, the fb path's delay at the tested cycle of a 1.7 ns run
   differed by 2 ps from that of the 2.9 ns aligning run, and the search found no flip. It
   now runs at the new lock point (band 0, 0.334 V).

Sampler bench at ss and -40 C
   The sampler bench found no flip at ss and -40 C at either supply. Run alone there with
   the crossing's header, its fb path took 133.4 ps from fb_in to fb in the search runs but
   126.7 ps in the aligning run at 0.665 V (115.9 and 112.4 ps at 0.735 V). In the aligning
   run the ref edge reaches the sampler 77 ps after fb_in falls, while fb's first cell is
   still rising (83.5 ps), and its kick through the mux load's delay cell dips the shared vb
   from 0.279 to about 0.26 V, which speeds the rest of the fb edge. The search runs launch
   fb about 50 ps sooner, clear of that kick, so every tested cycle landed 6.7 ps late (3.6 ps
   at 0.735 V), outside the 2 ps window. A probe deck that gave the mux load a ring_bias of
   its own held the fb delay at 133.7 to 133.9 ps in every run, and one alignment then landed
   within 0.05 ps. At tt the ref edge arrives after fb's first cell has passed its middle, so
   both runs see the same delay. The bench now repeats the first halving's run at a moved
   center, at most three times, until its skew is within the search's 0.125 ps resolution.
   At tt, ss and ff no repeat is made and every printed figure is unchanged; at ss and -40 C
   one repeat lands within 0.03 ps, and the offset reads 0.305 and 0.308 ps at 0.665 and
   0.735 V (the bench alone, by hand).

Ring bench time step
   The slow points cost most of the ring bench, so a step of a hundredth of the period, up to
   10 ps, was tried. At 5 ps ngspice stopped with "Timestep too small" at node ref in three of
   five runs. Node ref, held by a 1 kohm source onto about 1 fF of gate (1 ps), changed sign
   from step to step in a 5 ps run that went through, as the trapezoidal rule does on a time
   constant far below the step; the bench stays at 2 ps.

Tuning-loop bandwidth at the crossings
--------------------------------------

The row bandwidth_crossings (signoff/extra_rows/crossings.toml, which ``make crossings``
includes) holds the model bench's bandwidth to 2 to 10 MHz at each crossing of 0.665 and
0.735 V with -40 and 125 C at tt, ss and ff, and band_search_every_n_crossings holds every N
to lock there. On the circuits of 1f5ae6f it missed at five crossings (``make crossings``,
build/model/crossings/main): 16.50 MHz at ff, 125 C, 0.665 V; 14.77 at ff, -40 C, 0.665 V;
12.93 at tt, 125 C, 0.665 V; 12.37 at ff, 125 C, 0.735 V (peaking 10.3 dB, alternating root
-0.75); 11.13 at tt, -40 C, 0.665 V. The other seven read 5.48 to 8.81 MHz, and every N
locked within 5.00 us.

Cause
   g = K Icp / (Cf fref). The pump range table chose icp_range from the band's spread
   between the window's ends, taking a gain even across the window, the nominal range
   currents and Cf = 1 pF. From each crossing run's fitted parameters, read by hand:

   * K at the lock point was 0.89 to 1.85 times the band's mean K over the window, since the
     repaired bias leaves each band flat near the window bottom and steep around mid-window.
   * Icp over its nominal value, over Cf in pF, ran from 0.51 at ss, -40 C to 2.19 at ff,
     125 C. The delta-vgs reference gave a current proportional to absolute temperature over
     its resistor, and a corner moves the resistors and capacitors of the kit together, so
     Icp / Cf tracked neither the capacitor nor the temperature.
   * The cold crossings at 0.665 V took range 0, the smallest, and still fitted g of 0.28 to
     0.41, so no table of the four ranges could hold them under 10 MHz.

Fix
   * spice/pump_bias.sp, a switched-capacitor reference clocked by ref_clk: Csc (172 fF) is
     shared with node x while ref_clk is low and emptied while it is high, and a PFET pair
     holds the mean of x at vdd / 4, so the reference current is Csc vdd fref / 4, 7.24, 8.13
     and 6.12 uA at tt, ss and ff (``make bias``). The pump's mirrors and the trim DAC's unit
     take it through pb. Icp then scales with the filter's own capacitor kind and with vdd,
     and not with the resistors or with temperature.
   * Cf went from 1 to 2 pF, so the four ranges (about 19, 27, 38 and 52 uA at tt) give g
     near 0.14 at the bands' gains.
   * The sequencer aims the table at g = 0.14 in place of 0.165 (rtl/mdll_sequencer.sv), so
     that a lock point up to 1.9 times steeper than its band's mean stays under 10 MHz.
   * Deck L aims its start 30 ps fast in place of 26 (benches/loop.py): with the 2 pF filter
     the first comparison falls 1 to 7.5 ps short of the aim, and 26 ps left 18.6 ps at ff.

Attempts, each run with the model command on copies of the tree, or with the model alone
(``python3 -m benches.model`` steps after the fit) on the model.params that the crossing runs
had fitted:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Result
     - Why not kept
   * - the pump range table alone, its thresholds moved and the aim lowered, on the pump
       and filter of 1f5ae6f
     - no table held ff, 125 C under 10 MHz while keeping g at least 0.13 at tt, ss and ff;
       tables aimed low enough for ff, 125 C stopped the model bench ("locked start has not
       settled")
     - Icp / Cf spread by 4.3 times over the crossings, which a table read from K alone
       cannot follow
   * - Icp halved with Cf kept at 1 pF
     - trim steps over 0.27 to 0.56 ps (pump bench), and the logic bench still missed
       drift_in_retry
     - trim step beyond the plan's 0.26 to 0.35 ps
   * - switched-capacitor bias, Cf 2 pF, aimed at g = 0.14 (kept)
     - the figures below
     -

Sampler stall at ff with the 2 pF filter
   The free-running deck at ff stopped with "Timestep too small" at vctrl 0.4762 V, 5.059 ns,
   while refi rose: the sampler's tail floated for a gate delay, since its clear device took
   clkb, which falls before clk rises, and xfb coupled above vdd. With the sampler replaced by
   its input load the same deck ran through, as it did on the circuits of 1f5ae6f and with Cf
   at 1 pF. The clear device now takes nclk, clk's own inverse, so it holds the tail until clk
   is up, and the deck runs. The sampler bench's offset moved from 0.30, 0.43 and 0.31 ps to
   0.42, 0.56 and 0.31 ps at tt, ss and ff, and its early delay moved by -1.5 to -1.9 ps.

The bias's slow nodes in the decks
   pump_bias's servo integrates over about a microsecond, longer than any deck. Every deck that
   holds it starts ctl and x from the corner's settled values (analysis/bias.py: an operating
   point with Csc as the resistance 1 / (Csc fref), then 75 cycles at fref, the last 5
   averaged). In deck L the uic start still moves the reference current by about +4 % for
   10 cycles and -0.5 % at cycles 20 to 30, settled by cycle 45 (read by hand in deck L's
   bias current).

With the fix, ``make crossings`` on the circuits of b0d588b (its command run in three
parts, since the first whole run, beside three loop benches, ran past the model command's
30 minutes at six crossings) meets both rows at every crossing. Figures of the model, fitted at each crossing
to the schematic's block benches:

.. list-table:: Model bench at the crossings after the fix
   :header-rows: 1

   * - Corner, temperature, supply
     - Bandwidth (MHz)
     - g, g_fitted
     - Band, range
     - Roots after the step
     - Before (MHz)
   * - tt, -40 C, 0.665 V
     - 9.15
     - 0.198, 0.235
     - 0, 1
     - 0.802, -0.210
     - 11.13
   * - tt, -40 C, 0.735 V
     - 5.39
     - 0.122, 0.162
     - 0, 1
     - 0.884, -0.379
     -
   * - tt, 125 C, 0.665 V
     - 8.25
     - 0.179, 0.219
     - 1, 3
     - 0.822, -0.241
     - 12.93
   * - tt, 125 C, 0.735 V
     - 4.04
     - 0.089, 0.125
     - 1, 3
     - 0.912, -0.395
     -
   * - ss, -40 C, 0.665 V
     - 6.98
     - 0.161, 0.170
     - 0, 1
     - 0.841, -0.080
     -
   * - ss, -40 C, 0.735 V
     - 7.29
     - 0.162, 0.198
     - 0, 1
     - 0.840, -0.256
     -
   * - ss, 125 C, 0.665 V (the ss corner)
     - 7.34
     - 0.166, 0.184
     - 0, 3
     - 0.835, -0.129
     -
   * - ss, 125 C, 0.735 V
     - 6.15
     - 0.139, 0.166
     - 1, 3
     - 0.862, -0.213
     -
   * - ff, -40 C, 0.665 V
     - 5.24
     - 0.127, 0.158
     - 0, 0
     - 0.886, -0.379
     - 14.77
   * - ff, -40 C, 0.735 V (the ff corner)
     - 4.67
     - 0.092, 0.159
     - 1, 1
     - 0.910, -0.567
     -
   * - ff, 125 C, 0.665 V
     - 6.86
     - 0.144, 0.205
     - 2, 3
     - 0.857, -0.409
     - 16.50
   * - ff, 125 C, 0.735 V
     - 4.56
     - 0.071, 0.160
     - 3, 3
     - 0.917, -0.618
     - 12.37

Every N from 12 to 20 locks within 5.002 us at every crossing. At tt the model bench reads
6.61 MHz (g 0.145, band 0, range 2, trim 29; ``signoff sim signoff/mdll.toml model --corner
tt``). The pump_diode_halved fault, run the same way on a patched copy, reads 14.05 MHz at
tt. The alternating root still passes -0.5 at ff, -40 C, 0.735 V (-0.567, -0.64 before) and
ff, 125 C, 0.735 V (-0.618, -0.75 before), where the ring's memory lowers g to 0.092 and
0.071 against fitted 0.159 and 0.160 (loop_gain, listed).

The loop bench at tt, ss and ff on the circuits of b0d588b (``signoff sim signoff/mdll.toml
loop`` at each corner) reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Before (20debfd)
   * - lock wander (ps)
     - 0.211
     - 0.280
     - 2.209
     - 0.126, 0.245, 2.162
   * - first detector error (ps)
     - 25.64
     - 29.43
     - 22.90
     - 24.47, 27.54, 23.74
   * - deterministic jitter (ps)
     - 1.258
     - 1.856
     - 2.257
     - 0.968, 1.526, 2.211
   * - spur (dBc)
     - -47.9
     - -44.7
     - -73.1
     - -50.0, -46.3, -74.0
   * - power (mW)
     - 0.307
     - 0.337
     - 0.294
     - 0.249 at tt
   * - model agreement on the step (%)
     - 8.35
     - 21.84
     - 65.10
     - 3.89, 19.24, 35.16
   * - roots after the step, deck L
     - 0.891, -0.201
     - 0.913, -0.131
     - -0.132, -1.015
     - 0.93, -0.19; 0.90, -0.13; 0.165, -0.817
   * - roots after the step, model
     - 0.949, -0.180
     - 0.877, -0.059
     - 0.177, -0.480
     - 0.95, -0.18; 0.87, -0.06; 0.207, -0.620
   * - first vctrl step over Icp e / Cf (%)
     - 12.0
     - 10.9
     - 17.1
     - 0.4, 4.9, -4.1

Every deck L row of the project's own is met at all three corners. The model's agreement at
ss is now over its 20 %: after the step the transistors' first error, less the settled
offset, is 5.34 ps against the model's 4.18 ps, and the second 1.74 against
2.31 ps (make step_replay); its parts are read in the next section. At ff deck L still sits in the period-two cycle in its lock window
(-1.63 to -1.48 ps and +0.43 to +0.58 ps in turn, alternating root -0.999). From its start
the transistor loop at ff lets its error fall from 22.90 to 3.53 ps in 9 cycles by 0.70 for
the first and 0.78 to 0.89 a cycle after, where it fell by 0.70 to 0.75 a cycle from 80 ps
on 1f5ae6f, so the transistor loop at ff is slower than before, as the model's g (0.092
against 0.134) is. The first vctrl step after launch exceeds Icp e / Cf by 11 to 17 %: in
deck L comparisons 2 to 20 move vctrl 1.08 to 1.11 times what the pump bench's Icp and
Cf give, and the bias's uic start adds about 4 % in the first 10 cycles; the rest is not
isolated.

Logic bench on the new figures
   The logic bench reads tests/cases/blocks_tt.toml, whose pump and sampler figures now come
   from the loop bench's calibration at tt on the fixed circuits, with the logic's Cf of 2 pF
   and aim of 0.14. Three cases that passed now miss (``signoff sim signoff/mdll.toml
   logic``, 9 failed checks with ring_div_off's four). In step_in_lock the step's comparison
   reads -18.80 ps against the phase check's early trip of 19.03 ps, since the model settles
   1.07 to 1.17 ps late, so phase_err never rises; with the former sampler offset (0.1925 ps
   in place of 0.5068 ps) the case passed. In g_005 the trim code spans 30 to 32 in lock at
   the forced g of 0.05 against one step either way; it misses with the 2 pF filter and with
   the new trim steps each alone. In drift_in_retry the retry's trim search in band 7 ends at
   code 0 (trim_failed) with vctrl at 0.21 V, inside the window, so runaway never comes; in
   model runs by hand the case needed g of about 0.19 in band 7 of the typed ring, which no
   aim up to 0.25 gave with the 2 pF filter. The cases stay as they are, listed.

Review of the reference and its benches
   Three claims in spice/pump_bias.sp were read against runs and did not hold. The share
   switch does not settle Csc within a tenth of a phase at ss and 125 C: the deck of the bias
   bench at ss, with y and x written out and read by hand, leaves 49.6 % of the share step a
   tenth of the way in, 1.1 % at the end of the phase, and 0.03 % at the end of the empty
   phase. The current at the PFD's edge sits 0.10, 0.05 and 0.28 % above its mean at tt, ss
   and ff, not under 0.1 % everywhere. The diode copy reads 3.7, 5.3 and 3.2 % under
   Csc vdd fref / 4. The comments now give these figures. The bias bench loaded pb with one
   16-fin copy, where the pump and the trim DAC hang 127 fins of copies on it; it now repeats
   every one at its size, which left the current and ctl within 0.001 % and moved the ripple
   from 0.29, 0.14 and 0.81 % to 0.26, 0.10 and 0.74 % and the settling at ss from 504 to
   508 ns (make bias, before and after). analysis/bias.settle took its last five cycles as
   settled without a check; it now fails when they differ from the five before by over
   0.5 %, which every start of the runs above meets within 0.04 %.

The model's agreement at ss on the switched-capacitor reference
---------------------------------------------------------------

With the fix above the row model_agreement at ss reads 21.84 % against at most 20 %, where
it read 19.24 % on 20debfd. The sign-off's loop bench at ss was run again on the circuits of
b0d588b (``signoff sim signoff/mdll.toml loop --corner ss``, build/signoff/base_ss, 77
CPU-minutes) and gave the same figures to the printed digit (band 0, range 3, trim 28,
step_error_pct 21.843 %). Its deck L was read cycle by cycle against the model fitted in the
same run (``make step_replay``).

The first comparison after the step sets the figure: 5.34 ps on transistors against 4.18 ps
in the model, each less its settled offset; the second reads 1.74 against 2.31 ps. The first
response is the sum of the ring's periods from the injected edge to fb against the reference
period, and each part was read from deck L's edges:

.. list-table:: First comparison after the step at ss, change from the lock window (ps)
   :header-rows: 1

   * - Part
     - Transistors
     - Model
   * - ring's periods 2 to 19 of the count, from the vctrl step
     - 3.69 (0.205 a period)
     - 3.28 (0.182 a period)
   * - the injected edge and the period after it, beyond the vctrl step (the ring's memory)
     - 0.82 (injected edge 0.37 later, next period 0.45 longer)
     - 0.57 (on the injected edge)
   * - the reference edge at the core's ref node
     - 0.47 (0.21 late in the step's cycle, 0.26 early in the next)
     - 0
   * - the rest (the first period's share of the vctrl step, the last period, fb and ref_q)
     - 0.36
     - 0.34

The periods' excess has two parts. The vctrl step was 0.513 mV against 0.484 mV: the PFD's net
width moved 20.7 ps for 20.2 ps of error (1.026 times) and the charge per picosecond of net
width, read as the vctrl step times the pump bench's Cf, was 1.025 times the pump bench's Icp
at range 3 (a ratio of the two benches' figures, not a separate run). And the ring's K at vctrl
0.336 V was 2.00 per volt in deck L's own periods (0.205 ps a period for the 0.513 mV step),
and 2.01 per volt in a ring bench run by hand at 21 control steps (build/ring/ss/fine21),
against 1.88 per volt from the model's table at the model's lock point, 0.329 V: the
ring bench reads each band at five control steps 91 mV apart, and between them the model's
monotone cubic cannot follow a band that bends from flat at the window's bottom to steep in
its middle. Over 0.2 to 0.47 V, against the 21-step run, the K of the five-step table (the
run's own points, 91 mV apart) runs 21 % low to 5 % high in the bands at ss, that of a ring
bench run by hand at nine steps (build/ring/ss/steps9) 4.3 % low to 4.0 % high, and that of
the 21-step run's every other point 2 % either way.

The reference edge at the core's ref node moves with fb: ref_clk less ref read 12.01 ps with
fb 29 ps early, 12.19 ps with fb on time, 12.23 ps at 1.5 ps late and 12.49 ps at 6.8 ps
late, one curve through the pull-in, the lock window and the step, while ref_clk's own
periods stayed within 0.01 ps of 4 ns apart from the step itself. The model's reference has one fixed delay. The detector
bench at ss with the signoff schedule (``MDLL_CORNER=ss MDLL_WORKER=refiso python3 -m
benches.detector_bench --schedule signoff``, build/detector/ss/refiso)
gives the same curve with fb's ramps from a source (11.99 ps at -19.4 ps, 12.11 at 0.8 ps,
12.52 at 11.1 ps and 13.09 at 21.8 ps), and so do its variants with the sampler replaced by
its input load (``--without sampler``), and, by hand, with the edge mux's or the select
counter's fb input on a separate source held at zero lead (build/detector/ss/iso-mux and
iso-count; in the second the PFD, fed by the counter, also sees zero lead). So the cause is none of these three loads of fb alone. In that bench the ring's
other nodes (mux_out and c1, and sel from them) also move with the lead; which of them moves
ref was not isolated.

Attempt 1, not kept: the ring bench at nine control steps a band (benches/ring.py, STEPS),
run by hand on a copy of the tree with the loop bench at tt, ss and ff (build/signoff/mend_tt,
mend_ss and mend_ff) and ``make crossings`` (build/model/crossings/main):

* ss: step_error_pct 18.45 % (met), deck L unchanged to the printed digit, since the
  calibration chose the same band, range and trim.
* ff: step_error_pct 72.10 % against 65.10 %, 10.8 % worse, with deck L unchanged (band 1,
  range 1, trim 31; wander 2.210 ps).
* tt: the calibration chose range 1 and trim 30 in place of range 2 and trim 29, and deck L
  then read lock wander 0.821 ps (0.211 before), an alternating root of -0.863 in the lock
  window, step_error_pct 18.22 % (8.35 before), dj 1.122 ps and spur -50.5 dBc.
* crossings: bandwidth 3.96 to 8.64 MHz at all twelve (4.04 to 9.15 before), every N locked
  within 5.002 us, alternating roots -0.570 and -0.620 at ff, 0.735 V, -40 and 125 C.
* cost: the ring bench took 340, 296 and 238 CPU-seconds at ss, tt and ff against 183 at ss
  with five steps, an estimated 20 CPU-minutes more in the clean-clone CI (not run).

It met the agreement at ss but took the listed miss at ff over a tenth worse and moved the tt
loop to a lock window with an alternating root beyond 0.5, so it is left out, and the ring
bench keeps five steps. No other attempt was run in this round. The row model_agreement at ss
stays in signoff/pending as missed at 21.84 % (the attempt's 18.45 % is not a figure of the
kept circuits); the charge, K and reference-edge parts above are what a mend has to carry
into the model, together.

Logic and loop model
--------------------

Slow start in the model
   The model's PFD clears UP and DN pfd_clear_ps after each fall of ref_clk, and its
   qualifiers gate levels and stay open for qualifier_window_frac of the last ring period
   after the injected edge. Without either figure the model is the detector from before the
   change. tests/test_slow_start.py fits the typed block figures at tt and starts the model
   50 ps slow from band 2, range 1, trim 30. Without the two figures the model slips as the
   transistors did: the first comparison pairs nothing, the next ones read 3717, 3187, 2841
   and 2595 ps, and from the fifth every comparison reads 2531 ps with vctrl at the 0.7 V
   rail. With pfd_clear_ps = 69.33 and qualifier_window_frac = 0.724 it reads 66.5, 39.4,
   31.4, 25.0 and 20.0 ps and settles at 1.1 ps by the thirtieth comparison. The model
   passes the ring's own edge inside the window, where the transistor decks started 50 and
   150 ps slow lost it and took one saturated UP (Slow starts, below), so the model's
   recovery is faster than the circuit's.

Options on the vlnggen line
   ngspice reads every option on the ``vlnggen`` line as its own, so ``--top-module`` and
   ``-G`` were refused. Verilator now finds the wrapper's top by itself, and the settling
   count of the d_cosim wrapper goes in through ``+define+COSIM_SETTLE``, which ngspice
   passes on.

Shared library named ``.so``
   With only ``.sv`` sources vlnggen named its library after the first ``.v`` file and wrote
   ``.so``. The run folder links ``cosim_lock.v`` to the wrapper, which gives
   ``cosim_lock.so``.

Array parameters in Icarus
   Icarus 13 refuses packed and unpacked array parameters. The trim integrator's settling
   table is one localparam a move, looked up through a case function.

Lint of the generated package
   Verilator's -Wall flagged every constant of the generated register package as unused.
   The generator wraps the package in a lint_off and lint_on pair.

Ring mistimed under Verilator
   Verilator evaluates the right-hand side of an intra-assignment delay on a nonblocking
   assignment when the delay ends, not when it starts, so the model's ring ran at the wrong
   rate. Every delayed stage of the model now goes through one transport module that queues
   the level and its due time.

Rounding noise in the model
   Each stage delay was rounded to 1 fs, and about 160 roundings a cycle shifted as vctrl
   moved, which gave 0.1 to 0.15 ps of error noise a cycle. The transport carries each
   remainder into the stage's next edge, and the error settles within 1 fs.

Glitch at hold release in the model
   sel, the OR of hold and the counter's armed state, dropped for one delta before armed was
   set and launched the ring on a zero-width pulse. armed now follows inj_en while the ring
   is held, and edges that fall due together leave only the last level.

Idle leakage with the wrong sign
   The model charged vctrl with the pump bench's idle leakage, whose sign the bench dropped. At
   tt the idle vctrl node drifts at -4,250 V/s before the zero event of each range (pump bench
   of the model bench at tt), a discharge of 4.3 nA, and deck U with the trim held at 32
   settled at -1.89 ps against the -2.10 ps that the pump's 2.10 ps offset at range 1 sets. The
   model settled 0.64 ps the other way, so its calibration preset trim 20 where the transistors
   needed about 26: deck L at tt settled at +1.65 ps with every decision of its window late.
   The bench now prints the leakage signed, positive where it charges vctrl, and the model
   leaks that way. With the drain-steered DAC the drift before the events of the pump bench's
   middle window, other than code 63, is -3,590 to -6,540 V/s at tt and -5,020 to -7,940 V/s at
   ff; before code 63 it is +1,218 to -3,372 V/s at tt and -160 to -4,812 V/s at ff
   (build/pump/CORNER/code32). The sign holds near code 32, where the loop locks, but the 0.26
   ns line fit before the zero event gives the size only to about 30 %.

Qualifier skew read far from lock
   The counter bench took the skew of the ref and fb qualifiers from one injected cycle whose
   own edge came 8 ps after ref, and at ss that read 4.95 ps, which set the preset trim at ss
   to 48. Injected cycles at ss with the own edge 8.1, -1.2, 0.2, -2.1, -3.7 and -8.4 ps from
   ref read 4.95, -0.96, -0.49, -1.17, -1.38 and -1.57 ps, while at tt they read -0.56 to
   -0.60 ps and at ff -0.39 to -0.40 ps for any spacing (build/counter/CORNER/skew). The
   bench adds two injected cycles aimed near lock, and the model takes the mean skew of the
   cycles within 3 ps of ref; the worst is printed apart as qualifier_skew_worst_ps. With both
   changes the calibration at ss ends on trim 31. With them, the pump's complement loads and
   the drain-steered DAC, the clean-clone CI of a347c81 calibrated to trim 30, 27 and 30 at tt,
   ss and ff, and deck L ended its lock window at +0.43, -0.01 and +0.20 ps with 0, 50 and
   12.5 % of its decisions early, dj 0.657, 0.692 and 0.806 ps and spur -64.0, -57.5 and
   -54.0 dBc.

Pump gain left at zero in the model
   The model set the pump's gain only on a change of band, N or range, so a run that kept its
   reset values had none. It is now also set at start.

Window width in the range choice
   The logic took the preset window as 0.467 V when it turned the spread of the confirmation
   counts into K, while the window is 0.40 V at tt. The spread of 33 counts for band 1 at tt
   then chose range 2 and a loop gain of about 0.25 (11.5 MHz) in the model with the nominal
   range currents (a development run of the model bench at tt on the first-cut block
   figures). With 0.40 V the same spread chooses range 1.

Trim fault with the trim frozen
   The lock detector raised a fault whenever the trim code sat at a rail, also with trim off
   or in manual mode, where the code is frozen on purpose. A frozen code at 0 or 63 then
   restarted the search every 265 cycles. The rail now counts only while trim is live.

Slowest band at ff after the counter lost its clock load
   The rebuilt select counter puts one small gate on mux_out where the old counter put
   about 95 % of that node's load, so the ring runs about 7 % faster at a given band and
   control voltage. The ring bench, now loaded as the core loads the ring, read the slowest
   band at the window bottom at 2.205 GHz at tt and 2.989 GHz at ff, 0.4 % inside the
   3.0 GHz limit (ring bench by hand, build/ring/CORNER/ringbench). The bank's capacitors
   grew by 12 %, and the same bench read 2.789 GHz at ff.

Select counter
--------------

Release too late at ss
   At a 6 GHz ring sel fell only 7.1 ps before fb at ss, because c1 drove a two-high lvt
   stack into a 4+4-fin driver. A slvt 3-fin release stack and a slvt 4-fin driver NFET with a
   2-fin PFET give 18.8 ps (select counter bench at ss).

ring_div a count late for N = 14 at ss
   The feedback node rose through a three-high 1-fin PFET stack. A 2-fin lvt pull-up fixed it.

Short free-running runs in slow bands
   The bench picks band and vctrl from short free-running runs, and 1 ns runs gave too few fb
   edges in band 3 at ss. The runs are now 1.2 ns with one settling period, and a band with
   too few edges counts as slow.

Reference edges of the slow cases
   Slow cases landed 12 ps fast at ss and 18 ps slow at ff, because the reference edges came
   from settled periods or from runs on another time step (2 ps moves the period by up to
   0.4 ps at ff). They now come from the mean of the first N periods after launch, on the
   run's own step.

Kit flip-flops in every counter run
   A run with the PFD's kit flip-flops on ref_q and fb_q cost 162 s against 54 s with copies of
   their clock-input inverter, so only the qualifier-skew run carries them.

Qualifier window for a slow ring
   A ring slow by more than sel's release delay reaches fb after sel has closed the fb
   qualifier, so the PFD got ref_q alone and from then on paired ref_q of one cycle with fb_q
   of the next (Design review, Review of the logic, the model and the three-corner loop,
   finding Q13). Both qualifiers now stay open until c1 rises again after sel's release: a
   2-fin PFET on selq1 opens their enable with sel and a two-high slvt stack on selq1 and c1
   closes it. The four inverters that closed the qualifiers after sel are gone, so the counter
   holds 141 devices against 144. With an rvt stack the window closed at 0.854 of the period
   with only 8.1 ps before fb could rise again; slvt closes it earlier on c1's slow rise.
   The counter bench, ``python3 -m benches.select_counter_bench``, read at tt, the first
   column on the tree before the change:

   .. list-table::
      :header-rows: 1

      * - Figure
        - before (144 devices)
        - after (141 devices)
      * - sel_margin_own_edge_ps (of the period)
        - 25.62 (0.1321)
        - 25.41 (0.1316)
      * - sel_margin_fb_fall_ps (of the period)
        - 27.45 (0.1645)
        - 26.65 (0.1606)
      * - qualifier_skew_ps
        - -0.591
        - -0.601
      * - period_pattern_ps
        - 0.195
        - 0.178
      * - qualifier_window_ps (of the period)
        - 
        - 122.4 (0.724)
      * - qualifier_window_margin_ps
        - 
        - 29.5

   At ss and ff the window closes at 0.712 and 0.730 of the period with 26.5 and 29.5 ps to
   spare. Both sel margins are 0.2 and 0.8 ps smaller at tt than before; no run has yet
   separated the new gate's load on c1 from the bench's pick of a slightly faster ring
   (6.03 GHz against 6.00 GHz), and the loss is not won back.
   A first cut closed only the fb qualifier late and kept the ref qualifier on the inverter
   chain. In a ten-cycle core deck at tt (deck L's netlist, trim 30, band 2, range 1, vctrl
   0.396 V, build/loop/tt/diag47) the ring was slow enough that sel rose 9 ps after ref, the
   injected edge left the mux 34 ps late and sel fell 44 ps after it rose. ref_q was then a
   40 ps pulse, too short to clock the PFD's flip-flop, and fb_q did not rise, so the PFD
   set neither UP nor DN in the first two comparisons. With the ref qualifier on the same
   window and the stack's selq1 device at 2 fins (build/loop/tt/diag47b) ref_q rose as the
   window opened, UP was held for 1.95 ns until the clear, and the ring came in from 251 ps
   fast.

Charge pump, trim DAC and filter
--------------------------------

Kit cells stall ngspice on long steps
   A step over about 2 ps across a kit-cell edge ends in a time step too small. The pump bench
   places a breakpoint every 2 ps from -30 to +300 ps around each driver and control edge,
   with a 20 ps maximum step elsewhere. This is most of the bench's cost.

Trim codes without effect
   The NFET bit-select pass gates could not pass the unit bias, about 0.5 V, above
   vdd - vth. They are PFET pass gates driven from the inverted bits.

Fixed charge from the pump's switch pairs
   At code 32 the pump bench read 3.89, 2.10, 0.73 and -0.19 ps on ranges 0 to 3 at tt (5.69
   to 0.78 ps at ff), which fits a fixed 123 aC a cycle over Icp plus -2.5 ps. The PFD's upb
   and dnb cross 1 to 3 ps ahead of up and dn, more at the end of the reset pulse than at its
   start, so each switch pair handed over differently at the two ends and the output switch's
   channel charge did not all return to vctrl. In short decks at tt with the charge of each
   switch read, halving the four steering switches and their dummies halved the fixed charge
   (67 aC), drive from ideal ramps that cross together left 13 aC, and the PFD's measured
   skews alone brought back 65 aC; the dump follower stayed within 0.4 mV of vctrl. Local gate
   drivers with unequal pull-up and pull-down reversed the charge (-41 to -148 aC) but left the
   DN pair uneven in every sizing. A 2.5 fF load on each complement line now brings the
   offsets to -0.12 to 1.16 ps over the ranges and corners (pump bench, build/pump/CORNER/fix
   in the pump's work tree, with the earlier DAC and code 32 read from the first event).
   The same loads move the range-3 offset at the window top from -2.96 to -4.00 ps at tt, where
   the pump bench reads its first step after release, which rose from 13.9 to 16.8 % at tt and
   from 8.3 to 14.5 % at ff. A load on dnb alone kept the top at -1.65 ps but left about 2 ps on
   range 0 at ss.

Trim step short at the mid-code carry
   The pump bench read 0.361 ps from code 31 to 32 and 0.064 ps from 32 to 33 at tt. Each code
   change connected a parked source's gate from vdd to pu, and its gate charge lifted pu by 11
   to 16 mV, which recovered over about 0.5 ns, so 1.5 ns after a change the selected sources
   were still up to 1.7 % short. A 6 ns settle alone gave 0.284 and 0.267 ps, and feeding the
   gate switches from a stiff pu gave 0.318 and 0.161 ps (short decks at tt,
   build/trim_scratch). The settled DAC also carried 0.3 % less a fin in its 32-fin source.
   Every source now stays on at pu and its bit steers the drain to sup or to vss, with the
   same device count. The DAC's own charge across the carry then steps by 11.81 and 11.87 aC
   at tt. In the pump bench the steps beside code 32 still read 0.399 and 0.170 ps at tt and
   0.193 and 0.271 ps at ff (0.327 and 0.288 ps at ss), because the bench took code 32 from its
   first event after pfd_reset's release.

Code 32 read from the pump bench's first event
   With the code held at 32, the DAC delivered 24.8 to 25.3 aC on every event of the bench's
   sequence, while the pump delivered 5.15 aC on the first event after pfd_reset's release
   against 1.1 to 2.5 aC later at tt, and 48.5 against 57.0 to 57.2 aC at ff. The bench now
   reads code 32 again after a code change, like every other code, for the trim steps and the
   pump's offset. At ff single events also scatter by about 3 aC (0.08 ps) at a reltol of
   1e-4 and agree within 0.05 aC at 1e-5, so a one-code interval is resolved to about 0.08 ps.

Trim overlap pair stuck at mid-rail
   Its 1-fin drivers fought a 1-fin cross-coupled pair. The drivers are 3 fins.

Offset across the window
   Every pulse charges sup and sdn (about 19 fF) by the dump's offset from vctrl. At 0.15 V
   the offset was +11 mV, which gave +205 aC at every range (10 ps at range 0). A wider
   follower cut it to +3.5, 0 and -4.4 mV at the bottom, middle and top of the window.

Charge after a range change
   The balance amplifier needs several ns to settle after the range changes, so each range
   and level of the pump bench has its own deck that starts from the operating point.

Known charge for Cf spoiled the next event
   The bench's known charge moves the dump off vctrl for a while, so the code 32 event that
   followed it read 39 aC against 22 aC interpolated. The known charge now comes last.

Per-cycle clear
   The tri-state PFD kept an unpaired edge's flip-flop set into the next cycle, which is what
   held it out of step after a slow start. A pulse from the fall of ref_clk, 2 ns after the
   comparison, now clears both flip-flops through resetn: three long-channel inverters and a
   NOR make it, a PFET at the supply end of resetn's pull-up and an NFET beside its pull-downs
   apply it. The pump bench measures it from a lone ref edge held until ref_clk falls:
   pfd_clear_ps = 69.3 ps from the fall of ref_clk at the PFD to the end of UP, a lone UP of
   1.985 ns and a 37.06 ps reset pulse on the next pair. The window decks hold ref_clk high,
   so the clear stays idle in them. The pump bench at tt, ``python3 -m benches.pump_bench``
   on the tree before the change and after it (build/pump/tt/after), read:

   .. list-table::
      :header-rows: 1

      * - Figure
        - before
        - after
      * - pfd_reset_ps
        - 37.15
        - 37.39
      * - pump_offset_ps (range 2, code 32)
        - 0.501
        - 0.493
      * - trim_step_ps
        - 0.305
        - 0.307
      * - first_step_error_pct
        - 17.24
        - 17.29
      * - long_pulse_error_pct
        - 0.725
        - 0.739

   The reset pulse is 0.24 ps longer and the offset 0.008 ps smaller. No run has yet
   separated which of the clear's devices moves the pulse.

Window comparator
-----------------

window_comparator raises vc_high while vctrl is above the window top and vc_low while it is
below the window bottom, as static levels that the logic synchronises and filters. Each half
is a five-transistor amplifier with vctrl on the diode side of its mirror, followed by a
common-source stage on a bias mirror. The high half adds an inverter, and the low half's
second stage already has the output's polarity. Thresholds come from a ladder of its own (1.16 uA
at tt) and nothing is clocked, so vctrl carries no charge from cycle to cycle. An output that
toggles moves 0.3 to 1.5 aC through vctrl once, read at every corner from the bench's vctrl
source over 3 us around the toggle, less the ramp's own current. The block has 24 transistors
and no enable, since it draws under 3 uW.

.. list-table:: Window bench at 5 mV/us, schematic, build/window/CORNER/main
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - loop filter's top tap, preset 10 (V)
     - 0.54252
     - 0.49887
     - 0.58010
   * - vc_high sets at (V)
     - 0.54257
     - 0.49965
     - 0.58060
   * - loop filter's bottom tap, preset 11 (V)
     - 0.15001
     - 0.14735
     - 0.15487
   * - vc_low sets at (V)
     - 0.14986
     - 0.14664
     - 0.15447
   * - hysteresis, high and low (mV)
     - 5.10, 5.16
     - 5.06, 4.83
     - 5.03, 5.34
   * - supply, worst hold (uW)
     - 2.15
     - 1.70
     - 2.93
   * - current from vctrl, worst hold (pA)
     - 1.87
     - 4.37
     - 0.85
   * - as static phase offset, I 4 ns / 38 uA (ps)
     - 0.0002
     - 0.0005
     - 0.0001

The bench ramps vctrl from mid-window past the top, down past the bottom and back, and
reads vctrl where each output crosses vdd/2. The taps are read from two loop_filter
instances preset top and bottom on a supply of their own. Supply and vctrl current are read
in holds at vdd/2, 0.05 V and vdd - 0.05 V, which bracket the window. At 1 mV/us at tt
(build/window/tt/rate1, on the cell before the switch gates carried their wire loads and with
the default gmin) the outputs set at 0.54229 and 0.15013 V with 4.40 and 4.51 mV of
hysteresis, so about 0.3 mV of each trip point and 0.7 mV of the hysteresis at 5 mV/us is
the comparator's response to the ramp.

Preset taps are not ratios of vdd
   The filter's own ladder carries about 460 uA at tt through sram enable devices, whose
   drop moves the taps with the corner. The top tap reads 0.775, 0.750 and 0.789 of vdd at
   tt, ss and ff, so one resistor ratio could hold it only within 13.6 mV. The comparator's
   ladder has two l=84n sram devices in series at each end, in triode as the enables are,
   with its resistors fitted to the taps read at the three corners. A ladder with two such
   devices at the top and one at the bottom fitted within 4.9 mV (ladder alone, DC).

Time step too small at a toggle
   With the hysteresis switch's gate on the comparator's output, the bench's transient stopped
   at a toggle under trap at steps of 10, 3, 2 and 1 ns, whatever the tolerances, gmin or
   shunts, and under gear at 5 ns. Each gate now follows its output through 5 Mohm and 20 fF,
   so the output has switched before its tap moves, and the bench integrates with gear at 5 ns. At
   ff that run still stopped at the release of vc_high until each first stage's output
   carried 10 fF. A run at 2 ns gave the same trip points at tt within 0.01 mV. Once the
   switch gates carried their wire loads, the operating point at ff failed every gmin and
   source stepping, with every node voltage reading nan, and it converges with gmin at 1e-13.
   Which device gives the nan has not been found, nor whether the stops at a toggle have the
   same cause.

Offset under mismatch
   Threshold offsets drawn as in the project's other seeded benches (15 mV for one fin over
   the square root of the fin count, seeds 1 to 5) put vc_high's trip -3.6 to +10.0 mV from the top
   tap and vc_low's -27.0 to +26.5 mV from the bottom tap at tt (window bench --seeds 5,
   build/window/tt/seeds). The input pairs have four fins and the mirrors two, so the offset
   is far beyond the 10 mV the window allows at 3 sigma. This is open. Wider pairs and mirrors
   cost no devices, and the gate leakage they add is small beside 0.0005 ps.

Injected cycle and edge mux
---------------------------

Injected cycle 8.9 ps short
   With the qualifier, pump and trim as they were, the core at tt read a sampler offset of
   -1.8 to -6.6 ps and an error after the sampler of -7.7 ps in every injected cycle (injected
   cycle bench, core deck, before any change). The counter dropped sel about 19 ps before fb
   fell at the mux. In the NAND-NAND mux the fb gate then opened one inverter later, while fb
   was already falling, so its internal node reached only 0.27 V and mux_out fell 7 ps early.
   The mux is now NOR-NOR: when sel falls, ref and fb are both high and no node of the mux
   moves. In the ring deck the error after the sampler is -0.48 to +0.72 ps for a release 12
   to 42 ps after the injected edge (-0.01 ps at 32 ps), and the mux path mismatch is 0.03 ps.

Opening a NAND fb gate kicked fb
   Even with the fb gate opened before the ref gate closed, its internal node falling while
   fb was high pulled fb down by 15 to 20 mV through the fb PFET's gate-drain capacitance,
   which advanced fb's fall by up to 5.1 ps. The NOR-NOR mux has no such swing.

Mux mismatch read against the count pattern
   With the first counter on mux_out the fb-to-mux_out delay ramped from 21.9 to 23.9 ps over
   the count, and the injected edge sat on that ramp, so the mismatch read +1.35 ps. The ring
   deck clocks the counter through its own buffer and reads the mux alone.

Run folders
-----------

Shared start-up file
   The pump bench's window runs and the loop bench's two free-running runs started together
   in one folder, and each rewrote that folder's .spiceinit in place before it started. In
   the clean-clone CI of 4a2130d a pump run read the file while a sibling was writing it,
   loaded no OSDI library ("Unknown model type bsimcmg_va - ignored") and failed, so the model
   bench gave no lock time or bandwidth at tt. Every ngspice run now works in a fresh folder
   of its own, named after the run inside its bench's folder, with .spiceinit written under a
   temporary name and renamed before ngspice starts, and a log that names an unknown model
   type fails the run. A test starts 16 runs at once in one parent folder and checks that
   each one loaded the models and printed its measure.

Closed loop
-----------

Slow starts
   ``make slow50`` and ``make slow150`` run deck L's netlist with the ring aimed 50 and 150 ps
   slow over a free-running reference period, settle 36 comparisons and end in deck L's lock
   window of 16. They ran at tt from band 2, range 1, trim 30 and the model's 0.396 V
   (``START=2,1,30,0.396``, the calibrated state of the sign-off run at 5e2b9d8), with the
   trim logic live, at a 2 ps step, side by side in about 43 minutes
   (build/loop/tt/slow50 and build/loop/tt/slow150). Before the pump was enabled vctrl had
   fallen from 0.4015 and 0.3874 V to 0.3953 and 0.3823 V. Read from the waveforms:

   .. list-table::
      :header-rows: 1

      * - Comparison
        - 50 ps slow: error, UP, DN (ps)
        - 150 ps slow: error, UP, DN (ps)
      * - 1
        - unpaired, 1975, 0
        - unpaired, 1881, 0
      * - 2
        - -301.4, 35.0, 339.9
        - -114.2, 35.0, 152.7
      * - 3
        - -331.8, 35.1, 370.3
        - -257.8, 35.1, 296.4
      * - 4
        - -271.7, 35.1, 310.3
        - -209.6, 35.2, 248.2
      * - 5
        - -221.2, 35.2, 259.8
        - -169.7, 35.2, 208.4
      * - 10
        - -74.6, 35.3, 113.2
        - -55.7, 35.3, 94.3
      * - 20
        - -6.05, 34.9, 42.9
        - -4.35, 35.3, 41.3
      * - 52
        - +0.48, 37.5, 38.1
        - +0.48, 37.5, 38.1

   Each lock window was fully paired, with 0.23 and 0.20 ps of wander, so both ended in lock.
   In the first comparison of the 50 ps deck the ring's own edge was due at fb about 53 ps
   after ref (its last fb rise plus one period); sel rose 19 ps before ref, the injected
   edge left the mux at +10 ps and sel fell at +30 ps with fb still low, so mux_out fell
   again at +57 ps, and fb next rose at +156 ps, after ref_q had fallen with the window's
   close at +137 ps. The own edge due at +53 ps never reached fb; where inside the ring it
   was lost was not read, since the decks do not record c1's successor. In the 150 ps deck
   sel rose 78 ps after ref, ref_q rose as the window opened and no fb edge rose inside it.
   In both the PFD held UP until the clear, 71 ps after ref_clk fell, vctrl rose by 62 and
   59 mV, and the ring came in from about 300 ps fast with neighbouring errors in a ratio of
   about 0.81. Here a ring slow by about 50 ps or more gets one saturated UP and then
   converges. The window alone did not give these starts a slow-side range of half a period.

Start lead of deck L
   The first comparison leads the free-running estimate by about 12 ps at tt (an aim of 28 ps
   gave 40.5 ps), because the estimate misses the injected cycle's own error. The aim is 24 ps,
   which keeps the first error past 20 ps whether or not that error is removed.
   With the rebuilt counter and mux the first comparison fell short of the aim instead: 21.88,
   20.20 and 19.56 ps at tt, ss and ff in the clean-clone CI of dcbb579, and 22.68 ps at tt
   with the later launch (``signoff sim ... loop --corner tt``). The aim is now 26 ps.

First pump step in deck L
   In deck L at tt with the first-cut pump, vctrl fell 4.34 mV within 200 ps of the first
   comparison against 1.03 mV for Icp e / Cf, with cp_en high from the start. The rebuilt
   pump's own bench reads 13.9 % at tt; the top preset's release kicks vctrl past the window
   top, where the dump follower is about 10 mV off.
   The clean-clone CI of dcbb579 still read 71, 65 and -248 % at tt, ss and ff. A short deck
   at ff from the calibrated state of a loop bench run (band 3, range 0, trim 7,
   build/loop/ff/ffstart and ffprobe) showed the cause: the first DN pulse took vctrl down
   0.12 mV and vctrl then rose 0.8 mV within 100 ps, while the next comparisons gave clean DN
   steps. At that first comparison the dump sat 16 to 20 mV above vctrl and the replica's
   middle at 0.10 V against 0.35 V. After the supplies ramp, the balance amplifier slews its
   gate down from near the rail at about 30 mV/ns, and the dump reaches vctrl about 12 ns
   after the start at ff and 15 ns at tt (at ss it is 11 mV off at 15 ns and 1.4 mV off at
   21 ns), but the deck released the PFD at 6 ns. The same ff deck with the launch three
   reference periods later and nothing else changed read +17 % on the first step and +26 % on
   the second (build/loop/ff/ffprobe2). Deck L and deck U now launch at 17 ns. The product's
   start-up sequence gives the pump microseconds before pull-in, so only the decks' start from
   the supply ramp is affected.

Trim move inside the step response
   The integrator's first 16 decisions fall in the lock window, so a noiseless offset of fixed
   sign moves trim one step in the cycle after the step, about 0.3 ps inside the compared
   cycles. The comparison at tt still read 5.3 %.

Lock wander of 1.2 ps with 20 settling comparisons
   Deck L at tt in the sign-off configuration (``signoff sim ... loop --corner tt``, 2 ps
   step, band 2, range 1, trim 20, start 22.05 ps) read a lock wander of 1.20 ps over
   comparisons 21 to 36 (the 1 ps deck of the earlier sign-off run had met the row with the
same 20). Read cycle by cycle, vctrl moved in each comparison by 1.15 to 1.3
   times Icp e / Cf for errors of 3 to 18 ps, but by 0.7 times that between 0 and 2 ps, so the
   error crossed zero slowly (0.11 ps a cycle from comparison 13 to 20) and was still rising
   0.2 ps a cycle into the window towards its settled +2.0 ps. The same 2 ps deck with 24
   settling comparisons (build/loop/tt/settle24) read 0.53 ps, dj 3.02 ps and spur -46.5 dBc.
   Sign-off keeps the 1 ps deck with 20 (see Time step of the transistor decks).

Model against transistors after the step: the ring remembers the injected period
   In the same run the step comparison read 59.9 %: after the step the transistors gave
   +8.34, +0.91, +4.55, +2.62, +2.90 ps where the model gave +4.90, +4.10, +3.43, +2.83,
   +2.36 ps. The ring's periods, read edge by edge at mux_out, put the whole difference in
   the first period after each injected edge: in lock it is 201.23 ps against 200.08 ps for
   the middle of the count, and it moves with the injected period before it, 203.50 ps after
   the 217.30 ps injected period that holds the step and 198.02 ps after the 191.06 ps that
   follows, while the middle periods moved only as far as vctrl moved them (+0.23 ps for the
   0.556 mV step, against 0.21 ps from K). Over the run the period after an injected edge
   follows c + a (1 - exp(-d / tau)) with d the injected period less the free-running one,
   about c = 2.2 ps, a = 2.5 ps and tau = 8 ps: a longer wait at the mux leaves the first
   cell's output nearer the rail, so its next fall comes later, up to a bound. The model had
   no such term, so it missed the alternation. With the term (read from these waveforms) the
   model run from the same state gave +7.26, +0.43, +3.81, +1.85, +2.39 ps and a step error of
   4.7 % against the same transistor errors; without it, 59.9 % again. The term is now in the
   model's edge mux, fitted at each corner by analysis/fit.py from an injected case of the
   counter bench on the product ring (N = 12, injected periods from 20 ps long to 6 ps short).
   At tt that case gives c = 1.90 ps, a = 1.49 ps and tau = 6.76 ps (rms residual 0.025 ps;
   build/select_counter/tt/memory), which match the core's own periods after injection within
   0.2 ps at d of -9.2, -2.8, -1.9 and +20 ps. With these fitted values the model against the
   24-comparison deck reads 30.2 % (65.5 % without the term): the model settles 1.2 ps nearer
   zero than the transistors, so it sits on a flatter part of the memory curve, and the
   model's static offset is the next error to find.
   After the model's leakage sign and qualifier skew were put right (see Logic and loop model),
   make step at tt (1 ps, 20 settling comparisons, launch at 17 ns, preset trim 24,
   build/loop/tt/step, 49 CPU-minutes) read 11.2 %: after the step the transistors gave -19.54,
   +6.39, +0.74, +2.98 and +1.66 ps and the model -19.08, +6.50, +2.09, +3.37 and +2.42 ps. The
   trim moved from 24 to 25 one cycle after the lock window, as every decision of the window
   was late.
   The circuit cause, the first cell's output not settling within a period, stays. In lock
   the injected period was 2.8 ps shorter than the middle ones, 2.0 ps of it the detector
   error at which the loop settles with the preset code (the sampler saw fb 1.7 ps late, every
   decision of the window was late and trim had moved one step by the end of the run).

Deck L with its step at tt
   At 1 ps the step and its 16 compared cycles take deck L from 39 to 57 reference periods
   after the launch, about 33 CPU-minutes a corner on the earlier host and, from the cost of
   a time point, about 67 on this one. At tt the sign-off deck now carries the step at a 2 ps time step, which costs no more
   than the 1 ps deck without it. ss and ff keep the 1 ps deck that stops after its lock
   window, because a 2 ps deck at ff lost lock after its step (Time step of the transistor
   decks). ``signoff sim signoff/mdll.toml loop --corner tt`` at 5e2b9d8 (band 2, range 1,
   trim 30, start vctrl 0.4078 V against the model's 0.3960 V) read, against the 1 ps deck of
   the clean-clone CI of a60e7f5 at the same calibrated state:

   .. list-table::
      :header-rows: 1

      * - Figure
        - 1 ps, no step
        - 2 ps, with the step
      * - first detector error (ps)
        - 24.81
        - 24.91
      * - lock wander (ps)
        - 0.424
        - 0.325
      * - dj (ps)
        - 0.657
        - 0.947
      * - spur (dBc)
        - -64.0
        - -54.7
      * - injected cycle less the others (ps)
        - -1.41
        - -1.08
      * - first step over Icp e / Cf (%)
        - 8.2
        - 7.1
      * - model against transistors on the step (%)
        - not run
        - 12.6

   Read edge by edge over the lock window, the 2 ps deck's clk_out TIE is a sawtooth that
   repeats every reference period: +0.58 ps at the first edge after injection, falling to
   -0.17 ps at the fifth, a step of +0.05 ps at the sixth, half-way through the count, and
   -0.37 ps at the tenth. The whole pattern moves 0.18 ps over the 16 periods, while the
   detector error creeps from -0.25 to +0.07 ps through the window. At mux_out the injected
   period is 199.0 to 199.2 ps and the one after it 201.8 ps against 199.9 to 200.1 ps for
   the others, the ring's memory of the injected period. dj and the injected cycle move by
   0.29 and 0.33 ps between the steps, more than the 0.1 ps seen in the earlier comparison at
   tt, so the 2 ps deck's dj is taken as the sign-off figure at tt with that uncertainty,
   far inside the 5 ps limit and the 3 ps stretch.
   After the step the transistors gave -19.95, +6.26, +0.67, +2.93, +1.62 and +1.86 ps and
   the model -19.07, +6.51, +2.09, +3.37, +2.42 and +2.34 ps. Each less its own settled
   offset (-0.06 ps for the transistors over the lock window, +0.99 ps for the model), the
   largest difference is 0.80 ps in the cycle after the step against a peak of 6.32 ps. The
   transistors alternate more (+0.72, +2.98) than the model (+1.10, +2.38), so the model
   carries less of the ring's memory than the circuit at this lock point. By the sixteenth
   cycle the transistors read +0.61 ps and the model -0.13 ps, a second difference of 0.74 ps.
   The transistors' error was still creeping up through the lock window (-0.25 to +0.07 ps),
   so their settled offset is taken below where they settle; no run has yet separated that
   from a slower tail in the circuit than in the model. The deck ran 45.5
   minutes of one core and the whole loop bench 55.5 minutes of wall time and 74 CPU-minutes
   (the machine shared with two block benches).

Bandwidth step with the ring's memory
   The first CI run with the memory in the model stopped at ff: the model's 10 ps step
   answered with an error that changed sign from cycle to cycle, so the decay could not be
   fitted. At ff the counter bench's injected case reads a far stronger memory than at tt
   (the period after an injected edge moved +1.2 ps for an injected period 1.3 ps long and
   -1.45 ps for one 3.8 ps short; fitted c = 0.74 ps, a = 2.93 ps, tau = 6.8 ps), which with
   g of 0.2 gives a mode of about -0.9 a cycle beside the slow one. The bandwidth now comes
   from the slow mode: the decay is fitted after three cycles, over the mean of each pair of
   neighbouring cycles. With the ff memory on the tt parameters g reads 0.108 (4.6 MHz)
   against 0.202 without it. The same memory is the likeliest cause of deck L at ff rising
   faster each cycle before its step and losing lock after it, not yet isolated.

Transfer step below the model's resolution
   The transfer from reference phase to ring phase was first taken from a 2 ps step. In the
   clean-clone CI of 7b25c96 the model bench and the loop bench's calibration at ff stopped
   with "the response has not died out in the run": the tail of the impulse response held
   0.002 of the step, exactly the check's bound, and read as a noise of 1 to 4 fs, the model's
   time resolution, not a slow mode. That CI was stopped by hand after 31 minutes. On the
   parameters that run fitted at each corner, the model was run by hand with steps of 2, 4 and
   10 ps. At 4 ps the tail holds 0.001 of the step at ff and 0.0005 at tt and ss, and the
   figures are bw 7.26, 6.90 and 5.39 MHz with peaking 0, 0 and 3.5 dB (alternating roots
   -0.32, -0.13 and -0.64) at tt, ss and ff. At 10 ps ff shows no peaking (root -0.60), so the
   large step hides it. The transfer now takes 4 ps.

Logic bench
-----------

Block figures of the first sign-off run
   The logic bench's loop model was fitted from block figures typed in from the first
   sign-off run, which still carried the pump offset of 5.5 ps from before the pump's switch
   drive was repaired. Case offset_4ps then dithered at trim codes 1 and 2 beside the rail and
   read an early share of 0.233 against its 0.3 bound. The figures are now those of the model
   bench at tt on 5e2b9d8 (``signoff sim signoff/mdll.toml model --corner tt``), with the
   offset of each pump range (0.04 to 0.53 ps) and the signed idle leakage. offset_4ps locks at
   codes 17 and 18 with an early share of 0.429. Case temperature_ramp now misses: the search
   settles in band 2 at 0.396 V (the new ring table puts band 1 at 5.59 GHz at mid-window, out
   of its confirmation window), from where the ring must speed up by 49 % before vctrl rails,
   and at +1 %/us that comes at about 55 us, after the case stops waiting for lost at 52.4 us.
   Run longer by hand, vctrl rails at cycle 13826, trim reaches code 0 and raises lost at
   cycle 14801, and the loop locks again in band 4. The case is kept as it is and listed.

Lock detector and reference watchdog
   Lock now needs a completed trim search, and a trim search that ends at a rail sets
   trim_failed and stops. In lock, lost also comes from the phase check (phase_err in 8 of 16
   cycles) and from vctrl outside the window for 8 cycles. With these, temperature_ramp raises
   lost at cycle 10546 at vctrl 0.149 V and locks again in band 4, and a reference edge 100 ps
   early or late, or a single missing one, raises lost by the phase check at cycle 2009 or
   2010 (run of ``signoff sim signoff/mdll.toml logic`` at a47e24d, model). The reference
   watchdog counts ring_div in its own domain, but in pull-in, trim and lock the ring waits at
   the mux for the missing edge, so ring_div stops with ref_clk. Across a gap of 4 or 250
   edges in lock ring_div_count advances by one and ref_lost stays clear. Only in the band
   search, where the ring runs free, does the watchdog fire (gap_search, ref_lost at cycle
   202). The two gap cases in lock are listed.

A slip after the PFD's clear and the qualifier window
   With the per-cycle clear and the qualifier window typed into the logic bench's block
   figures (pfd_clear_ps 69.33, qualifier_window_frac 0.724), case slip_early still raises
   lost by the phase check at cycle 2009, but the band search that follows reads ring_div at
   about 2 counts a reference cycle where the first search read 0.7, walks to band 7 and ends
   in search_failed (``signoff sim signoff/mdll.toml logic`` at 704cb89, model). The one case
   was run again with the clear alone, the window alone and neither, and passed in all three.
   A copy of the model that counts mux_out and fb edges in each reference cycle shows why:
   until the slip the ring gives 20 edges a cycle, after it 20 and 40 in turn, and in the
   search that follows 40 to 41 where the first search gave 13 to 14 in the same band 4. Three
   wavefronts circulate in the model's ring from the slip on, because its transport delays
   pass any pulse, however short, and never swallow one. Which of the two repairs' timings
   lets the mux catch the extra edges was not found, and no transistor deck has been run on a
   slip. A first try at inertial delays in the model's transport stopped the bench with
   Verilator's DIDNOTCONVERGE and was not kept. The case is listed, with the two gap cases.

Register writes lost after reset
   The logic passes rst_n through two flops and ignores the register port for two cycles
   after its release, so the first NDIV write was dropped. The bench and the bring-up harness
   wait four cycles after the release.

ring_div error from time zero
   Applied from time zero, the ring_div frequency error misled the band search itself, so
   the loop cycled through search, pull-in and count errors and never locked. The case starts
   the error in lock.

Neighbour case passed confirmation
   At 4.90 GHz the band-1 bottom count was 62.7, which can round to 62 and pass. The case's
   band-1 bottom is 4.95 GHz (count 63.4).

Qualified ref edge too short for the PFD's flip-flop
   In the first sign-off run with the rebuilt blocks deck L failed at every corner: the
   first comparison set DN and UP never rose, so DN stayed on for a whole cycle and vctrl
   fell from 0.400 to 0.288 V at tt. The rebuilt counter releases sel about 33 ps after the
   injected edge at tt (26 ps at ff), and sel closed both qualifier gates, so ref_q was a
   pulse of about 30 ps, too short to clock the PFD's kit flip-flop; fb_q, which leads by the
   start error, was longer and set DN. The qualifiers now close four inverters after sel. In
   the same short core deck at tt (band 2, vctrl 0.40285 V, trim 20, range 1, 14 ns) UP and DN
   then rise together at 9.06 and 13.06 ns and reset, and vctrl holds at 0.399 V
   (build/loop_diag/tt/diag2 against build/loop_diag/tt/diag, which differ only in the
   qualifier enable).

Deterministic jitter at tt, three attempts
   1. First loop, fixed trim code from the pump bench: 9.93 ps at tt and 11.89 ps at ss
      (sign-off run of the first loop).
   2. Deck L with the trim integrator and lock detector in d_cosim, first-cut counter and pump:
      9.76 ps and -28.9 dBc at tt (deck L by hand, build/loop/tt/loop). The injected cycle
      carried most of it: the late sel release kicked the NAND mux.
   3. Rebuilt counter, NOR-NOR mux, rebuilt pump and the qualifier fix: 2.65, 1.52 and
      2.92 ps and -50.1, -54.2 and -46.0 dBc at tt, ss and ff (deck L by hand with 12 settling
      comparisons, build/deck_l_check/CORNER/check). The rows dj and spur are met in these
      runs. The loop was still settling, with 1.86, 1.15 and 2.96 ps of wander, so the
      sign-off deck settles 20 comparisons. The injected cycle is -1.91, -0.48 and -1.53 ps
      against the others, over its 1 ps budget at tt and ff, and the first vctrl step is 71 %
      over Icp e / Cf at tt.

Deck L's last decision
   The shortened deck stopped 0.25 reference periods after its last comparison, before the
   ref_clk fall on which the logic takes that comparison's decision, so the bench could not
   read it. The deck now runs 0.6 periods past the last comparison. The figures above were
   read from the same waveforms with that fall supplied at the end.

Lock integrity
--------------

Reference gap in lock
   The ring_div watchdog cannot see a gap in pull-in, trim or lock, because the ring waits at
   the mux for the missing reference edge and ring_div stops with ref_clk. A clock-free
   reference-loss timer (ref_timer, 13 transistors) now sits in mdll_core: a resistor
   charges gate capacitance that every rising ref_clk edge empties, and ref_quiet rises when no
   edge has come for the trip time. ref_quiet sets a flop with an asynchronous set in the
   logic, which clears lock and holds pfd_reset at once, and the first ref_clk edges after the
   gap set STATUS.ref_lost and LOSS.reference and restart the search. The first version of the
   timer charged its node from a current mirror of about 0.1 uA, and over mismatch seeds 1 to
   8 at tt its trip time spread from 5.5 ns to beyond 21 ns, one seed never tripping. The
   resistor replaced the mirror. The timer's bench (``make ref_timer``, schematic, commit
   aff5346) trips after 13.05 to 13.86 ns at tt, ss and ff, with the reference stopped low or
   high, against 10 to 16 ns, clears within 72 ps of the returning edge and draws 1.0 uW. Its
   bench first drove ref_clk into the timer alone. With the gates of the PFD's clear and the
   logic's clock pin on ref_clk as well, as in the core, the trips read 13.07 to 13.87 ns and
   the clear 80 ps at most (``make ref_timer``). A
   gap of one edge leaves the timer node 0.12 V below its threshold. Over seeds the trip
   stayed within 12.52 to 13.96 ns (8 seeds at tt, 4 at ss and ff). The logic bench's cases
   gap_4_in_lock and gap_250_in_lock now lock again with ref_lost set, and two new cases
   cover a gap in pull-in and in the trim search (model of the timer at its tt figures).

   The reference-gap deck (``make gap1``, deck L's netlist at tt with the reference edge of
   comparison 24 removed, build/loop/tt/gap1, run before the timer was placed) shows the
   transistor loop losing lock from the phase check 10 comparisons after the gap. DN stayed
   high for 4.04 ns through the gap, since the per-cycle clear needs a fall of ref_clk, and
   vctrl fell from 0.402 to 0.326 V. The gap has not been run with the timer in the core.

Early reference edge in lock
   In the model the slip case (one reference edge 100 ps early in lock) left three wavefronts
   circulating in the ring, so the band search that followed read ring_div at about twice its
   rate and failed. On transistors the same event (benches/slip_wavefront.sp, ring and select
   counter at tt, band 1, build/slip_wavefront/tt/main/slipm100) leaves one wavefront: the
   early edge makes a 61.2 ps low pulse at mux_out, and the first cell swallows it, c1 peaking
   at 0.320 V against the 0.35 V midpoint. In band 2 the same pulse brings c1 to 0.345 V, a
   margin of 5 mV, and ss, ff and mismatch have not been run. The model's stages took a
   quarter of the half period for both edges, so a pulse never narrowed. Each stage now takes
   rise and fall shares read from the transistor ring's free cycles, and the second cell
   rejects pulses under 0.127 of a half period. The slip case now loses lock at cycle 2010 and
   locks again. The model bench at tt (schematic block figures) gave a bandwidth of 7.30 MHz
   against 7.26 MHz, every step error moving by at most 1 fs with the new per-stage rounding.
   The case ring_div_off moved from a pass to a miss: the old model started with several
   wavefronts when every node left X together, which set ring_div's phase, and with one
   wavefront the dropped counts of the 5 % slow divider fall so that the first 64-cycle
   window after lock holds two drops against a margin of two. Lost then comes at cycle 2129,
   21 cycles after the case's poll closes. The slow-start model test now expects what the
   transistor deck started 50 ps slow shows, one unpaired comparison and a return from about
   300 ps fast.

Pump offset with the clear active
   The pump bench now clocks ref_clk as the loop does, rising with each ref edge and falling
   2 ns later, so the PFD's clear fires after every comparison and each event's charge runs on
   past it. Across the clear vctrl moves by 0.005 aC at tt. The clear's reset pulse moves the
   next comparison, at tt 0.45 ps later with 1.8 aC less, through the flip-flops and the output
   gating alike (1.7 and 1.3 aC with the clear on either alone). Against the same schedule with
   ref_clk held high the offset at code 32 moves by -0.040, -0.006 and -0.017 ps at tt, ss and
   ff (range 2, schematic), within 0.05 ps. With comparisons 4 ns apart, as in the loop, the
   offset at code 32 reads 0.596 ps at tt, against 0.493 ps with 1 ns spacing and ref_clk held
   high. Five comparisons in a row at one code read 0.52 ps held and 0.47 ps clocked, so the
   figure depends on the events before it by about 0.1 ps, for a reason not yet found.

Block bench cost
   The 40-point ring deck runs in the ring bench, the model bench and the loop bench's
   calibration, and the three runs gave the same table to the last digit at every corner; the
   pump, counter and sampler benches run twice a corner. Benches share no results, so each
   deck was shortened instead. Each ring point now stops a period after its last edge could
   fall and reads four periods from the second crossing after 0.6 ns (no frequency moved by
   more than 0.021, 0.011 and 0.039 % at tt, ss and ff, 55,714 time points at tt against
   100,440). The sampler's search starts at cycle 1 in a 2 ps window (the same decisions at tt
   and ff), the divider settles 0.6 ns and reads two periods (every seed's duty within
   0.001 %), and the counter runs its placed cases side by side. Runs by hand at tt before and
   after, on a shared machine (build/cost in a separate worktree, schematic), put the saving at
   about 6 to 7 CPU-minutes a corner.

Detector leaves in the core
   The phase check, the window comparator and the reference timer are placed in mdll_core,
   and deck L feeds phase_err, vc_high, vc_low and ref_quiet to the logic in d_cosim. Deck L
   at tt with the first two in the core (``signoff sim signoff/mdll.toml loop --corner tt``,
   before the timer was placed, 67.8 minutes on two cores shared with the gap deck) read
   wander 0.303 ps, first error 27.60 ps, dj 0.387 ps, spur -63.35 dBc, power 0.2709 mW, step
   error 7.70 %, injected cycle less the others -1.445 ps, sampler-input offset 0.363 ps and
   first step 8.90 % (schematic). phase_err was set after comparisons 1 and 2 and low at every
   later sample, vc_high was high for two cycles while the comparator's bias came up after the
   supply ramp, and lock rose before comparison 24 and held through the step. The 1.6 ps
   change of the first error from the CI of 138085a has not been traced.

   The window comparator's bench stopped under trap with time step too small wherever vc_high
   was released, at the nodes beside the ladder's triode replica pairs, whose time constants
   are a few picoseconds. 100 fF on those nodes with a 1 ns bench step lets trap run at tt and
   ss (20 fF failed, and 100 fF at a 5 ns step failed one seed); at ff the transient still
   stops at its start, not yet investigated. Its input pairs went from 4 to 32 fins and its
   mirrors from 2 to 16, which brought the trip points' spread over 5 seeds at tt from 27 mV
   to 9.4 mV, against 10 mV. The phase check's bench had stopped running when the PFD gained
   its ref_clk port; it holds ref_clk high and runs under trap at all three corners, with trip
   points of 17.03 and 19.03 ps at tt, 23.05 and 25.06 ps at ss and 13.00 ps at ff. Its load
   still moves the PFD's output edges by 0.18 to 0.27 ps.

A clean clone of main at dc79af1 (first CI with the reference timer and the detector leaves in
mdll_core), run as before with an empty HOME, exited 0 with SIGNOFF OPEN, 17 of 26 spec items
passed, in 90.1 minutes of wall time and 414.8 CPU-minutes (412.1 user, 2.6 system), against
40 minutes and 180 CPU-minutes, missed. Deck L's figures at tt, ss and ff: lock wander 0.302,
0.262 and 0.742 ps, first error 27.60, 24.93 and 25.36 ps, dj 0.387, 0.977 and 1.425 ps, spur
-63.3, -50.4 and -55.3 dBc, power 0.272 mW at tt, step error 7.66 % at tt, injected cycle
less the others -1.45, -2.42 and -0.66 ps, sampler-input offset 0.36, 1.67 and -0.16 ps and
first step 8.0, 15.6 and 4.0 %. The model: lock 4.41 us at every corner, bandwidth 7.32, 6.95
and 5.51 MHz, peaking 0, 0 and 2.58 dB, alternating root -0.32, -0.13 and -0.61. At ff the
wander, dj and spur are worse than in the run of 138085a (0.515 ps, 0.774 ps, -67.7 dBc); no
run has yet separated the detector leaves in the core from the changed block figures as the
cause. Every corner printed lost_seen 1 (next section).

A clean clone of main at a50ae83, with the wrapper's reset below and the reference timer's
bench loading ref_clk as the core does, ran the same way: 89.4 minutes of wall time and 405.6
CPU-minutes (402.8 user, 2.8 system), against 40 minutes and 180 CPU-minutes, missed. It
exited 0 with SIGNOFF OPEN, 17 of 26 spec items passed and 389 tests passed. Every figure
above repeated to its printed digit, the logic bench again read 4 failed checks (ring_div_off),
and lost_seen read 0 at every corner.

Spurious reference loss at the start of deck L
   In that CI the logic in deck L set lost at 13.16 ns, before the launch, at every corner.
   The reference timer's node rises with the supply through its gate capacitance tied to vdd,
   so ref_quiet is high from 0.34 ns until the first ref_clk edge clears it at 1.10 ns. The
   deck's logic wrapper released the lock detector's reset at 0.7 ns, so the first ref_clk
   edge took ref_quiet as a stopped reference, and the loss reached lost three edges later.
   In mdll_logic the detector leaves reset on the second ref_clk edge, after the first edge
   has cleared the timer. The wrapper now gives the detector the same synchronised reset, and
   the first 18 ns of the same tt deck with the rebuilt library kept lost at 0
   (build/resetcheck/tt/deck). The loop model's timer, which had been set to start low, starts
   high again, as the circuit does. The window comparator's outputs also start wrong: vc_low
   is high from 1.6 to 6.3 ns and vc_high from 9.9 to 26.3 ns while its bias settles, 4
   reference cycles against the 8 in a row that the window fault needs.

Lock flag rules
---------------

Every figure in this section comes from the loop model with the real RTL (the logic bench,
block figures typed at tt), not from the schematic. The runs named "new" are the logic bench
under sign-off at 92dfdc1 (``signoff sim signoff/mdll.toml logic --corner tt``). The runs
named "old" are the same cases run by hand on the RTL of 0cff3da with the bench of 92dfdc1.
In the plain start at N = 20 the trim search ends at cycle 1083 and lock rises at cycle 1108.

Lock rising during a disturbance
   Lock used to rise on the cycle after the integrator settled, unless the phase check had
   already counted 8 flags in 16 cycles. In case disturbed_at_lock two reference edges are
   missing at cycle 1106, between the end of the trim search and the rise of lock. DN holds
   for 8 ns and takes vctrl from 0.396 to 0.180 V, and the phase check flags in every cycle
   after the gap. In the old run lock rose at cycle 1108 and stayed high to cycle 1114 with
   phase_err high in each of those cycles, and lost came at cycle 1115. Lock now needs 16
   cycles in a row with no phase flag and vctrl inside the window, and lost keeps its rule of
   8 flags in 16 cycles. In the new run lock stayed low, lost came at cycle 1115 with
   LOSS.phase, and lock rose again at cycle 2304 after a new search. The count runs through
   the trim search, so in a clean start lock rises on the same cycle as before (1108).

Sampler stuck in lock
   In cases early_stuck_1_in_lock and early_stuck_0_in_lock the bench forces the sampler's
   decision to 1 or 0 at cycle 1610, 500 cycles into lock. The integrator then moves one code
   every 38 cycles (16 decisions and 22 settling cycles), to code 0 or 63. In the old runs lock
   stayed high until LOSS.rail at cycles 2757 and 2811 (1,147 and 1,201 cycles), while the
   detector error grew to 9.94 and -9.15 ps. A walk of 5 codes one way, the first and fifth
   within 192 cycles, now takes lock down and sets LOSS.walk. In the new runs lock fell at
   cycles 1769 and 1747 (159 and 137 cycles after the stick, at trim 26 and 35). The walk goes
   on to the rail, LOSS.rail and lost follow at the same cycles as before, and the new trim
   search ends in trim_failed at cycles 3922 and 3976.

Sizing of the walk rule
   The trim moves faster than real offset drift only when every decision goes one way. Under
   a ring drift the loop tracks with an error of about (drift rate) Tref^2 / g at the sampler,
   0.97 ps at 1 %/us and 3.9 ps at 4 %/us with g = 0.165, and the integrator chases it at its
   top speed. The trim moves in lock were read from every trace of the new run:

   .. list-table::
      :header-rows: 1

      * - Case
        - Drift
        - Longest walk one way (codes)
        - Most codes one way in 200 cycles
      * - temperature_ramp
        - +1 %/us
        - 4
        - 4
      * - drift_slow_down
        - -1 %/us
        - 3
        - 3
      * - drift_fast_down
        - -4 %/us
        - 12
        - 6
      * - drift_fast_up
        - +4 %/us
        - 15
        - 6
      * - early_stuck_1_in_lock, early_stuck_0_in_lock
        - none
        - 31, 33
        - 6

   Every walk in these cases runs at the integrator's top speed, so the count of codes
   separates them and the window only excludes slower walks. 5 codes is one more than the
   temperature ramp's walk, and the 192-cycle window holds a walk of 5 codes at top speed (152
   cycles) with 40 cycles to spare. A stuck sampler needs up to 38 cycles for its first move,
   so lock falls within about 190 cycles of the stick. No count separates a stuck sampler from
   the 4 %/us cases inside their walks of 12 to 15 codes, and a count above 15 would leave
   lock high for over 600 cycles. The walk therefore takes lock down and starts no search,
   and lock rises again 16 clean cycles after the walk ends (a move the other way, or 192
   cycles without a move). In the new runs of drift_fast_up and drift_fast_down lock was low
   from cycle 1693 and 1655 to cycle 1960, and lost came later from the window, as before
   (drift_fast_up walked again from cycle 3375 until that loss at cycle 3772).

Ring running away in the trim search
   The phase and window checks used to act only in lock. In case drift_in_retry the ring
   speeds up by 12 %/us from 6 us. In the old run lock stayed high from cycle 1108 to 2214
   while the trim walked from 30 to 13, lost came from the phase check, and the retry's trim
   search ran on band 4 with vctrl below the window from cycle 3298 until it ended at code 0
   and set trim_failed at cycle 3379. Both checks now also run in the trim search, and a
   fault there sets LOSS.runaway and starts the search again with lost clear. In the new run
   lock fell with LOSS.walk at cycle 1693, LOSS.runaway came at cycle 3310, 12 cycles after
   vc_low rose, and the next retry locked on band 7 at cycle 4498 and lost it with LOSS.window
   at cycle 4538. search_failed was set at cycle 4910, and trim_failed never was.

Forcing the sampler in the bench
   A first form of the stick step forced dut.early to the constant 1'b1 in one branch of an
   if and 1'b0 in the other. Under Verilator 5.046 both stuck cases then held early at 0 and
   gave the same trace. The step now forces the net from a variable of the bench, which holds
   early at 1 and at 0 as written.

The new run took 135.1 CPU-seconds (2.25 CPU-minutes) from its run folder's CPU ledger, with
37 of 38 cases passed and 4 failed checks, all in the listed miss ring_div_off as before.
The Icarus reset test read 0 unknown outputs, and the bring-up run 0 failures.

The model's step response at ss and ff
--------------------------------------

Deck L ran with its +20 ps step at a 2 ps time step at ss and ff, with the loop bench's
stepped corners widened to both by a hand edit that was not kept (``MDLL_CORNER=ss`` and
``ff``, ``python3 -m benches.loop --step``, build/loop/ss/step_ss and build/loop/ff/step_ff,
46.2 and 48.0 CPU-minutes with the calibration), and at tt as sign-off runs it
(build/loop/tt/step_tt, 49.5 CPU-minutes). Each deck was read cycle by cycle by ``make
step_replay`` against the model fitted from the same run's block benches. The ss and ff decks repeated the review's
30.5 and 32.8 %, and tt read 7.63 % against 7.66 % in the CI of dc79af1.

.. list-table:: Response to the step less the settled offset, first five cycles (ps)
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - step_error_pct before and after the change below
   * - tt
     - 6.07, 0.65, 2.60, 1.53, 1.32
     - 5.61, 0.86, 2.50, 1.41, 1.39
     - 7.63, 7.63
   * - ss
     - 5.37, 0.55, 1.64, 0.93, 0.79
     - 4.19, 2.19, 2.09, 1.67, 1.36
     - 30.51, 30.51
   * - ff
     - 6.23, -2.09, 4.14, 0.04, 2.09
     - 7.07, -3.06, 4.19, -0.90, 2.56
     - 32.81, 33.31

Ring's memory beyond the measured span
   Read edge by edge in the decks, the period after each injected edge follows the counter
   bench's fit within 0.2 ps at ss and 0.4 ps at ff, the step cycle included (ss: 2.19 ps
   against 2.32 ps at d = 17.8 ps; ff: 4.94 against 4.57 ps at d = 20.1 ps). In the cycle
   after the step at ff the injected period was 5.92 ps short, beyond the bench's shortest of
   4.03 ps, and the ring's next period read -3.05 ps against -3.11 ps from the fitted curve.
   The model held the curve flat beyond the span and gave -1.21 ps. It now goes on straight
   with the curve's slope at the nearer end (-2.85 ps there), which moved the differences of
   the first four cycles at ff from 0.85, 2.02, -1.75 and 0.31 ps to 0.85, -0.97, 0.06 and
   -0.93 ps, and the second cycle's at tt from 0.42 to 0.22 ps, and left ss unchanged. The
   model bench's rows from the same fits did not move: lock in 4.41 us and bandwidth 6.95 and
   5.51 MHz at ss and ff.

Charge of the cycle after the step at ss
   At ss the figure is set by the second cycle after the step, where the transistors read
   0.55 ps and the model 2.19 ps. In the cycle before it (error +6.80 ps) vctrl rose 0.460 mV
   against the model's 0.159 mV. The PFD's DN output rose 124.8 ps after fb_q where every
   other comparison of the deck gives 119.0 to 120.5 ps, and ended 7.4 ps sooner, so the net
   UP width was 10.8 ps for an error 5.3 ps above the settled one. The same sequence on the
   pump bench's chain at ss (PFD, pump, trim DAC and filter at trim 27, range 2 and the deck's
   vctrl: lock, -20.2 ps, the trim move to 28, then +6.8 ps, build/lead_history/ss/hist_ss)
   gave 291 aC for that comparison, against about 556 aC in the deck, and the DN delay stayed
   at 121.4 ps with the same history or without it. fb high for 65 to 400 ps moved the chain's
   DN delay by under 0.3 ps (build/fb_width/ss/fbw_ss), and the phase check on up, upb, dn and
   dnb, as the core places it, moved the charge by under 1.5 aC
   (build/lead_history/ss/hist_check_ss). In the deck the DN delay grows with the error on
   the late side, 119.98 ps at +1.49 ps, 120.52 ps at +3.07 ps and 124.8 ps at +6.80 ps, while
   the chain's grows 0.2 ps over the same leads. The excess therefore comes from the PFD's
   surroundings in the core (the counter's qualifier gates that drive ref_q and fb_q, ref_clk
   from the reference buffer, the sampler on ref and fb) and not from the blocks as the pump
   bench drives them. Which of them was not isolated.

PFD width gain at small leads
   The chain at ss gives 52 to 56 aC a picosecond of lead from 1 to 12 ps, either sign, where
   the pump bench's currents from 100 ps pulses give 45 aC/ps (build/lead_sweep/ss/lead_ss),
   because the PFD's net output width grows 1.1 to 1.2 ps a picosecond of lead. At ff the chain
   reads 0.88 to 1.05 times Icp on the UP side and 1.05 to 1.25 on the DN side, with 10 aC of
   difference between two identical zero-lead events (build/lead_sweep/ff/lead_ff). The
   model's PFD now stretches the earlier output by a gain table over the lead where the pump
   bench gives one (``pfd_gain_up_Lps`` and ``pfd_gain_dn_Lps`` at L = 1, 2, 3, 5, 8, 12 and
   20 ps), and follows the lead exactly without it, as in every run so far. With the chain's
   figures set by hand, the model's slow root at ss moved from 0.852 to 0.825, against 0.810
   for the transistors, and the first cycle's difference from -1.19 to -0.61 ps, but the
   second cycle's grew to 1.94 ps and the figure to 36.1 %, since the excess above stays.

Trim move and the lock point at ff
   At ff the figure is set by the tail: every cycle from the sixth on differs by 1.6 to
   2.0 ps. The transistors' trim moved from 31 to 30 after the step, as every decision of the
   lock window had been early, and their error settled near +0.79 ps against -1.16 ps
   before, 1.95 ps for one code where the pump bench's trim step at range 0 is 0.32 ps. The
   model settles at +0.83 ps before the step, on the other side, so its own trim moved from
   31 to 32. With the model's trim held the figure reads 31.8 %. The same ff deck with the trim
   pins tied at 31 and the logic left out (build/loop/ff/held_ff, 26.8 CPU-minutes) settled at
   -1.12 to -1.20 ps before the step and went to +0.86, +0.82 and on down to +0.70 ps after it,
   so the lock point's move is not the trim's. The loop at ff holds a lock point on either
   side of zero error, about 1.9 ps apart, and the step takes it from one to the other. The
   model has one lock point, and no block figure gives two: the pump bench's chain at ff
   (trim 31, range 0, the deck's vctrl) gave -22 to -29 aC a comparison for eight leads of
   -1.16 ps, +9 to +14 aC for eight of +0.70 ps and -22 to -29 aC again after them
   (build/lead_runs/ff/runs_ff), one charge curve with no memory of the side it came from. The
   38 aC between the two leads are about what Icp gives, so in the deck about as much again
   comes from the core around the PFD and the pump, as at ss.

Roots
   Fitted to the 16 cycles after the step (e(k+1) = a e(k) + b e(k-1) + c), the transistors
   give 0.850 and -0.429 at tt, 0.810 and -0.322 at ss and 0.253 and -0.603 at ff, the model
   0.882 and -0.439, 0.852 and -0.211, and 1.022 and -0.709. The ff fits are pulled by the
   lock point's move. From the block figures alone, roots of e(k+1) = (1 - g - m) e(k) +
   m e(k-1) with g from K Icp / (Cf fref) and m the memory's slope at the model's own offset
   read 0.843 and -0.308 (g 0.205, m 0.260) at tt, 0.844 and -0.128 (g 0.176, m 0.108) at ss
   and 0.882 and -0.618 (g 0.191, m 0.545) at ff. The alternating root at ff is beyond 0.5.

The detector as the core drives it
----------------------------------

In the CI's deck L at ss (clean clone of 1b5de87) DN rose 119.97 ps after fb_q in lock,
120.55 ps at a lead of +3.2 ps and 124.80 ps at +6.8 ps, the second cycle after the step,
while UP rose 122.05 ps after ref_q in every cycle; the pump chain driven by ideal edges gave
121.4 ps, so the cause sat in what the core adds around the PFD (The model's step response at
ss and ff, Charge of the cycle after the step at ss).

Detector bench
   benches/detector.sp is mdll_core's reference buffer, select counter, PFD, pump, trim DAC,
   filter, sampler, phase check, window comparator and reference timer as the core places
   them, with the ring's outputs (mux_out, c1, fb and the tap) replaced by linear ramps
   through 1 kohm, timed from the counter bench's ring figures at the corner, and the filter
   held at the corner's vctrl near 5 GHz. benches/detector_bench.py (``make detector
   CORNER=X SCHEDULE=S``) drives a schedule of leads set at ref_q and fb_q, one a comparison,
   and prints for each the PFD's output delays from ref_q and fb_q, the net width (UP's
   width less DN's) and the charge from 0.2 ns before ref to 0.2 ns before the next; a flop
   that missed its clock is counted. The signoff schedule (two settled comparisons, two at
   -20 ps, then -10 to +20 ps) took 7.3 to 8.2 CPU-minutes a corner at a 2 ps step. Each
   ``--without`` variant puts an input load, or ideal drivers timed as the core's block,
   in place of one neighbour of the PFD.

Cause, read at ss from runs that change one thing each (signoff schedule)
   .. list-table::
      :header-rows: 1

      * - Tree and run
        - DN rise over -20 to +20 ps of lead (ps)
        - Spread of UP, DN rise (ps)
      * - before the mends (eeeaf17, build/detector/ss/iso-pre)
        - 118.3 at -20.1, 119.6 at 0, 121.4 at +3.4, 128.1 at +7.1; no DN until the clear
          at +10.5 and +20.3
        - 0.26, 9.74 with 2 missed captures
      * - the same with the counter's qualifier gates replaced by ideal drivers of their
          timing, fb_q high until fb falls (iso-pre-q)
        - 115.4 at -18.1, 116.2 at +1.9, 118.2 at +8.6, 122.5 at +11.8; missed at +21.9
        - 0.28, 7.16
      * - each qualifier holds its output until the window closes (867018a, iso-qual)
        - 118.9 at -20.1, 120.9 at 0, 121.0 at +3.3, 121.4 at +20.2
        - 0.35, 2.47
      * - the reset NOR on buffered copies of qn, its starving source at 32 fins, and the
          sampler's drain release (df30763, final)
        - 117.7 at -20.1, 117.9 at -0.1, 117.9 at +3.3, 117.8 at +20.2
        - 0.28, 0.27

   The ideal drivers kept the missed capture out to +11.8 ps but not the growth, so the
   qualifier gates' own drive is not the cause. Holding fb_q high until the window closes
   removed both missed captures and three quarters of the growth: a late fb is high for less
   time, since the injected edge ends it, and the DN flip-flop's clock pulse was cut short.
   What remained came from the PFD's reset NOR, whose series PFET on the later qn coupled the
   NOR's rise into that qn alone; with the NOR reading buffered copies of qn (1-fin and
   2-fin inverters a side, 8 devices) the later output no longer carries it. The buffers
   lengthened the reset path, so the starving source went from 23 to 32 fins, which gives
   the reset pulse of 37.9 ps at tt again.

After the mends (df30763, ``make detector`` at each corner)
   .. list-table::
      :header-rows: 1

      * - Corner
        - Spread of UP and DN rise over -20 to +20 ps (ps)
        - Charge gain, UP first and DN first (aC/ps)
        - Run
      * - tt
        - 0.22, 0.26
        - 27.5, 26.0 (Icp at range 1: 26.9, 26.5 uA)
        - build/detector/tt/final, 7.7 CPU-minutes
      * - ss
        - 0.28, 0.27
        - 45.5, 43.9 (range 2: 44.3, 43.7 uA)
        - build/detector/ss/final, 7.9 CPU-minutes
      * - ff
        - 0.26, 0.33
        - 21.0, 20.1 (range 0: 18.9, 18.7 uA)
        - build/detector/ff/final, 7.9 CPU-minutes

   The delays hold within 0.5 ps of lead at every corner, so the model's PFD follows the lead
   exactly and carries no width gain. The charge gains are those that the pump bench's
   currents give (Icp at the chosen range), within 3 % at tt and ss and 7 to 11 % more at ff, where the 2 ps step bends the charge curve (below); the currents come from the pump bench in the by-hand loop runs below.

Detector bench in the model command
   Run once a corner inside the model command, the bench would give the model its PFD
   width gain (pfd_gain_up_Lps and pfd_gain_dn_Lps). It was wired in and run at tt: the model
   command went from 816 to 1333 CPU-seconds, and the model's transfer check stopped it
   (the transfer's magnitude 0.942 at 10 kHz, against 1 within 0.05) with gains of 1.153, 1.043, 1.036 and 1.038 on
   UP and 1.083, 1.016, 1.002 and 0.994 on DN at 3.2, 6.8, 10 and 20 ps, cause not isolated.
   The model command runs again in the loop bench's calibration and in the model fault, so
   the bench would add about 75 CPU-minutes to the clean-clone CI. Cuts tried on the bench:
   10 comparisons in place of 12 moved the gains by up to 0.086; a 3 ps step stopped at
   ref_in; a 2.5 ps step moved the delays by 0.30 ps. It is therefore not wired in, and the
   pending row pfd_gain_table stays with these figures. The 3 ps stop came before the
   sampler's mend below and was not run again.

The model's agreement after the mends
   Deck L with its step at 2 ps, by hand on the circuits of df30763 (``python3 -m
   benches.loop --step`` at each corner, build/loop/CORNER/lead-CORNER-2e-12, each with its
   own calibration), against the model fitted from the same run's block benches; response
   to the step less the mean of the 16 cycles before it (ps):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Transistors, first five cycles
        - Model
        - step_error_pct (before the mends) and the cycle that sets it
        - Roots after the step, deck L and model
      * - tt
        - 5.62, 0.55, 2.43, 1.07, 1.33
        - 5.55, 0.82, 2.47, 1.39, 1.37
        - 5.59 (7.63), fourth cycle
        - 0.870 and -0.202; 0.940 and -0.186
      * - ss
        - 4.91, 1.90, 2.25, 1.78, 1.56
        - 4.05, 2.17, 2.06, 1.66, 1.35
        - 17.42 (30.51), first cycle
        - 0.921 and -0.111; 0.884 and -0.061
      * - ff
        - 5.95, -4.45, 3.89, -0.56, 1.71
        - 7.05, -3.12, 4.21, -0.95, 2.60
        - 24.87 (33.31), fifteenth cycle
        - 0.122 and -0.705; 0.134 and -0.574

   At ss the second cycle after the step, which set the old figure, now reads 1.90 ps
   against the model's 2.17 (0.55 against 2.19 before), and the figure is set by the step's
   own cycle. At ff the deck does not settle to one lock point (below), and the figure is set
   by the period-two cycle in the tail.

Two resting points at ff and the time step
   The detector bench's zero schedule at ff (trim 31, range 0, the filter held at 0.35 V)
   gives the charge of each comparison against the net width, from about -3 to +2 ps, where
   UP and DN swap order at zero net width. Each run below changes one simulator setting of
   the same deck (``python3 -m benches.detector_bench --schedule zero`` with the named
   option, build/detector/ff/zero-2, zero-1, zero-0.5 and the like):

   .. list-table::
      :header-rows: 1

      * - Setting
        - Charge against net width
        - Step at the swap (aC)
        - CPU-minutes
      * - 0.5 ps step
        - one straight line, 19 to 20 aC a ps, from -54.7 aC at -2.80 ps to +41.7 aC at
          +2.22 ps
        - 0.38
        - 25.7
      * - 1 ps step
        - the same line within about 5 aC
        - 9.32
        - 15.0
      * - 2 ps step, as deck L
        - not monotonic: -20.2 aC at -1.34 ps, -34.1 at -0.19, -31.1 at +0.09, +41.1 at
          +1.14 and +15.9 at +2.16; about 30 aC (1.5 ps of Icp) either side of the line
        - -30.47
        - 9.4
      * - 2 ps, trtol 1 in place of 7
        - the same as 2 ps to the printed digit, since the 2 ps bound sets the step
        - -30.47
        - 9.4
      * - 2 ps, xmu 0.4 and 0.3 (damped trapezoidal rule)
        - not monotonic (+26.8 aC at +0.38 ps, then +1.5 at +1.10 with xmu 0.4)
        - 12.41 and -55.08
        - 9.6 and 9.8
      * - 2 ps, Gear
        - not monotonic (+48.2 aC at +0.98 ps, +33.6 at +1.46)
        - 10.34
        - 9.7
      * - 1 ps, Gear
        - monotonic within about 3 aC, 5 to 9 aC below the 0.5 ps line
        - -8.98
        - 14.9
      * - 2 ps with breakpoints every 1 ps from 40 to 240 ps after each ref (``--fine 40,240,1``)
        - one monotonic curve within about 5 aC of the 0.5 ps line
        - 2.05
        - 12.2
      * - the same with breakpoints every 2 ps
        - monotonic, up to 9 aC below the 0.5 ps line on the DN side
        - 0.26
        - 11.4

   At tt and ss the same schedule at 2 ps stays monotonic: within about 9 aC of the 0.5 ps
   line at tt (27.8 aC a ps there) and within a few aC at ss (47 aC a ps), with steps at the
   swap of 0.49 and -1.44 aC, against 0.01 and 0.16 aC at 0.5 ps (build/detector/tt and
   ss/zero-2 and zero-0.5, 9.1 to 9.5 CPU-minutes at 2 ps and 24.7 and 26.0 at 0.5 ps).

   The charge's dependence on the order of UP and DN is therefore the 2 ps step's: where the
   PFD's and pump's edges fall on the step's grid moves with the lead, and the charge with it.
   The circuit at a 0.5 ps step has one continuous charge curve with no step at the swap, so
   nothing in the circuit is mended for it, and the model carries no step.

The loop at ff in a period-two cycle: three recorded attempts
   Attempt 1. With the mends above, deck L at ff at 2 ps (``python3 -m benches.loop --step`` at ff, by
   hand on the circuits of df30763, build/loop/ff/lead-ff-2e-12, 2 ps) settled into a
   period-two cycle in its lock window: errors of -1.78 and +0.33 ps in turn from
   comparison 18 on, net widths of -2.56 and -0.50 ps, and vctrl moving -57.7 and +43.5 uV
   in turn. The comparison at +0.33 ps raised vctrl although DN was 0.5 ps the wider, which
   is the 2 ps step's stretch of the charge curve above, with a local slope about three
   times the curve's. The lock window's fit gives an alternating root of -0.999 and lock
   wander of 2.22 ps, against 1.0; step_error_pct read 24.87 %.

   Attempt 2. The same deck at 1 ps (lead-ff-1e-12, by hand, 2 ps elsewhere unchanged) was still
   pulling in through its lock window, from -0.65 to +0.18 ps, with an alternating component
   that grew (root -1.14, wander 1.16 ps), and after the step it rang at fref / 2: +7.67,
   -6.41, +6.22, -3.39, +4.89, -1.62, +3.65 ps (step_error_pct 35.5 %). A 1 ps deck L also
   takes about 47 CPU-minutes at ff, over the 30 minutes a corner within which the
   specification allows one transistor run.

   Attempt 3. Deck L at 2 ps with a source whose PWL corners, ngspice breakpoints, fell every 1 ps from
   60 to 260 ps after each reference edge at ff (the detector bench's --fine above, in the
   loop bench; build/loop/ff/fine-ff, by hand): 162,006 time points against 116,454 and
   2214 against 1640 s of analysis. It cycled in bursts in its lock window (-1.38 and +0.64 ps
   in turn from comparison 33, wander 2.08 ps, lock-window alternating root -0.65), rang after
   the step (+7.05, -5.18, +4.98, -2.41, +3.54 ps) and read step_error_pct 20.73 %, roots
   0.171 and -0.729. The windows were taken out again.

   So the cycle is not the time step's alone: the ring's memory of the injected period brings the loop at ff to
   the edge of a period-two instability, as the review's T8 found with the sampler removed,
   and the 2 ps step's charge curve takes it over. Which mend moved the ff loop there was not isolated: main before the sampler's mend
   stopped in its ff start-point run (above), and a run of the tree before the detector
   mends was stopped before its deck L ended. The ring's memory is the next repair; until
   then the rows lock and model_agreement at ff stay in signoff/pending with these figures.

Lock flag on a gross slip
   Lock falls on the second of two phase flags in a row while it is high, with LOSS.slip and
   no search or lost of its own; lost keeps its 8-in-16 rule (datasheet, Lock definition,
   with the logic bench's cases). On transistors, the ff gap deck on the circuits of
   df30763 (``MDLL_CORNER=ff python3 -m benches.loop --gap 30,2 --start 3,0,31,0.34646``,
   build/loop/ff/gap-ff, 27.6 CPU-minutes) raised lock at comparison 23. The two missing
   edges held DN for 8.04 ns and took vctrl from 0.3532 to 0.1738 V; the next comparisons
   had a ref_q with no fb_q, flagged at 32 and 33, and lock was low at 34, on the second
   flag's cycle. lost followed at 41, with the loop pairing ref alone and fb alone in turn,
   which the pump's bound on an unpaired comparison is still to end. Before the gap the same
   deck sat in the period-two cycle of the ff deck L below (-1.78 and +0.36 ps in turn),
   with no phase flag.

Runs that ngspice stopped
   Two runs of the loop bench stopped with "timestep too small": the free-running start-point
   run at ff, band 3, vctrl 0.3363 V (``--start 3,0,31,0.35632``) at 5.069 ns, and the ff gap
   deck (``--gap 30,2 --start 3,0,31,0.34646``) at 157.077 ns, four cycles after the gap. The
   message names node ref_in, whose source edge sits at that moment, but the node that runs
   away is the sampler's pair drain on the fb side (xfb). The sampler decides on ref's
   edge; when ref wins, outref falls, the fb latch NFET (gate outref) turns off and xfb,
   precharged to vdd, is left with no path until fb rises. fb then rose 19 to 32 ps after ref,
   its 12-fin input pair coupled xfb above the supply and emptied it within one 2 ps step.
   Decks of the same start, each changing one thing (build/loop/ff/bch-iso and bch-gapiso of
   the earlier runs): with the sampler replaced by its input load, with the hold latch's arm
   tied off, with fb moved 10 ps later, or with 1 fF on xfb, both runs went through; a keeper
   resistor on the latch output, or no hold latch, stopped at the same moment; KLU let the free
   run through but not the gap deck; Gear integration moved the ring's period by 0.22 %, and
   removing xfb's precharge moved the stop. Fix: a 1-fin PFET from each pair drain to vss,
   gated by the other side's output (spice/sampler.sp, Ndis_xfb and Ndis_xref), which drains
   the losing side's drain once the other output falls and stops a threshold above vss, so it
   cannot turn the losing latch NFET back on; the precharge is unchanged. The sampler bench
   (``MDLL_CORNER=X python3 -m benches.sampler_bench``) read offsets of 0.1875, 0.06 and 0.1875 ps at tt, ss and ff against 0.1875,
   0.1875 and 0.3125 ps before (build/sampler/CORNER/samp-CORNER and samp-before-CORNER); the early
   output's delay moved by under 0.02 ps at every corner. tests/test_free_running.py runs the
   core free from five control voltages across the window at tt, ss and ff past the second
   reference edge: before the fix it stopped at ff, 0.3675 V; after it all 15 decks ran
   through (9.0 CPU-minutes, two runs at a time). Main before the mend (a0ac574) stopped
   the same way at ff in the loop bench's own start-point run, at 0.3664 V and 5.075 ns
   (build/loop/ff/att-nosamp); with the mend the ff gap deck ran to its end (below).

A gap verdict without lock
   ``--gap 22,2`` at ss printed lock_fell = 1 and exited 0, though lock had not yet risen
   (lock_before_gap = 0): since lock rises after 16 clean cycles, at comparison 24 or 25, a gap
   at comparison 22 or 24 came before it. The gap bench now fails unless lock was high
   before the gap, and make gap1 removes the edge of comparison 28. tests/test_reference_gap.py
   reads the verdict on a table where lock never rose.

Block benches sized to their figures
------------------------------------

The model command and the loop bench's calibration each run the same four block benches
through the corner's netlist, since benches share no results: the pump bench's window
middles, leakage, presets and clear, the ring bench's 40 points, the counter bench and the
sampler bench. The model command runs them in their whole form and prints every plan budget
they carry. The calibration runs only what the fit reads. Every run below used
``MDLL_SPICE_RUNS=2``, and each ngspice run's CPU was read by /usr/bin/time around it.

.. list-table:: CPU at tt, before (0cff3da) and after the cuts
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - ring bench (signoff sim, ring)
     - 78
     - 78 (unchanged)
   * - divider bench (signoff sim, divider)
     - 61
     - 61 (unchanged)
   * - model bench (signoff sim, model)
     - 896
     - 1031, with the same decks 6 to 30 % slower
   * - calibration's block benches and fit (block_figures with full=False)
     - 875
     - 800, with the same decks 1.5 % slower

The host was shared with other simulations, and a deck that did not change took 6 to 30 %
more CPU in the model bench's later run (the pump's window middle of range 0 105 s against
111 s, the kit-loaded N = 14 counter case 73 s against 93 s), so the runs removed are the
measure of the cut. Before the cuts the calibration's ngspice runs were the pump's four
window middles (475 s), its clear, leakage and presets (40 s), the counter bench (198 s),
the sampler bench (78 s) and the ring bench (67 s), with about 18 s for the model's build.
The calibration now leaves out the counter's N = 20 case (31 s) and the remaining two thirds
of its pattern run (36 s against 12 s), and the sampler runs a shorter cycle in both forms
(78 s against 49 s at the same load). The calibration costs about 13 CPU-minutes a corner
and the model bench about 14.5, against the plan's 6 each. The pump's window middles alone
take about 8 CPU-minutes in either form.

Resolutions
   Each cut was checked by running both forms at the same corner and comparing every figure
   against these resolutions. A ring frequency is read to 0.04 %, the bound of the ring
   bench's own settling check, and a duty cycle to 0.001 %. The pump currents are read to
   0.05 %, which moves the model's bandwidth by under 0.01 MHz. A pump offset is read to
   0.03 ps, a tenth of the trim step that takes it out, and the trim step and its reach to
   0.002 ps and 0.05 ps. The sampler's offset is read to its search's 0.125 ps and its
   delays to 0.05 ps, as in the time-step check above. The counter's sel delay and margins
   are read to 0.05 ps, the qualifier skew to 0.01 ps and the window to 0.001 of a period.
   The model's bandwidth is read to 0.05 MHz and its lock time to 0.01 us, and the
   calibrated state (band, range, trim and vctrl), from which deck L starts, must not move
   at all.

Counter bench in the calibration
   The fit reads the sel delay, the qualifier skew and window, and the ring's memory. The
   kit-loaded N = 14 case gives the first three and the N = 12 memory case the last; the
   N = 20 case gave a sel delay of 32.954 ps and a window of 0.7243 of a period at tt
   against the N = 14 case's 32.954 ps and 0.7241, and 43.625 ps and 0.7119 at ss against
   43.636 ps and 0.7118 (24.862 ps in both at ff), so leaving it out moves the fit's sel
   delay by 0.011 ps at most. The pattern run places the two cases from its first 14 and 12
   periods, so in the calibration it stops after 17 periods in place of 46. Both cases'
   decks came out identical to the longer form's, and every figure that both forms print
   matched within 0.011 ps (the sel margin before the ring's own edge, which the N = 20 case
   had set 0.011 ps lower). The period pattern, the N = 20 case, the fastest ring and the
   stall run stayed in the model command until that too was cut to the fit's cases (Cost of
   the block benches); they are now ``make counter``.

Pump bench codes, tried and backed out
   The fit reads each range's UP and DN currents, trim step (codes 0 and 63) and offset
   (code 32), so the calibration was tried with the reference range's codes read as the
   other ranges read them (0, 63, then 32), which saves about 50 s of range 2's run. The
   offset at range 2 then read 0.574 ps against 0.596 at tt, 0.783 against 0.771 at ss and
   0.290 against 0.339 at ff, and DN at range 2 0.14 % lower at ff. Code 63 then follows
   code 0 in place of code 48 and code 32 comes 22 ns earlier; which of the two moves the
   readings has not been isolated. The model fitted from the shorter form kept band, range
   and trim at every corner, and its bandwidth moved by 0.011 MHz at most, but the offset at
   ff moved beyond its 0.03 ps, so the calibration reads every code again. The calibration's
   form with that cut took 722 and 675 CPU-seconds at ss and ff.

Sampler cycle
   The sampler bench's cycle went from 2 ns (half the reference period) to 1.2 ns: the
   offset at tt read 0.1875 ps against 0.1925 ps, on the same decisions, and the delays and
   slews moved by under 0.001 ps. ``make sampler_long`` runs the 2 ns cycle.

Pump marks, tried and backed out
   The pump bench marks 330 ps around every input edge and control step with breakpoints 2
   ps apart. ngspice shortens its step after each breakpoint, so these spans run at about
   0.45 ps a step and hold 14,000 of the 15,200 time points of a window middle. With the
   marks 4 ps apart (steps of about 1 ps, all under 2 ps) the window middles cost 40 % less,
   but every UP current read 0.6 to 0.9 % low, the offset at range 2 0.039 ps low and the
   trim step 0.9 % high. With the 4 ps marks only on the controls, the clears and the
   falling edges, UP and DN moved by 0.1 % (2 aC more in the first comparison after
   pfd_reset's release) and the smallest trim step between codes by 0.031 ps. With them only
   on the clears of paired comparisons and the falling edges, every figure stayed within
   0.0001 of its old value but the runs cost only about 1 % less, since the kit flip-flops'
   own switching sets the step there. The marks were left as they were.

Lock detector leaves at the corners
   The leaves' trip and clear figures stay typed at tt in tests/cases/blocks_tt.toml and are
   not measured inside the model command, against about 1 CPU-minute a corner for all three.
   Each bench was run alone at tt. The phase check bench ran over 6 CPU-minutes before it
   was stopped (62 ns of the PFD and its kit flip-flops at 2 ps). The reference timer's
   bench took 61 CPU-seconds and read a trip of 13.459 ns and a clear of 0.057 ns, the typed
   13.46 and 0.057 ns. The window comparator's bench took 240 CPU-seconds and read trips of
   0.54264 V and 0.14979 V, the typed figures, and it stops at ff (time step too small).

Rerunning a row
   A fault in a block that the fit reads (a pump mirror that doubles Icp, for example)
   reruns the model command at every corner, about 15 CPU-minutes each; no shorter deck was
   added. The model command and the calibration now run the same form of the block benches
   (Cost of the block benches).

Runs at the three corners
   After the cuts the ring, divider and model benches ran once at each corner under sign-off
   (``signoff sim signoff/mdll.toml BENCH --corner C``, two ngspice runs at once), and the
   model bench of 0cff3da ran at the same corners from a copy of that commit. The ring and
   divider benches did not change, so their one run at each corner stands before and after.

   .. list-table:: CPU of each bench (s), from the run folder's ledger
      :header-rows: 1

      * - Bench
        - tt
        - ss
        - ff
      * - ring
        - 78
        - 72
        - 56
      * - divider
        - 61
        - 68
        - 57
      * - model, 0cff3da
        - 896
        - 816
        - 786
      * - model, after
        - 1031
        - 963
        - 908

   The model runs after the cuts met a busier host: the decks common to both forms took
   about 20 % more CPU at ss and ff (the pump's window middle of range 0 95 s against 120 s
   at ss), while the sampler's six runs took 61, 62 and 56 s against 76, 68 and 66 s at tt,
   ss and ff. The ring bench read 2.043, 1.886 and 2.782 GHz lowest, 9.240, 7.689 and 11.56
   GHz highest, overlap of the narrower band 67.27, 38.11 and 78.53 % and of frequency
   32.64, 12.26 and 43.38 % at tt, ss and ff, and the divider's duty over its 21 runs 49.90
   to 50.49, 49.98 to 50.84 and 49.76 to 50.20 %. The model bench printed the same 157
   figures before and after, and all but the sampler's were equal to the last digit: lock
   4.41 us at every corner, bandwidth 7.319, 6.950 and 5.514 MHz, g 0.1605, 0.1584 and
   0.1099, alternating root -0.315, -0.129 and -0.614, on band 2 range 1 trim 30, band 1
   range 2 trim 27 and band 3 range 0 trim 31. The sampler's offset read 0.1875 ps against
   0.1925 at tt, 0.1875 at ss in both and 0.3125 against 0.3150 at ff, and its delays and
   slews moved by under 0.001 ps.

Cost of the block benches
-------------------------

Every ngspice run now leaves its own CPU seconds in run_cpu.txt beside its log: the run is
reaped with wait4, whose rusage is that child's alone, so runs side by side in one bench
are told apart. The ledger at the end of .ci/run adds a line for each bench and corner with
its runs grouped by the block bench that holds them, largest first. All runs below were by
hand, the pump bench in the loop model's form (window middles, leakage, presets and clear)
with two ngspice runs at once, unless named otherwise.

Where the model command's CPU goes
   At tt under sign-off (``signoff sim signoff/mdll.toml model --corner tt``, circuits of
   21c27ed) the model command took 828 CPU-seconds, 803 of them in ngspice: the pump's four
   window middles 149, 93, 92 and 91 s (range 2 reads seven trim codes), its clear 24 s, the
   counter bench about 235 s (kit-loaded N = 14 case 69 s, memory case 49 s, pattern 34 s, N = 20
   case 31 s, stall run 13 s, fastest-ring cases 20 s, six short free runs 18 s), the ring
   bench 66 s and the sampler bench 49 s. The window middle of range 0 ran 15,233 time points
   in 30 ns (6.1 ms a point), 8,023 of them under 0.5 ps: after each breakpoint of the 2 ps
   marks ngspice restarts at a tenth of the gap and at first order.

Pump bench time step, against a fine reference
   Each form below changed one thing in the window middles and was compared with the marks
   2 ps apart (CPU-minutes of the pump bench's loop-model form at tt, ss and ff).

   - Marks 3 ps apart: 5.24 against 7.19 at tt, the offset at range 2 0.12 ps lower and the
     smallest trim step 0.08 ps lower. Marks 4 ps apart: 4.42, 5.04 and 4.86 against 7.19,
     8.23 and 8.08, but the offset at range 0 read -0.308 against 0.566 ps at ff. Marks 6
     ps apart: 3.21 at tt, DN 1.4 % low.
   - ref_clk's fall on the falling edges' 80 ps span in place of 330 ps: 6.04 and 6.02
     against 7.19 and 8.08 at tt and ff with every figure within 0.004 ps, but at ss the
     window middle of range 0 stopped with "Timestep too small" (node t0) 100 ps after a
     clear. Rising edges on a 200 ps span as well: 5.28 and 5.09 at tt and ff, and at ss a
     stop 220 ps after a ref edge. With the clear's span at 200 ps the runs saved almost
     nothing.

   The runs from here on read range 2 at codes 0, 63 and 32 alone and marked ref_clk's
   falls over 200 ps, both in the form tried and in the marked form it is compared with.

   - reltol 1e-3 in place of 1e-4: no saving (6.67 against 6.55 at tt), offsets within
     0.01 ps.
   - No marks and a 2 ps step throughout: 6.79 at tt, and the offsets at ranges 0 to 3 read
     0.486, 0.690, 0.785 and 0.717 ps against 0.180, 0.431, 0.574 and 0.549 with the marks,
     UP 0.5 % high. Comparisons every 2 ns with ref_clk high for 0.9 ns and the same 2 ps
     step: 4.72, 4.90 and 4.81 CPU-minutes (28 % less), offsets as with the plain 2 ps step
     (0.601, 0.738, 0.775 and 0.662 ps at tt).
   - A 0.5 ps step throughout and no marks, as the reference (22.8 CPU-minutes at tt): offsets
     0.113, 0.396, 0.566 and 0.558 ps and UP 19.39, 26.97, 38.22 and 53.07 uA, against 19.39,
     26.96, 38.20 and 53.04 uA with the marks. The marks follow the reference within 0.07 ps
     and 0.1 %, the plain 2 ps step does not, so the marks stay.
   - ``.option bypass=1`` on the window middle of range 0: 92.2 s against 89.6 s, the same
     time points.

   A first try of the 2 ns form patched the bench's module while two runs built their decks
   at once, so some runs kept their marks; its figures were set aside, and the runs above
   rewrote each deck on its own.

Pump bench codes, the cause isolated
   With the reference range read at codes 0, 63 and 32 alone (Pump bench codes, tried and
   backed out), code 32 comes 22 ns earlier and code 63 follows code 0 in place of code 48.
   A run at ff that kept each left-out code's time as a quiet wait, so that codes 63 and 32
   and every later event fell at the same times as in the whole form, read the offset at
   range 2 at 0.290 ps, as without the wait, against 0.339 ps in the whole form, and the reach
   to code 63 at 9.998 ps against 9.545 ps (9.672 without the wait). The time of the reading
   does not move it; the code before it does. The other three ranges read code 63 straight
   after code 0, so their trim steps carry the same history (at range 2 the step read 0.3107
   ps after the wait against 0.3041 ps in the whole form). The calibration keeps every code.

Model command on the fit's cases
   The model command now runs the counter bench in the calibration's form, the cases the fit
   reads, and the whole counter bench is ``make counter``. No row reads the figures that
   moved out. By hand (``make counter CORNER=C``, two ngspice runs at once) the whole bench
   took 4.21, 3.93 and 4.46 CPU-minutes at tt, ss and ff and read no count error at any
   corner: sel delay 32.37, 42.51 and 24.83 ps, sel margins before the ring's own edge 25.41,
   31.77 and 17.93 ps and before fb falls 26.65, 19.51 and 30.31 ps, period pattern 0.178,
   0.195 and 0.206 ps, and the fastest ring 6.03, 6.05 and 6.00 GHz. The N = 20, fastest-ring,
   stall and longer pattern runs cost 1.5 CPU-minutes a corner.

Start point and start-up of deck L
   The loop bench's start point took one pair of free-running core runs at tt (36.7 and 37.2
   CPU-seconds, vctrl 0.4121 V from the model's 0.3960 V). The pump's balance amplifier
   starts from its rail after the supply ramp, which is why deck L launches 17 ns in. A core
   deck held for 20 ns at tt (band 2, vctrl 0.396 V) showed the replica about 380 mV below
   vctrl until 8 ns and 1.4 mV off at 16 ns. With the compensation node started at its operating
   point less vdd (0.354 V less 0.7 V, from an operating point of the pump alone at that
   vctrl), the replica was 13.6, 2.5 and 0.27 mV off at 5, 8 and 12 ns, but by 0.5 ns vctrl had
   fallen 17.4 mV from its start against 6.0 mV. A launch 8 ns sooner would save about 4,000 time
   points, 0.85 CPU-minute a corner, and would move deck L's start; it was not taken.

Two-run form of the closed loop
-------------------------------

A loop bench in the specification's two-run form was built and run once in its sign-off form
at tt, and is not in this release: it cost more than the single deck L and missed the lock
row there (below), so sign-off keeps deck L as one run on transistors, with its step at
every corner. The settling run started the loop 26 ps fast and ran 40 comparisons with the
ring, edge mux and select counter replaced by one behavioural block, while the reference
buffer, PFD, pump, trim DAC, filter, sampler, phase check, window comparator and reference
timer stayed on transistors and the trim and lock logic acted in d_cosim as in deck L. Its
first comparison gave loop.start_error_ps, and it ended on the settled trim code, vctrl and
detector offset (the mean of its last three comparisons). The transistor deck was deck L's
netlist started from that state: the trim preset to the settled code and vctrl refined by the
free-running core runs so that its first comparison would land on the settled offset. It ran
4 lead-in comparisons, the 16-comparison lock window, the comparison that carries the +20 ps
reference step and 16 more.

Behavioural ring and counter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The behavioural block integrated the ring's frequency into a phase theta, counted in ring periods from
the last injected edge, and fb rises at every whole theta. The frequency is the model's fitted
tuning curve of the chosen band at the corner (fit.ring_ghz, the monotone cubic through the
ring bench's table), passed as a 141-point table over the supply. At each injected reference
edge theta restarts from the edge, delayed by the ring's memory c + a (1 - exp(-d / tau)) with
d clamped to the span that the counter bench measured, and a launch from hold has no memory,
as in the model. The qualifiers open at theta = N - 0.25 and, from the reference edge on, stay
as they were taken there for the longer of the counter's sel delay and qualifier window (145 ps
at tt), and fb_q's RC delay carries the counter's qualifier skew.
theta keeps its old count until 0.3 of a ring period after the reference edge, in the middle
of fb's high phase, and is then moved to its new count, so an own edge that comes after the
reference still reaches fb and the PFD. fb shows only the ring periods around the reference
edge (theta from N - 1.25 to 0.75 of the next count) and rests low between, since the sampler
is its only transistor load and decides on the reference edge. Its edges come from a tanh of
the phase through 1 kohm, about 12 ps from 10 to 90 % at 5 GHz, and ref_q and fb_q leave
through 5 kohm and 1 fF.

Failures met while the settling run was built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow first comparison
   The first settling run at tt (build/loop/tt/s1) read +29.5 ps at its first comparison in
   place of about -26 ps, and its next seven comparisons swung between -128 and +34 ps before
   the loop pulled in. vctrl falls from its .ic while the supplies ramp (from 0.3992 to 0.3935 V
   within 0.1 ns, then flat), so the ring ran 1.2 % slow. The settling run now reads that fall
   from the first 1.5 ns of the same deck and raises the .ic by it (6.25 mV at tt). The same run
   showed theta losing 0.02 of a period at every fall of ref, where the switch fired again as
   its timer fell back through the window; the switch now needs ref high. A residue of the held
   state after the launch slowed the first period by about 0.1 %, and it is now taken through a
   threshold.

Cost of the settling run
   At a fixed 2 ps step the first run cost 9.6 ms a time point and 1,052 s for 52 reference
   periods (109,887 points), against the 5 CPU-minutes aimed at. With a longer step ngspice
   stopped with "Timestep too small": at 10 and 20 ps within 0.55 ns of the launch while fb
   swept the sampler's inputs in its evaluation phase, and, with fb shown only around the
   reference edge, as fb rose 0.2 ns before the reference. Breakpoints every 2 ps around the
   reference edges, as the pump bench uses, kept the 20 ps deck running but cost about 4.5
   points every 2 ps, since ngspice restarts with a small step after each, so a period still
   took about 2,600 points. The settling deck therefore steps at 2 ps throughout, like deck L,
   with fb shown only around the reference edge and 40 comparisons.

Newton failure at the second injection
   The first sign-off runs of the settling deck at 2 ps stopped with "Timestep too small" at
   25.11, 25.11 and 25.06 ns at tt, ss and ff, at the switch of the first injection after the
   launch. theta moves by about 20 periods within one or two steps there, and fb and the
   qualifiers, which read theta, swept through every edge of a period between Newton
   iterations. fb is now held high and the qualifiers closed over a span wider than the switch,
   and the same tt deck ran through its first three comparisons (build/dev/tt/fix1). That run
   also showed the tuning curve's pwl reading only its first 33 of 141 points, so the ring ran
   at 4.1 GHz and missed every other injection; the pwl now takes every point. A
   behavioural check of the block alone at tt (ideal reference, vctrl 0.3993 V, 5.0335 GHz)
   read -24.66 ps at the launch's comparison and -21.61 ps after, as the memory predicts.

DN held for a whole cycle at ss
   With the qualifiers closed 54 ps after the reference edge, the first sign-off settling run
   at ss (build/signoff.ss) compared -27 ps at its first comparison and then held DN until the
   PFD's clear, so vctrl fell from 0.309 to 0.238 V in that cycle, the ring slowed past the
   qualifier's opening and every other injection was missed (20 comparisons in 40 periods).
   ref_q was a pulse of about 50 ps, which the kit flip-flop at ss did not take. The qualifiers
   now stay open for the counter's own qualifier time, 145 ps at tt, as in the circuit.

Start point at ff
   In the same run at ff the settling ran through (first comparison -28.33 ps, settled at
   -1.50 ps with trim 30 after one move from 31, vctrl 0.3471 V), but the first free-running
   core run of the start point (band 3, vctrl 0.3671 V) stopped with "Timestep too small" at
   5.069 ns at a 2 ps step, at the second reference edge. A 2 ps deck L at ff had stopped the
   same way before (Time step of the transistor decks), so the transistor decks at ff stay at
   1 ps. The comparison of 1 and 2 ps at ff asked for in the plan was therefore not run.

Sign-off run at tt
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/mdll.toml loop --corner tt`` on the two-run bench (build/signoff.tt, before
the qualifier change above, which touches only the behavioural block) took 46.3 CPU-minutes:
about 15 for the calibration, 10.3 for the settling run (92,698 points at 2 ps, 6.6 ms a
point), 1.2 for the start point and 20.1 for the transistor deck (84,263 points, 14.3 ms a
point). The settling run (schematic blocks with the behavioural ring, fitted band 2, range 1)
started at -23.53 ps, decayed by about 0.8 a comparison and settled at -0.57 ps with trim 29
after one move from 30 at comparison 38, vctrl 0.3965 V; its roots were 0.77 and -0.12. The
transistor deck (schematic, trim preset 29, vctrl 0.4087 V) read -4.16 ps at its first
comparison, 3.59 ps short of the settled offset against the 1 ps aimed at, and then settled
towards +0.5 ps, not -0.57 ps: the two runs' offsets differ by about 1.1 ps and their launches
by about 3.6 ps, neither yet traced. Its lock window therefore still held the settling tail
(-1.01 to +0.50 ps, root 0.93 with no alternating mode), and lock wander read 1.51 ps against
1 ps, missed. Lock rose at comparison 4 and stayed high through the step (lock_at_step 1, no
fall, lost never set, no phase or window flag). dj 1.41 ps, spur -72.7 dBc, power 0.272 mW,
injected cycle less the others -1.24 ps, sampler-input offset 0.17 ps and step error 13.5 %
(met). After the step the errors read -19.50, +6.66, +1.12, +3.26, +2.25, +2.15 and then decayed
by about 0.9 a comparison; the fit gave roots of 0.936 and -0.215 with 0.32 ps rms, so the
first cycles after the step are not a clean second-order response. The trim moved from 29 to
30 before comparison 34, 13 comparisons after the step.

The qualifier change was checked at ss and ff by the settling run alone, by hand from
calibrations saved at each corner (``--calibration ... --settle-only``, build/loop/ss/settle2
and build/loop/ff/settle2): at ss the first comparison read -24.18 ps and the run settled at
-0.52 ps with trim 26 (one move from 27), vctrl 0.3039 V, in 665 s; at ff -28.33 ps, settled
at -1.74 ps with trim 30 (one move from 31), vctrl 0.3471 V, in 660 s. At ff a step of +0.17 ps
at comparison 24, with no trim move, appears in both ff runs and has not been traced. The
transistor decks at ss and ff, and so the ss and ff sign-off figures, were not run.

Faults
------

Three faults are planted by sign-off, each from a patch in tests/faults/ applied to a copy of
the project, and each must turn its row from met to missed. Every figure below was printed by
``signoff sim signoff/mdll.toml BENCH --corner C`` in a scratch copy of d2ca2ab with the patch
applied, and the CPU is user plus system time of that command. The clean figures are those of
the clean-clone CI of c351fd3 unless named otherwise.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Clean (tt, ss, ff)
     - Faulted (tt, ss, ff)
     - CPU-minutes (tt, ss, ff)
   * - divider_pullup_one_fin
     - divider's state-node pull-up Np4 at 1 fin in place of 4
     - duty_high, at most 52 %
     - 50.49, 50.84, 50.20 %
     - 53.98, 55.53, 52.96 %
     - 0.92, 0.91, 0.79
   * - pump_diode_halved
     - charge pump's scaled sink diode Nns at 8 fins in place of 16
     - bandwidth, 2 to 10 MHz
     - 7.32, 6.95, 5.51 MHz
     - 15.82, 14.67, 10.50 MHz
     - 13.74, 12.41, 12.57
   * - bad_n_without_reset
     - the refused-NDIV flag bad_n left out of the register file's reset
     - reset_unknowns, at most 0
     - 0 (no corners)
     - 13
     - 1.87

Together they cost 43.2 CPU-minutes on this host, 38.7 of them in the model bench. In the clean-clone
CI of 9cc7e2a sign-off planted all four faults (these three and the flow's) and each was caught:
duty_high 55.53 % at ss, bandwidth 15.82 MHz at tt, reset_unknowns 13 and hold_slack_fast
-0.0901 ns, in 53.8 CPU-minutes together; in that of 78d5214, with the flow's output loads
counted from the core's gate fins, the same figures but hold_slack_fast -0.0896 ns, in 54.5
CPU-minutes. The divider
and pump figures come from the schematic, the bandwidth through the loop model fitted to the
schematic block benches at the corner, and the logic figure from the RTL.

Divider pull-up
   With Np4 at 1 fin, y rises late after the divider's clock, so q and clk_out fall late while
   the rising path is untouched. In the nominal deck at tt, read edge by edge over three clk_out
   periods, y rose 18.9 ps after the tap's rising edge against 10.8 ps, q fell at 28.2 against
   16.9 ps and clk_out at 61.5 against 49.8 ps, while y fell at 7.4 against 7.7 ps and clk_out
   rose at 49.1 against 49.6 ps. clk_out was high for 212.8 of 400.0 ps against 200.6, a duty
   of 53.21 % against 50.14 %, the same in every period. The row is missed at every corner,
   by 0.96 % at ff, where the clean margin is smallest.

   The probe before it, Np6 at 1 fin, gave nominal duties of 48.17, 47.62 and 48.40 % at tt, ss
   and ff (the same deck, no seeds) and fails duty_low at ss alone, so it was not kept. Other
   slips tried the same way stayed inside 48 to 52 % at one corner or more: Nn6 at 1 fin (51.96,
   52.61, 51.48 %), Np4 at 2 fins (51.02, 51.56, 50.61 %), Nn4 and Nn5 at 3 fins (51.12, 51.55,
   50.80 %), Nn5 at 1 fin (48.73, 48.69, 48.60 %), the keeper Npk as pmos_lvt at 21 nm (48.55,
   48.54, 48.53 %) and the q inverter in the SRAM flavour (48.72, 48.37, 48.88 % for Np6, 51.47,
   52.31, 50.87 % for Nn6). Np6 at 84 nm gave 46.91, 45.41 and 47.82 %, a catch at every corner
   as well.

Pump diode
   With Nns at 8 fins the sink source and its replica mirror eight times the range current in
   place of four, the balance loop raises the up source with them, and Icp doubles on every
   range. At tt the pump bench inside the model command read UP currents of 38.21, 53.05, 74.91
   and 103.34 uA on ranges 0 to 3 against 19.39, 26.96, 38.21 and 53.05 uA in the typed block
   figures (pump bench at tt on 86449cc, whose pump circuits and bench are those of d2ca2ab),
   a ratio of 1.95 to 1.97, while the ring figures (2.043 and 9.240 GHz) and Cf (1.007 pF) stayed
   as they were. The logic chooses the range from the band's gain alone, so the calibration ended
   on the same band and range as the clean run at each corner (band 2 range 1, band 1 range 2,
   band 3 range 0), with trim 27, 37 and 30. The model's g rose from 0.160, 0.158 and 0.099 to
   0.296, 0.294 and 0.157, and its roots read 0.711 and -0.386, 0.706 and -0.160, and 0.841 and
   -0.701. After the 4 ps transfer step at tt the ring took 0.583 of the step in the first cycle
   and 0.010, 0.165, 0.060 and 0.062 of it in the next four. At ff the alternating root
   is beyond 0.5, as it is in the clean model at ff (-0.61), and the bandwidth leaves the window
   by only 0.50 MHz, so tt and ss carry the catch.

   Both rows of the model bench, lock_time and bandwidth, hold every corner, and the model
   command runs every block bench (pump, counter, ring and sampler) whichever block holds the
   slip, so no model row or slip is cheaper to run again than this one. The lock time stayed
   4.41 us at every corner, as in the clean run.

Reset of bad_n
   Icarus starts bad_n unknown, and nothing writes it until an NDIV write, so the status byte's
   BAD_N bit read unknown at each of the reset test's 13 status reads in its 200 cycles (bit 6
   of the status byte, printed at every such cycle in a scratch copy of the test). The other
   figures of the logic bench were those of the clean logic: 4 failures (the listed miss
   ring_div_off), failed search flagged 1, bring-up failures 0. Those run under Verilator, whose
   two-state variables start at 0. The logic bench compiles rtl/ into its own run folder at each run, so the fault needs no
   build step.

The logic's flow
----------------

The logic (mdll_logic and the modules below it) is taken through the stock OpenROAD flow for
the asap7 platform by flow/run.sh, with flow/config.mk and flow/constraint.sdc. Synthesis maps
to the slow Liberty (CORNER = WC), and placement, the clock tree and routing repair against
the slow and the fast Liberty together (CORNERS = slow fast) with 20 ps of setup and hold
margin. The SDC is in ps and fF, with ref_clk at 4000 ps and ring_div at 800 ps, since the
fastest band at the top of the pump's window (11.56 GHz at ff) over N = 12 gives ring_div a
period of 1038 ps in the band search. Both crossings are bounded to one ring_div period of
data path, and the timer applies a derate of 0.95 early and 1.05 late.

The flow bench (benches/flow.py) runs the flow in its run folder and then times 6_final.odb
once with the slow Liberty alone and once with the fast Liberty alone (flow/time_corner.tcl),
each on parasitics extracted from the routing with the platform's RCX rules. The derate is
read back from the timer: the worst register-to-register path of each kind is reported under
the SDC's derate and again between the same pins with the derate removed, and the smaller of
the late stretch and the early shrink is printed, to 0.01 %.

All figures below are from the layout, from ``signoff sim signoff/mdll.toml flow --corner tt``
(build/signoff/mdll.sim.flow), which took 10.0 CPU-minutes (598.5 s) and 5.1 minutes on 3
cores. Its run by hand (``python3 -m benches.flow``, build/flow/tt/main) and ``make flow`` (11.1
CPU-minutes with the drawing, 5.8 minutes) gave the same figures, and ``make flow`` drew
doc/plots/routed_logic.png from that run's 6_final.gds (M2 to M7 shown).

=============================== ============ ============
Figure                          slow         fast
=============================== ============ ============
setup slack (ns)                0.1206       0.4606
hold slack (ns)                 0.0552       0.0163
derate read back (%)            5.00         5.00
=============================== ============ ============

The detailed router left 398, 19, 6 and 0 violations after its four iterations. The logic
holds 2661 cells in 327.33 um2, fill and tap cells left out. All 348 registers map to
DFFASRHQNx1, whose unused set or reset pins are tied high, so the layout also holds 351 tie
cells. The repair after the clock tree found 117 endpoints with hold misses in the two corners
together and inserted 270 hold buffers; the repair after global routing found no miss.

Failures met
~~~~~~~~~~~~

Yosys's slang reader stops on mdll_lock with "multiple asynchronous loads unsupported", at the
quiet flip-flop, which ref_quiet sets and rst_n clears without a clock. Yosys's own reader
builds that flip-flop but cannot read the package import in mdll_logic's header. slang
therefore leaves mdll_lock a black box and flow/read_lock.tcl reads it with Yosys's reader,
after unsetting the localparams that slang hands to the black box as parameters. The RTL is
unchanged.

The flow takes ABC's clock period from the first -period in the SDC with sed and read the Tcl
variable's name, so config.mk gives ABC_CLOCK_PERIOD_IN_PS as 800 ps, the faster clock.

OpenSTA has no -datapath_only on set_max_delay. Its -ignore_clock_latency is used in its place.

In the first trial (flow/run.sh by hand, build/flow/trial/a) the repair after the clock tree
ended with -311 ps of setup slack at reg_rdata[0] at the slow corner. The path starts at the
watchdog's missing flip-flop in the ring_div domain and reaches lock, pfd_reset and STATUS.lock
(reg_rdata[0]) with no synchroniser, as intended, since ref_clk stops in a reference gap. The
crossing's max delay still took the port's 800 ps output delay off its 800 ps bound. These three
ports now have their own max delay of one ring_div period beyond the output delay, and the
repair found no setup miss after that.

The first SDC loaded every output with 2 fF. preset[0] and preset[1] drive the loop filter's
preset switches in the analog core directly, 338 and 114 gate fins, about 35 and 12 fF at
0.103 fF a fin (the kit's INVx1 in the TT Liberty, 0.62 fF over 6 fins), so the timer saw a
fifteenth of their load. The cause was a load chosen before the core's netlist was counted.
analysis/gate_load.py now counts the gate fins that each of mdll_core's logic pins reaches
through every level of spice/, and tests/test_gate_load.py fails unless each output's set_load
covers its fins at 0.103 fF plus 1 fF of wire (it failed with preset[0] at 30 fF). The SDC
gives 40 fF to preset[0], 15 fF to preset[1] and 3 fF to the rest (at most 16 fins, band[2]).
With these loads ``signoff sim signoff/mdll.toml flow --corner tt`` on e77587b's tree gave
setup slack 0.1201 and 0.4601 ns, hold slack 0.0553 and 0.0163 ns at slow and fast, derate
5.00 %, 2662 cells in 326.68 um2 and 270 hold buffers; ``make flow`` at e77587b and the
clean-clone CI of 78d5214 printed the same, and ``make flow`` redrew
doc/plots/routed_logic.png. The figures of the table above and the next paragraph are those of
the first SDC, at 85d7507.

Every input but the clocks was driven in the SDC by BUFx2, whose output stage has 6 fins a
side, while the core's flags come from stages of 1 and 2 fins (the sampler's latch, the phase
check's inverter, the window comparator, the reference timer and the select counter's AOI),
so the timer saw their slew too sharp. The cause was a driver chosen for the host's bus and
given to every port. Each flag now has the kit's inverter of its driver's fins, INVxp67 for
phase_err and INVxp33 for the rest, and ring_div, a clock, gets INVxp33 as well. In
``signoff sim signoff/mdll.toml flow --corner tt`` on the tree of the commit that made it the
four slacks and the derate were those of the loads' run (setup 0.1201 and 0.4601 ns, hold
0.0553 and 0.0163 ns, 5.00 %), with 2661 cells in 326.61 um2; report_checks on its
6_final.odb with the slow Liberty gave vc_low a slew of 18.70 ps at the port against 10.53 ps
for reg_we, so the drivers were applied, and the input paths keep more than 800 ps of slack.
The gate-fin count also stops where a traced pin reaches a drain, source or body, a resistor
or any capacitor but a wire's, since its load would then be more than the gates counted; the
core's code pins reach none.

The same review found that vc_low leaves the window comparator from its second stage, with
no output inverter. In ``make window`` at tt on the same tree (schematic, 3.8 minutes of one
core; the bench loads each flag with 1 fF for its synchroniser and ramps vctrl at 5 mV/us with
a 1 ns time step), read edge by edge from window.txt, vc_low rose in 139.8 ns and fell in
89.7 ns from 10 to 90 % of the supply, and vc_high in 5.8 and 3.8 ns. It is not mended here,
since a gain stage moves the trip points and the hysteresis that the window bench and deck L
hold at every corner; it is listed in signoff/pending (window_low_edge) and in the design
review (F9).

The Yosys on this machine keeps the merged Liberty of its abc pass in an on-disk cache,
by default /tmp/yosys-liberty-scl-cache-UID, shared by every run of the same user: the flow
bench, its fault's run in sign-off's copy and ``make flow`` all find there the file that the
first synthesis of the day left (yosys_merged_94c988f2.scl, written at 09:54 and unchanged
after four later runs, which rewrote no copy of their own), outside their own run folders. No
run was seen to fail from it, but it is one file written by one run and open to the next.

Attempt: flow/run.sh pointed TMPDIR at a folder of the run's own, made fresh each time (375c805).
A trial of Yosys with TMPDIR set put the cache there, and ``signoff sim signoff/mdll.toml flow
--corner tt`` with it (9.7 CPU-minutes, 5.0 minutes) gave the figures above and left no cache
in /tmp, as did ``make synth`` through flow/run.sh under ``env -i``. In the clean-clone CI of
375c805, though, the flow bench's synthesis stopped in its first abc pass (4.6, the generic
mapping) at 12:00 and sign-off ended it at its 40 minutes; the fault hold_repair_skipped's run
stopped at the same pass at 12:39. In both, abc had written output.blif, yosys-abc sat in
select on its command pipe and Yosys in a read of its answer pipe, both at no CPU, with no
merged Liberty in the run's temporary folder yet. The CI was stopped there (its log has no
ledger). The same deadlock is described in the OpenROAD flow scripts' issue "yosys-abc
deadlocks ... when invoked via pipe" (#4267), where it came from readline key bindings; there
is no ~/.inputrc in CI's HOME, and which part of the CI's environment sets it off here is not
isolated. The TMPDIR change was taken out again (the commit after 375c805), since the flow had
not stopped in any run without it (the clean-clone CIs of 9cc7e2a and 78d5214, each running
the flow twice, and every run by hand), and the shared cache stays listed in signoff/pending
(flow_liberty_cache).

Layout fault
~~~~~~~~~~~~

tests/faults/hold_repair_skipped.patch leaves out the timing repair after the clock tree and
after global routing (SKIP_CTS_REPAIR_TIMING and SKIP_INCREMENTAL_REPAIR), so no hold buffer is
inserted. In ``signoff sim signoff/mdll.toml flow --corner tt`` on a copy of the project with
the patch applied, at 85d7507 (9.7 CPU-minutes, 5.0 minutes), the layout held 2391 cells and no hold buffer,
the router left no violation, and the hold slack read -0.1495 ns at slow and -0.0901 ns at fast,
so hold_slack_slow and hold_slack_fast missed, while setup (0.1206 and 0.4604 ns) and the
derate (5.00 %) still passed. The fault's entry names hold_slack_fast. The clean-clone CI of
9cc7e2a ran the flow bench in 10.1 CPU-minutes and this fault in 10.0, with the same figures.
The patches' changed lines now say on the line itself that each is a deliberate test bug
(the divider's pull-up and the pump's diode had kept the product's reasons, which the slip
makes false), and the hold patch was remade for config.mk's new comments.
With the output loads counted from the core's gate fins, the same run on a patched copy of
e77587b's tree held 2392 cells and gave -0.1486 and -0.0896 ns of hold slack, setup 0.1201 and
0.4601 ns and derate 5.00 %, and the clean-clone CI of 78d5214 caught the fault with the same
figures in 9.7 CPU-minutes.
