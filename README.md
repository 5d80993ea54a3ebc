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
 ref_in -> ref_buffer --ref--+-----------------------------+------------------+
                             |                             |                  |
                             v        sel                  v                  v
                          edge_mux --mux_out--> delay_cell -> delay_cell -> tap_buffer --fb--+
                             ^          |          |  cap_bank    |  cap_bank                |
                             |          v          v              |                          |
                             |   select_counter   tap_buffer --> divider --> output_buffer --> clk_out
                             |   (sel, ref_q, fb_q, ring_div)                                |
                             +---------------------------------------------------------------+

 ref_q, fb_q -> pfd -> charge_pump + trim_dac -> loop_filter (Cf) -> vctrl -> ring_bias   -> vb
 ref, fb -> sampler -> early                                              -> buffer_bias -> vleak
```

The delay cell is a common-source NFET with a PFET load. The load's gate comes from an
inverting bias (vctrl up, vb down, ring faster) that a diode-connected NFET, one tenth of
the main NFET, clamps so the load never cuts off at low control. Each cell drives a tap
buffer whose output common mode is held by a leaking NFET fed from a separate replica
bias. A 3-bit capacitor bank on each cell output selects the band (code 0 fastest).

## Results

RESULTS_TABLE

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and
the sign-off command `signoff`, which is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending` with its reason.

```
make run     # ring and loop benches at tt, then doc/plots/tuning_curves.png and lock_transient.png
make test    # pytest, the whole signoff run over tt, ss and ff, and the open items
```

`make run` needs matplotlib and `make test` needs pytest (both in `requirements.txt`).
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
