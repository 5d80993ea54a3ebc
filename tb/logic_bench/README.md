# Logic bench

The logic bench closes the loops of the real logic around the loop model (mdll_model) and
drives the register port as software would. logic_bench.sv is a small interpreter. It holds
rst_n low for four reference cycles and waits four more after the release, because the logic
synchronises rst_n and ignores the port meanwhile. It then reads numbered steps from
`+steps=FILE` and prints one line for each check, each mark and the end of the run. Inputs change on the falling edge
of ref_clk. A read holds the address for a whole cycle, so registered and combinational read
data are both valid when taken.

benches/logic.py writes the steps from a case file in tests/cases/, with register and field
names resolved through rtl/registers.toml, and passes the case's model keys to the model as
`+case=FILE`. It then judges the bench's lines and the model's trace (`+trace=FILE`, one row a
reference cycle) against the case's checks. Every case file is run, and a check that fails is
counted in `failures`.

## Case files

One step a line, `#` starts a comment. A register value is a number or a list of fields
(`start trim_en`, `lock=1 state=locked`). A bare field name means 1, and fields that a write
leaves out are written as 0. A read compares only the fields that it names, or the whole
register when it is given a number. Field values may use the names that rtl/registers.toml
gives them.

| Step | Effect |
| --- | --- |
| `set KEY = VALUE` | model key, passed in the `+case` file |
| `write REG VALUE` | one register write |
| `read REG VALUE [as NAME]` | one read, a check |
| `poll REG VALUE within CYCLES [as NAME]` | reads until the fields match, a check that fails after CYCLES |
| `pin lock=0\|1 within CYCLES [as NAME]` | waits for the lock output, a check |
| `run CYCLES` | idles |
| `reset CYCLES` | holds rst_n low |
| `mark NAME` | records the cycle |
| `stick early=0\|1 as NAME` | holds the sampler's decision at a level from here on, and marks the cycle |
| `trace COLUMN = V [from EDGE] [to EDGE]` | the column equals V in every cycle of the window |
| `trace COLUMN != V ...` | the column never equals V in the window |
| `trace COLUMN seen V ...` | the column equals V at least once in the window |
| `trace COLUMN swing <= V ...` | largest minus smallest value in the window |
| `trace COLUMN mean\|min\|max <=\|>= V ...` | mean, smallest or largest value in the window |

A window edge is `start`, `end` or a named step, with an optional offset in cycles
(`locked+200`, `stopping-4`). A named poll or pin marks the cycle in which it matched, and a
window that starts or ends on a failed step fails. Cycles in which the detector compared no
edges (error_ps is nan) are left out of every trace check. The read named `failed_search` gives
`failed_search_flagged`. The cases whose reads are named `failed_search`, `failed_trim` and
`lost_reference` also give their model keys to the bring-up run. `stop_cycles` is set from the
steps unless the case sets it.

The trace holds one row a reference cycle with the columns cycle, time_us, state, band, vctrl,
icp_range, trim, error_ps, early, lock, lost, search_failed, ring_div_count, trim_failed,
ref_lost, phase_err, vc_high and vc_low. During a reference gap ref_clk stops, so no rows are
written and the cycle count does not advance.

## Cases

The model parameters are fitted by analysis/fit.py from the block figures at tt in
tests/cases/blocks_tt.toml. The bench builds the model with the lock detector's leaves
(model/window_comparator.sv, model/phase_check.sv and model/ref_timer.sv, defined in by
MDLL_LOCK_DETECT), whose figures are the group lock_detector of that file. The window and phase
check figures were typed from one run at tt of each leaf's own bench (window 0.54257 and
0.14986 V, phase bounds 17.03 ps with fb late and 19.03 ps with fb early). As the circuit does,
the model's phase check also flags an edge of up or dn that is still alone past its bound, so an
unpaired comparison sets phase_err before the PFD's clear ends it. The reference timer
has no bench yet, so its trip time (ref_timer_trip_ns) is the design's aim at tt, 13.0 ns, and
model/ref_timer.sv stands in for the leaf's own model with a release of 1 ns after the
returning edge. The other figures were typed from one run of `signoff sim signoff/mdll.toml
model --corner tt` on the schematic at commit 5e2b9d8, with cwire on every local net, except
the PFD's per-cycle clear (pfd_clear_ps) and the qualifier window (qualifier_window_frac),
which come from runs of the pump and counter benches alone at tt at commit 175f0d2. The file's
comments name the block bench behind each group. The pump's offset at code 32 is given for each
of its four ranges, and the idle leakage on vctrl is signed (negative where it discharges
vctrl), since the fit prefers both to the single figures. The bench runs no block bench itself,
so the file must be typed again from a new model bench run whenever a block's circuit changes.

Every case starts from the power-up reset at N = 20 unless it writes NDIV.

| Case | Model keys | Checks |
| --- | --- | --- |
| reset_values | | every register at its reset value, no start without CTRL.start |
| lock_n12, lock_n16, lock_n20 | | lock within 2500 cycles (10 us) and held for 1000 more, lost never set |
| search_fails | freq_scale 3.0 | search_failed set and lock low (failed_search_flagged) |
| search_fails_slow | freq_scale 0.5 | search_failed set after band 0 is tried, CTRL.start cleared |
| neighbour_band | band 1 narrowed at its slow end | band 1 fails confirmation, band 2 locks |
| band_top_harmonic | every band as the ring bench gives it at tt, -40 C and 0.665 V, N = 12 | bands 0 and 1 fail the top ceiling (count over 120), band 2 locks |
| trim_off_fast | drift +5 %/us | with trim_en = 0 lock stays low while vctrl runs to the rail |
| trim_off_in_lock | | clearing trim_en or setting manual in lock drops lock, the code is frozen |
| trim_toggle_in_lock | | trim_en cleared for one write in lock, lock returns with no new search and no loss |
| trim_off_in_search | | trim_en cleared 43 cycles into the trim search, lock stays low until a new search completes |
| sampler_stuck | early_stuck 1 | the trim search ends at code 0, trim_failed set, the sequencer stops, lock never rises |
| offset_beyond_trim | offset_ps 14 | as sampler_stuck, with an offset beyond the trim range |
| manual | | manual codes reach the core and the loop settles, but lock stays low |
| ndiv_refused | | NDIV writes of 13 and 22 in lock set bad_n, keep N and lock, and refuse a start |
| ndiv_down_in_lock, ndiv_up_in_lock | | a legal NDIV write in lock (20 to 12, 12 to 20) restarts the search and locks again, lost stays clear |
| ring_div_off | ring_div 5 % slow from 8 us, in lock | lost set, the search runs again |
| offset_4ps | offset_ps 4 | lock with the early share between 0.3 and 0.7 |
| temperature_ramp | drift +1 %/us from 6 us | vctrl leaves the window bottom before trim or vctrl rail, lost with LOSS.window and no LOSS.walk, lock in a slower band |
| drift_fast_up | drift +4 %/us from 6 us | as temperature_ramp, with LOSS.walk while the trim chases the tracking error |
| drift_slow_down, drift_fast_down | drift -1 and -4 %/us from 6 us | vctrl leaves the window top, lost with LOSS.window, lock in a faster band; LOSS.walk at -4 %/us only |
| drift_in_retry | drift +12 %/us from 6 us | the retry's trim search ends with LOSS.runaway and a new search, never trim_failed; search_failed at last |
| early_stuck_1_in_lock, early_stuck_0_in_lock | early held at 1 or 0 from 500 cycles into lock | lock low within 220 cycles with LOSS.walk, then LOSS.rail, lost and trim_failed |
| disturbed_at_lock | 2 reference edges missing at cycle 1106, after the trim search and before lock | lock never rises while the phase check flags, lost with LOSS.phase, lock again after 16 clean cycles |
| gap_1_in_lock | 1 reference edge missing at cycle 2000 | lost with LOSS.phase, lock again, ref_lost clear |
| gap_4_in_lock, gap_250_in_lock | 4 and 250 edges missing at cycle 2000 | lost, lock again, ref_lost and LOSS.reference set |
| gap_search | 20 edges missing at cycle 200, in the band search | ref_lost set, the search starts again and locks, lost clear |
| gap_4_in_pull_in, gap_4_in_trim | 4 edges missing at cycle 500 (pull-in) and 800 (trim search) | ref_lost set, the search starts again and locks, lost clear |
| slip_early, slip_late | reference edge 2000 100 ps early or late | lost with LOSS.phase, lock again |
| step_in_lock | reference 20 ps late from edge 2000 | one phase flag, lock held, LOSS clear |
| slip_in_lock | reference 200 ps late from edge 2000 | lock low two cycles after the first flag with LOSS.slip, lock again after 16 clean cycles with no search and lost clear |
| unpaired_in_lock | reference edge 2000 60 ps early, ref_q with no fb_q | lock low two cycles after the unpaired comparison with LOSS.slip, then lost with LOSS.phase and lock again |
| g_02, g_005 | g_force 0.2, 0.05 | trim code swings by one step at most over 2000 cycles in lock, lost never set |
| reset_mid_run | | a reset in lock restores every register, a new start locks |

The stick step forces the model's early net from the bench, since the model's own early_stuck key holds it from the start.
The model keys of the reference are gap_cycle and gap_edges (edges left out from a given
reference edge on) and slip_cycle and slip_ps (one edge moved, late when positive). early_stuck
holds the sampler's decision at 0 or 1.

In the injected states (pull-in, trim search and locked) the ring waits at the mux with sel
high for the next reference edge, so a missing edge stops the ring, ring_div and the count of
the ring_div watchdog together with ref_clk. The reference timer covers these states. The
figures below come from the run of `signoff sim signoff/mdll.toml logic` at c98c11c (model),
and the times within a cycle from the same cases in a build of the bench that prints the
timer's and the logic's signals at every change. In gap_4_in_lock and gap_250_in_lock the last
edge before the gap rises at 7997.026 ns and ref_quiet rises 13.0 ns later. DN has then been
high for 8.98 ns since fb's edge and has taken vctrl from 0.396 to 0.156 V. lock falls and
pfd_reset rises in the same time step, and vctrl moves by under 1 mV for the rest of the gap.
ref_quiet falls 1 ns after the returning edge, the timer's loss reaches the sequencer on the
third edge after the gap, and lost, ref_lost and LOSS.reference (LOSS 0x10) are set there
(cycle 2002). The loop locks again at cycle 3191. In gap_1_in_lock the edges are 8 ns apart
across the gap, ref_quiet never rises, and lost comes from the phase check at cycle 2009 with
ref_lost clear. In gap_search the ring runs free, so the timer and the ring_div watchdog both
fire, and their losses reach the logic on the same edge. With ref_quiet forced low in that
build, gap_4_in_lock and gap_250_in_lock miss as before (lost at cycle 2009 with LOSS 0x0c and
ref_lost clear), and gap_4_in_pull_in and gap_4_in_trim never set ref_lost. slip_early stays a
listed miss with three failed checks in the same run.

## Running

`python3 -m benches.logic` fits the parameters, builds the bench with Verilator and runs every
case, then runs the Icarus reset test of tb/reset_test/ and the bring-up code of sw/. It takes
about 90 s on one core. `--simulator icarus` runs the cases under Icarus instead, which gives
the same checks in about 1100 s. A failed build or run, or a figure that a tool did not print,
ends it with exit code 1 before any figure is printed.

| Figure | Meaning |
| --- | --- |
| failures | failed checks over every case |
| failed_search_flagged | 1 when the read named failed_search passed |
| reset_unknowns | unknown output bits after reset in the Icarus reset test |
| bringup_failures | failed steps of the bring-up run |

## Bench lines

| Line | Meaning |
| --- | --- |
| `check ID pass\|fail CYCLE VALUE` | result of a read, poll or pin, with the value last read |
| `mark ID CYCLE` | a mark |
| `done STEPS CYCLE` | the last step ran |
| `error: TEXT` | the step file could not be read |

A run that ends without `done`, prints a garbled line or leaves a check without a result
stops benches/logic.py with a non-zero exit.
