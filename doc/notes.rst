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

COST_TABLE

Deck L was sized from these costs. The loop gain at tt is about 0.2 a reference cycle
(K of 1.5 to 1.8 per volt), so a start error of 35 ps falls under 1 ps within about 16
cycles. Deck L therefore runs 32 reference cycles after the launch: about 16 to settle
and the 16 that give lock_wander, dj, spur and power. With the plan's 100 cycles it would
have taken several hours.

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

Select counter release at ss
   The counter's sel delay is 58.6 ps at ss, so at a 6 GHz ring sel falls 3.8 ps after the
   next falling edge of clk. At 5 GHz the margin is +12.3 ps. The ring at ss tops out at
   6.2 GHz in its fastest band, so this margin binds only above the N = 20 band.
