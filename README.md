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
                       |         ^   ^ sel           |  cap_bank      cap_bank                  |
                    ref_clk      |   |               +-> tap_buffer -> divider -> output_buffer -> clk_out
                                 |   +-- select_counter (clk = mux_out; ref, fb in; ref_q, fb_q, ring_div out)
                                 +------------------------------- fb ---------------------------+

 ref_q, fb_q -> pfd -> charge_pump + trim_dac -> loop_filter (Cf) -> vctrl -> ring_bias   -> vb
 ref, fb -> sampler -> early                                               -> buffer_bias -> vleak
```

The delay cell is a common-source NFET with a PFET load. The load's gate comes from an
inverting bias (vctrl up, vb down, ring faster) that a diode-connected NFET, one tenth of
the main NFET, clamps so the load never cuts off at low control. Each cell drives a tap
buffer whose output common mode is held by a leaking NFET fed from a separate replica
bias. A 3-bit capacitor bank on each cell output selects the band (code 0 fastest). The
cell, its clamped bias and the leaking buffer follow the master's thesis on the design of
high-performance LC-tank and ring VCOs (sections 4.3, 4.4.1 and 4.4.2).

## Results

All figures come from the schematic (pre-layout, cwire on every local net) and were
printed by the sign-off run (`signoff run signoff/mdll.toml`, its `spec/table.md` and
`spec/values.csv`), one bench a row, at the corners shown. Rows marked pending stand in
`signoff/pending` with their reason.

| Row | Limit | tt | ss | ff | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- |
| lowest ring frequency (GHz) | at most 3.0 | 1.977 | 1.785 | 2.732 | ring | met |
| highest ring frequency (GHz) | at least 5.0 | 7.833 | 6.223 | 10.12 | ring | met |
| band overlap, share of the narrower band (%) | at least 15 | 66.3 | 35.3 | 77.8 | ring | met |
| band overlap, share of frequency (%), project row | at least 7 | 28.8 | 9.6 | 39.5 | ring | met |
| lock wander over the last 16 cycles, tt row (ps) | at most 1.0 | 0.25 | | | loop, deck L | met |
| lock wander over the last 16 cycles (ps) | at most 1.0 | 0.25 | 0.58 | no lock | loop, deck L | pending (ff) |
| first detector error (ps) | at least 20 | 47.7 | 37.6 | no figure | loop, deck L | pending (ff) |
| deterministic jitter after trim (ps) | at most 5.0 | 9.93 | 11.89 | no figure | loop, deck L | pending |
| reference spur (dBc) | at most -35 | -28.9 | -26.6 | no figure | loop, deck L | pending |
| power at tt (mW) | at most 12 | 0.209 | | | loop, deck L | met |
| clk_out duty, lowest over 21 runs (%) | at least 48 | 49.90 | 49.98 | 49.76 | divider | met |
| clk_out duty, highest over 21 runs (%) | at most 52 | 50.49 | 50.84 | 50.20 | divider | met |
| model against transistors on a +20 ps step (%) | at most 20 | | | | loop, deck U | pending (not built) |
| random jitter at ss, estimate (ps) | at most 3.0 | | | | noise | pending (not built) |
| reset to lock (us) | at most 10 | | | | model | pending (not built) |
| tuning-loop bandwidth (MHz) | 2 to 10 | | | | model | pending (not built) |
| logic bench, reset test, bring-up, flow | as locked | | | | logic, flow | pending (not built) |

Deck L on transistors starts from band 1 (tt, ss) with the trim code preset from the pump
bench (14 at tt, 7 at ss) and the ring fast, and runs 38 reference cycles. At ff the pump
overshoots after the first DN pulses, the ring falls slower than the 32 ps sel delay allows
in cycle 3 and injection is lost, so that corner gives no figure. The in-cycle period
pattern and the untrimmed residual offset keep deterministic jitter near 10 ps.

Block figures printed by the loop bench at the corner:

| Figure | tt | ss |
| --- | --- | --- |
| PFD reset pulse (ps) | 40.1 | 41.7 |
| Icp UP / DN (uA) | 31.5 / 30.6 | 36.2 / 35.6 |
| trim step, mean (ps) | 0.31 | 0.29 |
| trim range from code 32 (ps) | -10.3 / +9.2 | -10.2 / +8.0 |
| pump and PFD offset at code 32 (ps) | +5.5 | +7.2 |
| sel delay (ps) | 42.8 | 58.5 |
| late-sel margin at a 6 GHz ring (ps) | +19.0 | -3.8 |
| qualifier skew (ps) | 0.28 | 0.37 |
| sampler time offset, nominal (ps) | -0.51 | -0.76 |
| K at the middle of bands 0 to 7 (per volt, ring bench) | 1.38 to 1.84 | 0.82 to 1.29 |

Both plots are written by `make plots` (analysis/plots.py) from the ring and loop runs at tt.

![Ring tuning curves](doc/plots/tuning_curves.png)
![Lock transient](doc/plots/lock_transient.png)

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and
the sign-off command `signoff`, which is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending` with its reason.

```
make run     # ring and loop benches at tt, then doc/plots/tuning_curves.png and lock_transient.png
make test    # pytest, the whole signoff run over tt, ss and ff, and the open items
```

`make run` installs matplotlib, numpy and pytest with pip, and `.ci/run` installs what the tests use.
`make ring`, `make loop` and `make divider` run one bench at tt.

In the closed-loop run the logic is not yet in the loop: the band, trim code and N are
fixed codes, and hold, pfd_reset and cp_en are timed steps that follow the start-up
sequence (ring held, then released in the reference's low phase, PFD held in reset until
after the first injected edge).

## Layout

| Folder | Contents |
| --- | --- |
| spice/ | one block a file, with the reason for each size beside the device; ring.sp and mdll_core.sp are the levels above |
| benches/ | the command benches run by signoff (ring, divider, loop) and the block benches they call |
| benches/behavioural/ | behavioural stand-ins with the blocks' ports, used to close the loop before the transistors |
| analysis/ | the ngspice runner, clock measurements, ring figures, mismatch and plots, with tests in tests/ |
| signoff/ | mdll.toml, the locked limits and the list of open items |
| doc/ | design review, design notes, plots |
