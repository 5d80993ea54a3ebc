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
| `trace COLUMN = V [from EDGE] [to EDGE]` | the column equals V in every cycle of the window |
| `trace COLUMN != V ...` | the column never equals V in the window |
| `trace COLUMN seen V ...` | the column equals V at least once in the window |
| `trace COLUMN swing <= V ...` | largest minus smallest value in the window |
| `trace COLUMN mean\|min\|max <=\|>= V ...` | mean, smallest or largest value in the window |

A window edge is `start`, `end` or a named step, with an optional offset in cycles
(`locked+200`, `stopping-4`). A named poll or pin marks the cycle in which it matched, and a
window that starts or ends on a failed step fails. Cycles in which the detector compared no
edges (error_ps is nan) are left out of every trace check. The read named `failed_search` gives
`failed_search_flagged`. `stop_cycles` is set from the steps unless the case sets it.

## Cases

The model parameters are fitted by analysis/fit.py from the block figures at tt in
tests/cases/blocks_tt.toml. The figures were typed from one run of
`signoff sim signoff/mdll.toml model --corner tt` on the schematic at commit 5e2b9d8, with
cwire on every local net, and the file's comments name the block bench behind each group.
The pump's offset at code 32 is given for each of its four ranges, and the idle leakage on
vctrl is signed (negative where it discharges vctrl), since the fit prefers both to the
single figures. The bench runs no block bench itself, so the file must be typed again from
a new model bench run whenever a block's circuit changes.

Every case starts from the power-up reset at N = 20 unless it writes NDIV.

| Case | Model keys | Checks |
| --- | --- | --- |
| reset_values | | every register at its reset value, no start without CTRL.start |
| lock_n12, lock_n16, lock_n20 | | lock within 2500 cycles (10 us) and held for 1000 more, lost never set |
| search_fails | freq_scale 3.0 | search_failed set and lock low (failed_search_flagged) |
| search_fails_slow | freq_scale 0.5 | search_failed set after band 0 is tried, CTRL.start cleared |
| neighbour_band | band 1 narrowed at its slow end | band 1 fails confirmation, band 2 locks |
| trim_off_fast | drift +5 %/us | with trim_en = 0 lock stays low while vctrl runs to the rail |
| trim_off_in_lock | | clearing trim_en or setting manual in lock drops lock, the code is frozen |
| manual | | manual codes reach the core and the loop settles, but lock stays low |
| ndiv_refused | | NDIV writes of 13 and 22 in lock set bad_n, keep N and lock, and refuse a start |
| ring_div_off | ring_div 5 % slow from 8 us, in lock | lost set, the search runs again |
| offset_4ps | offset_ps 4 | lock with the early share between 0.3 and 0.7 |
| temperature_ramp | drift +1 %/us from 6 us | vctrl and trim rail, lost, search, lock in a slower band |
| g_02, g_005 | g_force 0.2, 0.05 | trim code swings by one step at most over 2000 cycles in lock, lost never set |
| reset_mid_run | | a reset in lock restores every register, a new start locks |

## Running

`python3 -m benches.logic` fits the parameters, builds the bench with Verilator and runs every
case, then runs the Icarus reset test of tb/reset_test/ and the bring-up code of sw/. It takes
about 80 s on one core. `--simulator icarus` runs the cases under Icarus instead, which gives
the same checks in about 520 s. A failed build or run, or a figure that a tool did not print,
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
