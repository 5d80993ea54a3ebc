Reference-loss timer
====================

The reference-loss timer gives the lock detector a time base that needs no clock. The
watchdog in the ring_div domain cannot see a gap in pull-in, trim or lock, because the ring
waits at the mux for the missing reference edge and ring_div stops with ref_clk. The timer
is a capacitor that a resistor charges and every rising edge of ref_clk empties. ref_quiet
rises when the capacitor passes the threshold of an inverter, about 13 ns after the last
rising edge, and falls within about 75 ps of the next one.

Operation
---------

Three long-channel inverters, two of them loaded by 3 fF, delay and invert ref_clk. A stack
of two nfets, one gated by ref_clk and one by its delayed complement, empties the timer node
from a rising edge until the delayed complement falls. In the bench the node reached its
lowest point 0.31 ns after the edge at tt, 0.55 ns at ss and 0.17 ns at ff. The stack
conducts only after a rising edge, so a reference that stops high leaves the timer charging
just as one that stops low does.

A 4.0 Mohm resistor charges the timer node from vdd. Between edges the node rises as
1 - exp(-t / RC), and the first inverter of a pair trips near mid-supply. With every edge
present the node reaches about 0.11 V before the next edge empties it, and with one edge
missing about 0.22 V, against a threshold of 0.34 to 0.36 V. Once the timer has tripped the
node sits at vdd and the block draws no static current beyond leakage.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_clk
     - in
     - the core's ref_clk, one inverter and one stack gate (four fins in all)
   * - ref_quiet
     - out
     - high while no rising ref_clk edge has come for the trip time
   * - vdd, vss
     - supply
     -

The core places the timer on ref_clk as ``xtimer ref_clk ref_quiet vdd vss ref_timer``, with
ref_quiet an output of mdll_core to the logic. In the
loop model, model/ref_timer.sv takes ref_timer_trip_ns and ref_timer_clear_ns from the block
figures and starts with ref_quiet high, as the circuit does: its timer node rises with the
supply through the gate capacitance tied to vdd, and the first rising edge of ref_clk clears
it.

Sizes
-----

The block has 13 transistors, one resistor and two capacitors besides its wire loads.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - Nd1 to Nd3, Cd_1, Cd_2
     - l=84n nfin=1, 3 fF
     - the reset pulse must empty the timer from the rail at ff, where the pulse is shortest
   * - Nr_a, Nr_b
     - l=21n nfin=2
     - empty the timer within the pulse at ff
   * - Rt
     - 4.0 Mohm
     - sets the trip time with the gate capacitance
   * - Nc_gate
     - pmos_rvt l=84n nfin=24
     - all of the timer's capacitance apart from wiring and device loads
   * - Nt1, Nt2
     - l=21n nfin=1
     - threshold inverter and output inverter

The time constant scales with rfactor, so the capacitance must move the other way. Over the
timer's range the gate capacitance of a pmos with its channel at vdd is lower at ss (125 C)
and higher at ff (-40 C), about 0.78 and 1.38 times its value at tt (schematic, an eight-fin
pmos of the same kind on a ramp from 0 to vdd/2, one deck at each corner). An ideal
capacitor would scale with cfactor and add to rfactor, so none is placed on the timer.

A mirrored current of about 0.1 uA in place of the resistor held the trip time over corners
but not over mismatch. Its one-fin devices run in weak inversion, and over seeds 1 to 8 at tt
the trip time ranged from 5.5 ns to beyond 21 ns (schematic, commit b3f079b, a deck of six
edges and then a stop). The resistor leaves only the threshold inverter and the reset pulse
to mismatch.

Bench
-----

The bench (benches/ref_timer.sp, run by ``make ref_timer`` at tt, ss and ff) drives ref_in
through 200 ohm into the product's reference buffer, and ref_clk into the timer. The timer
has a supply of its own and ref_quiet carries 1 fF. Rising edges lie on a 4 ns grid. After
eight edges the schedule leaves out one edge with the reference low, then one edge with the
reference held high, then four edges each way, and finally ten edges with the reference low,
with three or four edges between gaps. The deck uses trap with the closed-loop decks' 1 ps
step and tolerances.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ref_timer_trip_ns, ref_timer_trip_shortest_ns
     - longest and shortest time from the last rising edge of ref_clk to the rise of
       ref_quiet, over the gaps of four edges and the stop
   * - ref_timer_clear_ns
     - longest time from the rising edge that ends a gap to the fall of ref_quiet
   * - ref_timer_threshold_v
     - the timer node where ref_quiet rises, lowest over the gaps
   * - ref_timer_running_margin_v
     - threshold less the timer's peak in any cycle with every edge present
   * - ref_timer_one_gap_margin_v
     - threshold less the timer's peak in the gaps of one edge
   * - ref_timer_false_trips, ref_timer_missed_trips
     - rises of ref_quiet in gaps of up to one edge, and gaps of four or more without one
   * - ref_timer_power_uw
     - the timer's supply over whole cycles with every edge present
   * - ref_timer_quiet_power_uw
     - the same with the timer tripped

ref_quiet must be at a rail as every gap ends. A gap of one edge must never trip the timer
and a gap of four edges always must, so the trip time must lie between 10 and 16 ns at every
corner. With ``--seeds N`` the bench runs again with threshold offsets on the timer's devices
and prints the extremes.

Results
-------

Every figure below comes from the schematic, reference-loss timer bench (``make ref_timer``)
with ref_clk also loaded by the gates of the PFD's clear and the logic's clock pin, as in the
core, run folder build/ref_timer/CORNER/main. Without those loads (commit aff5346) the trip
times were within 0.02 ns of these and the clear times 3 to 8 ps shorter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ref_timer_trip_ns
     - 13.46
     - 13.69
     - 13.87
   * - ref_timer_trip_shortest_ns
     - 13.07
     - 13.21
     - 13.56
   * - ref_timer_clear_ns
     - 0.057
     - 0.080
     - 0.042
   * - ref_timer_threshold_v
     - 0.353
     - 0.344
     - 0.363
   * - ref_timer_running_margin_v
     - 0.245
     - 0.241
     - 0.252
   * - ref_timer_one_gap_margin_v
     - 0.129
     - 0.125
     - 0.143
   * - ref_timer_false_trips
     - 0
     - 0
     - 0
   * - ref_timer_missed_trips
     - 0
     - 0
     - 0
   * - ref_timer_power_uw
     - 1.02
     - 1.03
     - 1.02
   * - ref_timer_quiet_power_uw
     - 0.009
     - 0.038
     - 0.003

The longest trip is always the gap of four edges with the reference held high, and the
shortest the gaps with it held low, which agree to 1 ps. While ref_clk is high the upper
stack nfet is on and the stack's middle node adds to the timer's capacitance. With the two
nfets swapped in a copy of the block, the gap held high tripped at 12.78 ns and the gaps held
low at 13.23 ns (schematic, the same bench at tt), so the order only chooses which level is
slower. In the runs above the reset left the timer within 2 mV of vss at every edge, after a
trip as well, and ref_quiet stayed low through both gaps of one edge at every corner. Most of
the supply current is the delay chain's switching.

Threshold offsets on every device of the timer move the trip time by little more than the
corners do (schematic, ``python3 -m benches.ref_timer_bench --seeds N`` on the block of commit
aff5346, run folder build/ref_timer/CORNER/seeds). No seed gave a false or missed trip.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seeds
     - Trip time
     - Smallest one-edge margin
   * - tt
     - 1 to 8
     - 12.52 to 13.84 ns
     - 0.115 V
   * - ss
     - 1 to 4
     - 13.24 to 13.80 ns
     - 0.125 V
   * - ff
     - 1 to 4
     - 13.58 to 13.96 ns
     - 0.144 V

With cwire doubled at tt the trip time rose to 13.57 ns with the reference held low and
14.37 ns held high, the clear time to 63 ps and the power to 1.06 uW, and the margins moved
by less than 10 mV (schematic, the same bench at tt with the wire loads at 0.3 fF). The
0.15 fF added to the timer lengthened the trip by 4 %, so the timer node carries about 3.7 fF
in all.
