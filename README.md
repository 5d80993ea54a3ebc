# puck-mdll

puck-mdll is a multiplying delay-locked loop that clocks the cores of a many-core
processor. A 250 MHz reference drives a single-ended ring oscillator at N times the
reference (N even, 12 to 20, so 3.0 to 5.0 GHz). Once every reference cycle the
edge-select mux passes the reference edge into the ring in place of the ring's own Nth
edge, so the ring's phase error never builds up past one reference period. A TSPC
divide-by-two gives clk_out at N x 125 MHz with a 50 % duty cycle. The circuits are
hand-written SPICE on the ASAP7 predictive FinFET models for ngspice 45, at 0.7 V and
-40 to 125 C.

```
 ref_in -> ref_buffer -+-ref-> edge_mux -mux_out-> delay_cell -c1-> delay_cell -c2-> tap_buffer -+- fb
                       |         ^   ^ sel           |  cap_bank  |   cap_bank                  |
                    ref_clk      |   |               |            +-> tap_buffer -> divider -> output_buffer -> clk_out
                                 |   +-- select_counter (clock buffer on mux_out, release from c1;
                                 |        ref, fb in; ref_q, fb_q, ring_div out)
                                 +------------------------------- fb ---------------------------+

 ref_q, fb_q, ref_clk -> pfd -> charge_pump (icp_range) + trim_dac -> loop_filter (Cf) -> vctrl -> ring_bias   -> vb
 ref, fb -> sampler -> early                                                           -> buffer_bias -> vleak
 ref_clk -> pump_bias (switched capacitor, Csc vdd fref / 4) -> pb -> charge_pump, trim_dac
 ref_clk, early, ring_div -> mdll_logic (registers, sequencer, band search, trim, lock) -> codes, lock
```

The delay cell is a common-source NFET with a PFET load. The load's gate comes from an
inverting bias (vctrl up, vb down, ring faster) that a diode-connected NFET, one tenth of
the main NFET, clamps so the load never cuts off at low control. The clamp's source sits on
the bias's degeneration resistor, so the load current at the window bottom is set through
that resistor rather than by two device drops across the supply, and the slowest band stays
below 3.0 GHz when hot. Each cell drives a tap
buffer whose output common mode is held by a leaking NFET fed from a separate replica
bias. A 3-bit capacitor bank on each cell output selects the band (code 0 fastest). The
cell, its clamped bias and the leaking buffer follow the master's thesis on the design of
high-performance LC-tank and ring VCOs (sections 4.3, 4.4.1 and 4.4.2).

The select counter is clocked through one gate of its own on mux_out and releases sel from
the first cell's falling output, so its release follows the ring period. The edge mux is
NOR-NOR, so that sel's release moves no node of the mux. The pump has four current ranges,
which the logic chooses from the band's gain measured by the band search, and a replica
balance loop that holds through long pull-in pulses. Its reference is a switched capacitor
clocked by ref_clk and held at vdd / 4 by a servo, so the pump current is about Csc vdd fref / 4
times a mirror ratio and follows the filter capacitor's own kind: Icp / Cf tracks vdd, not the
resistors or temperature (18.6, 17.6 and 20.1 uA per pF at range 2 at tt, ss and ff). The PFD clears its flip-flops on every
fall of ref_clk and the qualifiers stay open until c1 rises again after the release, so a
ring that starts slow gets one saturated UP pulse and is then pulled in, where the detector
used to stay out of step for good. The logic (rtl/) starts the loop,
searches the band, calibrates the trim and flags lock, and goes through the kit's stock
OpenROAD flow (flow/); a real-number model of every block (model/) wraps it for calibration,
lock time and bandwidth.

## Results

Figures from the schematic (pre-layout, cwire on every local net). The ring and divider rows
were printed by the clean-clone CI run of commit 2e4e461 (`bash .ci/run`, which runs `signoff
run signoff/mdll.toml`; it ended SIGNOFF OPEN with every failure in `signoff/pending`), on
circuits that have not changed since. The model, loop, logic and flow rows were printed by
`signoff sim signoff/mdll.toml BENCH --corner CORNER` on the circuits and logic of b0d588b, the
model at ss and ff by `make crossings`, whose crossings at 0.665 V, 125 C and at 0.735 V,
-40 C are those corners.

| Row | Limit | tt | ss | ff | Run | Status |
| --- | --- | --- | --- | --- | --- | --- |
| lowest ring frequency (GHz) | at most 3.0 | 1.242 | 1.089 | 1.709 | ring | met |
| lowest ring frequency, worst crossing of 0.665 and 0.735 V with -40 and 125 C (GHz), project row | at most 3.0 | 1.970 | 1.398 | 2.797 | ring | met |
| highest ring frequency (GHz) | at least 5.0 | 8.250 | 6.706 | 10.41 | ring | met |
| highest ring frequency, worst crossing (GHz), project row | at least 5.0 | 7.516 | 6.339 | 8.971 | ring | met |
| band overlap, share of the narrower band (%) | at least 15 | 68.2 | 45.4 | 79.1 | ring | met |
| band overlap, worst crossing (%), project row | at least 15 | 44.0 | 34.8 | 56.5 | ring | met |
| band overlap, share of frequency (%), project row | at least 7 | 43.7 | 21.9 | 56.7 | ring | met |
| band overlap, share of frequency, worst crossing (%), project row | at least 7 | 16.9 | 14.1 | 21.1 | ring | met |
| clk_out duty, lowest over 21 runs (%) | at least 48 | 49.89 | 49.98 | 49.76 | divider | met |
| clk_out duty, highest over 21 runs (%) | at most 52 | 50.49 | 50.83 | 50.20 | divider | met |
| reset to lock (us) | at most 10 | 4.41 | 4.41 | 4.41 | model | met |
| values of N from 12 to 20 that do not lock from reset within 10 us, project row | 0 | 0 | 0 | 0 | model | met |
| tuning-loop bandwidth, -3 dB of the transfer (MHz) | 2 to 10 | 6.61 | 7.34 | 4.67 | model | met |
| tuning-loop bandwidth, worst crossing of 0.665 and 0.735 V with -40 and 125 C (MHz), project row | 2 to 10 | 4.04 to 9.15 | 6.15 to 7.34 | 4.56 to 6.86 | make crossings (outside CI) | met at all twelve |
| lock wander over the last 16 cycles (ps) | at most 1.0 | 0.211 | 0.280 | 2.209 | loop | met at tt and ss; ff pending (period-two cycle in the lock window) |
| first detector error (ps) | at least 20 | 25.64 | 29.43 | 22.90 | loop | met |
| deterministic jitter after trim (ps) | at most 5.0, stretch 3.0 | 1.258 | 1.856 | 2.257 | loop | met, stretch met |
| reference spur (dBc) | at most -35 | -47.9 | -44.7 | -73.1 | loop | met |
| power at tt (mW) | at most 12 | 0.307 | | | loop | met |
| model against transistors on a +20 ps step (%) | at most 20 | 8.35 | 21.84 | 65.10 | loop | met at tt; ss missed by 1.84 points (one attempt, not kept, reached 18.45 % at ss but 72.10 % at ff; design notes, The model's agreement at ss on the switched-capacitor reference); ff pending |
| deck L: logic live, lost, falls of lock, lock at the step, project rows | 1, 0, 0, 1 | 1, 0, 0, 1 | 1, 0, 0, 1 | 1, 0, 0, 1 | loop | met |
| deck L: phase and window flags in the lock window, project rows | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop | met |
| deterministic jitter, trim held at 32 (ps) | reported | 2.70 | | | make deck_u (launch at 5 ns, before the pump and DAC changes) | reported at tt only |
| logic bench failures | 0 | 9 | | | logic | pending (cases ring_div_off, step_in_lock, g_005 and drift_in_retry, listed misses) |
| failed band search flagged | 1 | 1 | | | logic | met |
| unknown outputs after reset | 0 | 0 | | | logic | met |
| bring-up failures | 0 | 0 | | | logic | met |
| random jitter at ss, estimate (ps) | at most 3.0 | | | | noise | pending (not built) |
| violations after detailed routing of the logic | 0 | 0 | | | flow | met |
| logic setup slack, slow and fast Liberty (ns) | at least 0 | 0.12, 0.46 | | | flow | met |
| logic hold slack, slow and fast Liberty (ns) | at least 0 | 0.0576, 0.0164 | | | flow | met |
| derate applied by the timer (%) | at least 5 | 5.00 | | | flow | met |

Deck L ran on transistors from the model's calibrated state at the corner, with the real trim
integrator and lock detector in d_cosim fed by the core's phase check, window comparators and
reference timer, launched three reference periods after the supply ramp so that the pump has
settled, with 20 settling comparisons and 16 in lock, then the +20 ps reference step and 16
compared cycles, at a 2 ps time step at tt, ss and ff. The CI's time and CPU, with the
ledger by bench and corner, are in doc/notes.rst (CI runs).

The flow rows come from the layout of the logic, routed by the stock OpenROAD flow and timed
once with the slow and once with the fast Liberty (bench flow on the logic of b0d588b; the flow
runs once, since no ngspice corner bears on it). The logic holds 2696 cells in 330.36 um2.

Four faults, each a patch in tests/faults/ that sign-off applies to a copy of the project,
must each turn a met row into a missed one. The clean-clone CI of 627e4d5 caught all four
(faults check, 4 of 4), each on its own copy of the project:

| Fault | Slip | Row | Faulted figure |
| --- | --- | --- | --- |
| divider_pullup_one_fin | divider's state-node pull-up at 1 fin in place of 4 | duty_high | 53.98, 55.52, 52.96 % at tt, ss, ff |
| pump_diode_halved | pump's scaled sink diode at half size, Icp doubled | bandwidth | 14.05, 15.32, 9.26 MHz at tt, ss, ff (missed at tt and ss) |
| bad_n_without_reset | bad_n left out of the register reset | reset_unknowns | 13 |
| hold_repair_skipped | timing repair after the clock tree and global routing left out | hold_slack_fast | -0.0916 ns |

The loop's roots, fitted to deck L's errors as e(k+1) = p e(k) + q e(k-1) + r, are 0.84 and
-0.44 at tt, 0.80 and 0.13 at ss and 0.90 and -1.00 at ff over the lock window, and 0.89 and
-0.20, 0.91 and -0.13, and -0.13 and -1.02 over the 17 comparisons from the step. The model's
roots over the same comparisons are 0.95 and -0.18, 0.88 and -0.06, and 0.18 and -0.48 (g
0.145, 0.166 and 0.092). At ff the loop sits in a period-two cycle in its lock window (-1.63 to -1.48 ps
and +0.43 to +0.58 ps in turn), which the ring's memory of the injected period brings about
(listed; design notes, The detector as the core drives it).

Plan budgets from the same runs:

| Figure | Budget | tt | ss | ff |
| --- | --- | --- | --- | --- |
| injected cycle less the others, in lock (ps) | within 1 | -1.42 | -1.60 | -0.47 |
| sampler-input offset, raw fb less raw ref (ps) | | 0.73 | 1.43 | -0.38 |
| first vctrl step over Icp e / Cf (%) | within 10 | 12.0 | 10.9 | 17.1 |
| model against transistors on the step (%) | within 10 | 8.35 | 21.84 | 65.10 |
| loop gain g of the model (slow mode) | 0.13 to 0.2 | 0.145 | 0.166 | 0.092 |

The model's calibration ended on band 0, range 2, trim 29 at tt, band 0, range 3, trim 28 at
ss and band 1, range 1, trim 31 at ff. The model bench's other plan budgets (pump offset, trim
step, qualifier skew and the sampler's nominal offset) are printed by the same run and
listed in `signoff/pending` where they are missed. The period pattern over the count and
the sel margins up to the fastest ring come from `make counter`, outside sign-off (design
notes, Cost of the block benches), and no row binds them yet (listed).

`make crossings` runs the model bench at every crossing of 0.665 and 0.735 V with -40 and
125 C, with the project rows bandwidth_crossings and band_search_every_n_crossings, outside
CI (about 2.5 CPU-hours). On the circuits of b0d588b every N from 12 to 20 locks from reset
within 5.002 us at all twelve crossings, and the bandwidth lies between 4.04 and 9.15 MHz.
Each figure is in the design notes (Tuning-loop bandwidth at the crossings).

The ring's tuning curves come from the ring bench at tt, and the model's lock from reset from
the model fitted to that ring table and the block figures typed in
tests/cases/blocks_tt.toml, as `make run` draws them on the circuits of b0d588b; it locks in
4.41 us as the model bench does. Deck L's lock transient, with its step, comes from `signoff
sim signoff/mdll.toml loop --corner tt` on the circuits of b0d588b.

![Ring tuning curves](doc/plots/tuning_curves.png)
![Loop model, lock from reset](doc/plots/model_lock.png)
![Deck L at tt, lock and step](doc/plots/lock_transient.png)
![The logic's routed layout](doc/plots/routed_logic.png)


## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus
Verilog, g++, Python 3.11 and the sign-off command `signoff`, which is the project's
sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending` with its reason.

```
make run     # ring bench and loop model at tt, then build/plots/tuning_curves.png and model_lock.png
make test    # the register check, pytest, the whole sign-off run over tt, ss and ff, and the open items
```

`make run` simulates the ring bench at tt and fits the loop model from its table and the
block figures typed in tests/cases/blocks_tt.toml (the ring and counter from the model bench
at tt on 5e2b9d8, the pump and sampler from the loop bench's calibration at tt on b0d588b), so it ends
in a few minutes (3 min 41 s at bbd1a8a, beside three other simulations). It installs matplotlib, numpy and pytest with pip; `.ci/run` installs
what the tests use. `make ring`, `make model`, `make divider`, `make logic` and `make loop` run
one bench at tt. `make model` runs every block bench for the fit, `make crossings` runs the model bench at
every crossing of 0.665 and 0.735 V with -40 and 125 C at tt, ss and ff with the rows of
signoff/extra_rows/crossings.toml (outside CI, about 3 CPU-hours; `JOBS` runs at once, default
2), and `make loop` runs the
transistor loop with its +20 ps step, 40.2 CPU-minutes with its calibration at tt in the
clean-clone CI of 78d5214 (12.88 ms a deck L time point). Outside CI, at `CORNER` (default tt), `make step` runs deck L with the step against the
model, `make step_replay RUN=build/loop/CORNER/WORKER` reads such a run again cycle by cycle
against the model, `make deck_u` runs deck U (trim held at 32), `make pump` the whole pump bench, `make counter` the whole counter bench and
`make inject` the injected-cycle decks; `make bias` runs pump_bias from rest at tt, ss and ff. `make detector` runs the PFD and its neighbours as the
core places them, with the ring's edges from sources, over a schedule of leads (`SCHEDULE`:
signoff, step, history, zero or sweep), about 8 to 10 CPU-minutes a corner for signoff. `make slow50` and `make slow150` run deck L at tt
started 50 and 150 ps slow (about 45 minutes of one core each). `make window`, `make
phase_check` and `make ref_timer` run the benches of the lock detector's three leaves, which
are placed in the core. `make flow` takes the logic through the stock OpenROAD flow
(about 10 CPU-minutes on 3 cores), prints the flow bench's figures and draws
build/plots/routed_logic.png. `make run`, `make loop` and `make flow` draw under build/plots,
so a fresh clone stays clean; `make doc_plots` runs all three and redraws the committed plots
in doc/plots. `make registers` regenerates the register package,
C++ header and register table from rtl/registers.toml.

`.ci/run` installs what the tests use, runs `make test` and then prints a CPU ledger: the
CPU-minutes of every bench at every corner (user plus system time of the bench and its
ngspice runs, written by each bench into its run folder as cpu_ledger.txt), each bench's
ngspice runs grouped by the block bench that holds them (each run's own CPU, in
run_cpu.txt beside its log), the rest of the run, the cost of a deck L time point and the
budget of 40 minutes and 180 CPU-minutes scaled by that cost against 12 ms a point.

A block bench run by hand (`MDLL_CORNER=tt python3 -m benches.sampler_bench`) writes under
build/BENCH/CORNER/WORKER, with the worker named by `MDLL_WORKER` (default main). Every
ngspice run works in a folder of its own inside it, named after the run and emptied first,
which holds the deck, the log, the run's `.spiceinit` and any wrdata tables. Runs that a
bench starts at the same time must have different names.

## Layout

| Folder | Contents |
| --- | --- |
| spice/ | one block a file, with the reason for each size beside the device; ring.sp and mdll_core.sp are the levels above |
| benches/ | the command benches run by signoff (ring, divider, model, loop, logic) and the block benches they call |
| benches/behavioural/ | behavioural stand-ins with the blocks' ports, used to close the loop before the transistors |
| analysis/ | the ngspice runner, clock measurements, ring figures, mismatch and plots, with tests in tests/ |
| rtl/ | the logic, one module a file, and the register description with its generator |
| model/ | real-number SystemVerilog models of the blocks and the model top around the logic |
| tb/ | the logic bench, the Icarus reset test and the d_cosim wrapper of the trim logic |
| sw/ | C++ bring-up code on the generated register header, run under Verilator against the model |
| flow/ | the logic's flow set-up for the stock OpenROAD flow (config.mk, constraint.sdc), its run script, the one-corner timing script and the layout plot |
| signoff/ | mdll.toml, the locked limits and the list of open items |
| tests/ | pytest tests, tests/cases (inputs written here), tests/faults (the planted faults' patches) |
| doc/ | design review, design notes, plots |
