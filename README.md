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

 ref_q, fb_q -> pfd -> charge_pump (icp_range) + trim_dac -> loop_filter (Cf) -> vctrl -> ring_bias   -> vb
 ref, fb -> sampler -> early                                                           -> buffer_bias -> vleak
 ref_clk, early, ring_div -> mdll_logic (registers, sequencer, band search, trim, lock) -> codes, lock
```

The delay cell is a common-source NFET with a PFET load. The load's gate comes from an
inverting bias (vctrl up, vb down, ring faster) that a diode-connected NFET, one tenth of
the main NFET, clamps so the load never cuts off at low control. Each cell drives a tap
buffer whose output common mode is held by a leaking NFET fed from a separate replica
bias. A 3-bit capacitor bank on each cell output selects the band (code 0 fastest). The
cell, its clamped bias and the leaking buffer follow the master's thesis on the design of
high-performance LC-tank and ring VCOs (sections 4.3, 4.4.1 and 4.4.2).

The select counter is clocked through one gate of its own on mux_out and releases sel from
the first cell's falling output, so its release follows the ring period. The edge mux is
NOR-NOR, so that sel's release moves no node of the mux. The pump has four current ranges,
which the logic chooses from the band's gain measured by the band search, and a replica
balance loop that holds through long pull-in pulses. The logic (rtl/) starts the loop,
searches the band, calibrates the trim and flags lock; a real-number model of every block
(model/) wraps it for calibration, lock time and bandwidth.

## Results

RESULTS_TABLE

## Set-up and use

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus
Verilog, g++, Python 3.11 and the sign-off command `signoff`, which is the project's
sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending` with its reason.

```
make run     # ring bench and loop model at tt, then doc/plots/tuning_curves.png and model_lock.png
make test    # the register check, pytest, the whole sign-off run over tt, ss and ff, and the open items
```

`make run` takes about 15 minutes on two cores and installs matplotlib, numpy and pytest
with pip; `.ci/run` installs what the tests use. `make ring`, `make model`, `make divider`,
`make logic` and `make loop` run one bench at tt (`make loop` runs the transistor loop, over an
hour of one core). Outside CI, `make step` runs deck L with the +20 ps reference step against
the model, `make deck_u` runs deck U (trim held at 32), `make pump` the whole pump bench and
`make inject` the injected-cycle decks. `make registers` regenerates the register package,
C++ header and register table from rtl/registers.toml.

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
| signoff/ | mdll.toml, the locked limits and the list of open items |
| tests/ | pytest tests, tests/cases (inputs written here) |
| doc/ | design review, design notes, plots |
