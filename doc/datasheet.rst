puck-mdll datasheet
===================

puck-mdll multiplies a 250 MHz reference by N (even, 12 to 20) in a ring oscillator whose
Nth edge is replaced by the reference edge once every reference cycle. A TSPC
divide-by-two gives clk_out at N x 125 MHz (1.5 to 2.5 GHz) into 50 fF. The design is a
pre-layout schematic on the ASAP7 predictive FinFET models for ngspice 45.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 0.70 V
     - 25 C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - +20 %
   * - ff
     - fast
     - 0.735 V
     - -40 C
     - -20 %

Every local net carries 0.15 fF of estimated wiring.

The ring covers 3.0 to 5.0 GHz, with adjacent bands overlapping, over the whole supply and
temperature range: the ring bench runs again at each crossing of 0.665 and 0.735 V with -40
and 125 C at every process corner, with that corner's passives (rows ring_low_crossings,
ring_high_crossings, band_overlap_crossings and band_overlap_frequency_crossings). The
figures below are schematic figures of ``signoff sim signoff/mdll.toml ring`` at tt, ss and
ff on the circuits of 20debfd.

.. list-table::
   :header-rows: 1

   * - Process
     - Supply (V)
     - Temperature (C)
     - Lowest (GHz)
     - Highest (GHz)
     - Overlap, narrower band (%)
     - Overlap, share of frequency (%)
   * - tt
     - 0.665
     - -40
     - 0.693
     - 7.52
     - 83.1
     - 81.5
   * - tt
     - 0.665
     - 125
     - 1.554
     - 7.97
     - 53.0
     - 24.3
   * - tt
     - 0.735
     - -40
     - 1.175
     - 8.80
     - 73.5
     - 54.0
   * - tt
     - 0.735
     - 125
     - 1.970
     - 9.02
     - 44.0
     - 16.9
   * - ss
     - 0.665
     - -40
     - 0.465
     - 6.34
     - 80.7
     - 82.1
   * - ss
     - 0.665
     - 125
     - 1.089
     - 6.71
     - 45.4
     - 21.9
   * - ss
     - 0.735
     - -40
     - 0.813
     - 7.48
     - 69.3
     - 52.9
   * - ss
     - 0.735
     - 125
     - 1.398
     - 7.64
     - 34.8
     - 14.1
   * - ff
     - 0.665
     - -40
     - 1.032
     - 8.97
     - 86.5
     - 83.2
   * - ff
     - 0.665
     - 125
     - 2.228
     - 9.45
     - 63.4
     - 28.2
   * - ff
     - 0.735
     - -40
     - 1.709
     - 10.41
     - 79.1
     - 56.7
   * - ff
     - 0.735
     - 125
     - 2.796
     - 10.63
     - 56.5
     - 21.1

The limits are at most 3.0 GHz, at least 5.0 GHz and at least 15 %; the overlap as a share
of frequency is held to at least 7 %, since the band search confirms a band at counts of 66
and 62 of 64. The slowest band is fastest at ff, 125 C and 0.735 V, and the fastest band is
slowest at ss, -40 C and 0.665 V.

The loop at these crossings is known from the model alone (``make crossings``, the model
bench fitted to each crossing's block benches, on the circuits of b0d588b; rows
bandwidth_crossings and band_search_every_n_crossings, run outside CI). Every N from 12 to 20
locks from reset within 5.002 us at all twelve crossings, so the output range of 1.5 to
2.5 GHz holds over the whole supply and temperature range, and the tuning-loop bandwidth
lies between 4.04 MHz (tt, 125 C, 0.735 V) and 9.15 MHz (tt, -40 C, 0.665 V). The design
notes (Tuning-loop bandwidth at the crossings) give each crossing's figures.

Analog core ports
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - in
     - 250 MHz reference, 200 ohm source, 30 ps edges
   * - b0 b1 b2
     - in
     - band code, each bit adds a capacitor on both cell outputs (code 0 is the fastest)
   * - t0 .. t5
     - in
     - trim code of the UP/DN balance during the PFD reset pulse, 32 balanced
   * - i0 i1
     - in
     - pump current range (icp_range = 2 i1 + i0): about 19, 27, 38 and 52 uA at tt; the trim unit scales with it
   * - n0 n1 n2
     - in
     - N = 12 + 2 (4 n2 + 2 n1 + n0)
   * - inj_en
     - in
     - reference injection on; low runs the ring free for the band search
   * - hold
     - in
     - holds sel high with the count cleared, so the next reference rising edge launches the ring
   * - cp_en
     - in
     - pump enable, raised at reset exit and kept high; low holds the pump's mirrors off, while pump_bias runs from ref_clk whatever cp_en
   * - pfd_reset
     - in
     - holds the PFD in reset, so UP and DN stay in the pump's dump
   * - p1 p0
     - in
     - vctrl preset: 00 off, 01 mid-window, 10 window top, 11 window bottom
   * - early
     - out
     - sampler decision, high when fb leads ref, valid 50 ps after the reference rising edge
   * - ring_div
     - out
     - ring frequency over N, toggles at counts 0 and 2 floor(N/4)
   * - ref_clk
     - out
     - buffered reference for the logic
   * - clk_out
     - out
     - N x 125 MHz, 50 % duty cycle
   * - phase_err
     - out
     - phase check, high when UP or DN is still high about 20 ps after the later PFD input
   * - vc_high vc_low
     - out
     - window comparators, high while vctrl is above the window top or below its bottom
   * - ref_quiet
     - out
     - reference timer, high when no rising ref_clk edge has come for about 13 ns

Registers
---------

The logic (mdll_logic) runs on ref_clk from the core. Software reaches it through the
register port (reg_addr[3:0], reg_wdata[7:0] and reg_we in, reg_rdata[7:0] out). rst_n is
asserted asynchronously and released on the second rising edge of ref_clk, and until then
every register is held at its reset value and writes have no effect.

.. include:: registers.rst
   :start-after: =========

Start-up sequence
-----------------

The sequencer (mdll_sequencer) steps through five states, which SEQUENCER.state reports. The
analog controls are registered on the falling edge of ref_clk, so each one changes half a
reference cycle after the state that sets it, away from the rising edges that the core
compares. The pump is biased in every state after reset (cp_en = 1), and where the table
shows the PFD in reset, pfd_reset holds UP and DN in the dump. Cycle counts are reference
cycles of 4 ns.

.. list-table::
   :header-rows: 1
   :widths: 10 20 16 16 28 10

   * - State
     - Ring
     - PFD
     - vctrl preset
     - Ends
     - Cycles
   * - reset (0)
     - held (sel high, count cleared)
     - in reset
     - mid-window
     - CTRL.start set (to search)
     - until start
   * - search (1)
     - free running, no injection
     - in reset
     - mid-window for the band trials, top and bottom for the confirmation
     - a band confirmed (to pull-in), or none (to reset, with search_failed set)
     - 370, at most 518
   * - pull-in (2)
     - held for 8 cycles, then launched by a reference rising edge and injected
     - in reset until after the launching edge, then live
     - window top until after the launching edge, then off
     - 256 cycles with the PFD live (to trim)
     - 265
   * - trim (3)
     - injected
     - live
     - off
     - last trim bit decided (to locked), or a code of 0 or 63 (to reset, with trim_failed set)
     - 438, or 527
   * - locked (4)
     - injected
     - live
     - off
     - a fault, which sets lost (to search)
     - lock after 25

Clearing CTRL.start returns the sequencer to reset from any state. While start is set, a
legal write to NDIV restarts the band search from any state. A ring_div count error in
pull-in or trim also restarts the search, without setting lost. From pull-in on, ring_div is
counted over back-to-back windows of 64 cycles, and a window that counts outside 62 to 66 is
a count error, because an injected ring counts 64.

In manual mode (CTRL.manual = 1) the search is skipped. Reset, a restart or a loss goes
straight to pull-in, and the core runs on the BAND and TRIM codes as written, while icp_range
keeps the value of the last search (1 after reset). With trim off (trim_en = 0 or
manual = 1), pull-in goes straight to locked and the trim code stays frozen.

Band search
~~~~~~~~~~~

The search starts at band 4 and decides the three band bits from the most significant down.
For each trial the band is applied with vctrl preset to mid-window, ring_div is given 8
cycles to settle, and its rising edges are counted over 64 cycles. A ring at the target
counts 64. A count of 64 or more keeps the bit set (the slower half of the remaining bands),
and a lower count clears it. The three trials end on two neighbouring bands that bracket the
target, and the band whose mid-window count lies nearer 64 is taken (the faster one on a
tie). When every trial counts fast, band 7 is taken, and when every trial counts slow,
band 0.

The chosen band is then confirmed with vctrl preset to the window top, where it must count 66
to 120, and to the window bottom, where it must count 62 or fewer. A band that counts under
66 at the top gives way to its faster neighbour (band code less one), and a band that fails
at the bottom to its slower neighbour (band code plus one). The neighbour is confirmed at the
top and the bottom in turn. A second failure, or a failure of band 0 under 66 at the top or
band 7 at the bottom, sets STATUS.search_failed, clears CTRL.start and returns the sequencer
to reset. Only one neighbour is tried in this way.

The ceiling of 120 keeps the window top under twice the target (128). Pull-in starts at the
window top, and a ring that starts above twice the target can settle there with ring_div
counting twice the target, which the count check then sends back to the same search. A band
that counts over 120 at the top gives way to the next slower band, and so on up to band 7,
which sets STATUS.search_failed if it too counts over 120. A band passed over at the ceiling
takes the place of the one neighbour, so any later failure at the top or bottom sets
STATUS.search_failed.

Each count takes 74 cycles: one to start the counter, 8 to settle, 64 to count and one to
act on the result. The search takes 370 cycles (three trials and two confirmations), 444 when
the neighbour follows a failure at the top, 518 when it follows a failure at the bottom, and
74 more for each band passed over at the ceiling.

The band that the model's search confirms from reset at each N is below (model bench at tt,
ss and ff on the circuits of 20debfd, the model fitted to the corner's block benches). Every
run locks in 4.41 us but N = 16 at ss, which locks in 5.01 us after a neighbour confirmation.

.. list-table::
   :header-rows: 1

   * - N
     - tt
     - ss
     - ff
   * - 12
     - 2
     - 2
     - 4
   * - 14
     - 2
     - 1
     - 3
   * - 16
     - 1
     - 1
     - 2
   * - 18
     - 0
     - 0
     - 2
   * - 20
     - 0
     - 0
     - 1

Pump current range
~~~~~~~~~~~~~~~~~~

The difference between the top and bottom counts of the confirmed band measures its tuning
gain over the window, and icp_range is set from it when the band is confirmed, so pull-in
already runs on the chosen range. Each threshold lies where two neighbouring ranges give loop
gains equally far from 0.14, taking the nominal range currents below, Cf = 2 pF,
fref = 250 MHz and a window of 0.40 V (its width at tt). The aim sits below the middle of
0.13 to 0.2 because a band's slope at the lock point is 0.9 to 1.9 times its mean over the
window, so the steepest lock point still gives a bandwidth under 10 MHz. The range currents
follow the switched-capacitor reference (about Csc vdd fref / 4), so Icp / Cf tracks the
capacitors and vdd rather than the resistors and temperature: at range 2 it reads 18.6, 17.6
and 20.1 uA per pF at tt, ss and ff, each at its own vdd (model bench at tt and make crossings
on b0d588b).

.. list-table::
   :header-rows: 1

   * - Top count less bottom count
     - icp_range
     - Nominal Icp (uA)
   * - 75 or more
     - 0
     - 20
   * - 53 to 74
     - 1
     - 28
   * - 37 to 52
     - 2
     - 40
   * - 36 or less
     - 3
     - 56

The range currents are mirrored from pump_bias, a switched-capacitor reference clocked by
ref_clk: Csc (172 fF) is shared with a node held at vdd / 4 by a servo amplifier while
ref_clk is low and emptied while it is high, and the servo's diode copies the mean current
into the pump's and the trim DAC's mirrors. The copy reads 3.7, 5.3 and 3.2 % under
Csc vdd fref / 4 at tt, ss and ff. The reference runs from the first ref_clk edge
whatever cp_en, and its servo settles over about half a microsecond, well inside the band
search. ``make bias`` (benches/pump_bias.sp, the block from rest with pb loaded by copies of
every device that the pump and the trim DAC hang on it, one of them measured into vdd / 2;
schematic) reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reference current (uA)
     - 7.24
     - 8.13
     - 6.12
   * - settled within 1 % from rest (ns)
     - 500
     - 508
     - 444
   * - ripple over the last cycle, peak to peak (%)
     - 0.26
     - 0.10
     - 0.74

Pull-in
~~~~~~~

Pull-in holds the ring with vctrl preset to the window top for 8 cycles. hold is then
released in the low phase of ref_clk, so the next reference rising edge launches the ring,
which starts fast. The PFD leaves reset and the preset opens in the low phase after that
edge, so the launching edge, which has no fb edge to pair with, never reaches the PFD. The
pump then pulls the ring down for 256 cycles. Pull-in ends on this count and not on a balance
test, because a static offset can hold every decision on one side.

Trim
~~~~

Trim starts at code 32 and decides the six code bits from bit 5 down by successive
approximation. Each bit is decided by 32 decisions of the sampler (early, captured on the
falling edge of ref_clk). More than 16 early decisions clear the bit, otherwise it stays set,
and the next bit is then set. Before each set of decisions the loop settles from the last
move for ceil(ln(move x 0.3 ps / 0.1 ps) / -ln(1 - 0.05)) cycles, which leaves 0.1 ps of a
move of 0.3 ps a code at the lowest loop gain (g = 0.05).

.. list-table::
   :header-rows: 1

   * - Bit decided
     - Move before it (codes)
     - Settling (cycles)
   * - 5
     - none from code 32, up to 32 otherwise
     - 0, or 89
   * - 4
     - 16
     - 76
   * - 3
     - 8
     - 62
   * - 2
     - 4
     - 49
   * - 1
     - 2
     - 35
   * - 0
     - 1
     - 22

Trim takes 438 cycles from code 32, where the code sits after reset. After a loss the code
is frozen through the search and pull-in, and trim first settles the move back to 32 for 89
cycles.

Locked
~~~~~~

The code that trim ends on is loaded into the lock integrator, which waits 22 cycles for the
last move to settle and then tracks. It sums the decisions of each window of 16 as a signed
count (early +1, late -1) and moves the code by one step only when the count passes +8
(down) or -8 (up), that is when 13 or more of the 16 fall on one side. After a move it waits
22 cycles. In a noiseless loop the code therefore dithers by one step at most. lock is
asserted 25 cycles after the sequencer enters locked.

Reset to lock
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Case
     - Search
     - Pull-in
     - Trim
     - Locked to lock
     - Total (cycles)
     - Total (us)
   * - from reset
     - 370
     - 265
     - 438
     - 25
     - 1098
     - 4.39
   * - from reset, neighbour band
     - 518
     - 265
     - 438
     - 25
     - 1246
     - 4.98
   * - after a loss, neighbour band
     - 518
     - 265
     - 527
     - 25
     - 1335
     - 5.34

The totals count from the rising edge of ref_clk at which the search starts, one cycle after
the write that sets CTRL.start. The specification limits reset to lock to 10 us.

Lock definition
---------------

lock (the output and STATUS.lock) is asserted while all of these hold:

* the sequencer is in locked,
* trim is live (CTRL.trim_en = 1 and CTRL.manual = 0),
* a trim search has completed since the last band search,
* the lock integrator tracks, after its 22 settling cycles,
* no fault was found in that cycle or the one before,
* the last 16 reference cycles in a row had no phase flag and vctrl inside the window,
* no trim walk is in progress (below),
* neither the reference watchdog nor the reference timer has fired.

The count of clean cycles runs through the trim search, so in a clean start lock rises on
the cycle the integrator starts tracking, and it never rises while the phase check flags.

With trim off or in manual mode lock reads 0, even while the loop holds its lock point.
Clearing trim_en or setting manual in locked drops lock in the next cycle and freezes the
code, and lock returns when trim is live again. Clearing trim_en during the trim search
freezes the half-searched code and moves the sequencer to locked with lock low. When trim is
live again the trim search runs again from code 32, and lock follows its end.

A trim search that ends at code 0 or 63 means that the static offset is beyond the trim
range. It sets STATUS.trim_failed, clears CTRL.start and returns the sequencer to reset, as a
failed band search does, so calibration never repeats without a status bit that says why.

A fault in locked sets STATUS.lost and the matching cause in LOSS, and returns the sequencer
to the band search (to pull-in in manual mode). The walk, runaway and slip causes act as
described below the table.

.. list-table::
   :header-rows: 1

   * - Cause (LOSS)
     - Fault
     - Checked
   * - count
     - a 64-cycle ring_div count outside 62 to 66
     - always
   * - rail
     - a trim code of 0 or 63 (STATUS.trim_railed)
     - with trim live
   * - phase
     - phase_err, sampled on the falling edge of ref_clk, high in 8 of the last 16 cycles
     - with trim live
   * - window
     - vc_high or vc_low, through a two-flop synchroniser, high for 8 cycles in a row
     - with trim live
   * - reference
     - the reference watchdog or the reference timer fired
     - always
   * - walk
     - 5 trim moves one way, the first and the fifth within 192 cycles
     - in locked, with trim live
   * - runaway
     - the phase or window rule above, during the trim search
     - in the trim search
   * - slip
     - phase_err in two cycles in a row while lock is high
     - in locked, with trim live

A walk takes lock low and sets LOSS.walk, but starts no search and sets no lost. Lock returns
16 clean cycles after the walk ends (a move the other way, or 192 cycles without a move). The
integrator moves at most one code every 38 cycles, so a sampler stuck at early or at late
drops lock within about 190 cycles, where it used to leave lock high for about 1,200 cycles
while the code walked to a rail. The count was sized from the logic bench's drift cases
(model, block figures typed at tt): the longest walk one way under a ring drift of 1 %/us was
4 codes, and at 4 %/us 12 to 15 codes at the integrator's top speed, which no count below 16
separates from a stuck sampler. Lock is therefore low during such fast drift too. A runaway
restarts the trim search with lost clear, so a ring that leaves the window during a retry is
never reported as trim_failed.

A slip takes lock low on the second of two phase flags in a row and sets LOSS.slip. The first
flagged comparison is the slip's, so lock is low two reference cycles after it. Like the walk,
a slip starts no search and sets no lost, and lock returns after 16 clean cycles. When the
disturbance goes on, the phase rule (8 flags in 16 cycles) follows and starts the search as
before. Injection replaces the ring's edge every cycle, so a reference phase step that the
loop tracks is flagged in its own comparison only, and the next comparison reads about a
quarter of the step. One flag therefore never takes lock down. In the logic bench (model,
block figures typed at tt, phase check at 17.0 ps with fb late and 19.0 ps with fb early) lock
stayed high through reference steps from 40 ps early to 70 ps late, whose second comparison
read at most 16.7 ps. An 80 ps late step flagged two comparisons and a 45 ps early one left
the ring's edge without its partner, and both took lock low. Deck L's +20 ps step, whose next
comparisons read 5 to 7 ps on transistors at every corner, lies well inside these bounds.
Without the slip rule lock stayed high in a gross slip until lost came, 9 or 10 cycles after
it. The logic bench's cases, each with the disturbance at reference edge 2000, gave:

.. list-table::
   :header-rows: 1

   * - Case
     - Disturbance in lock
     - Flagged comparisons
     - Lock low (cycles after the slip)
     - Then
   * - step_in_lock
     - reference 20 ps late from then on
     - 1 (-19.3 ps)
     - never
     - lock held, LOSS clear
   * - slip_in_lock
     - reference 200 ps late from then on
     - 5 in a row
     - 2
     - lock again 22 cycles after the slip, no search, lost clear
   * - unpaired_in_lock
     - one reference edge 60 ps early, ref_q with no fb_q
     - every cycle
     - 2
     - lost with LOSS.phase 9 cycles after the slip, new search
   * - gap_1_in_lock, slip_early, slip_late
     - one edge missing, 100 ps early or 100 ps late
     - every cycle
     - 2
     - lost with LOSS.phase, new search

The phase check flags an unpaired comparison as well as a large error, so the slip rule sees
a lone ref_q or fb_q in the same cycle as the phase rule does.

phase_err comes from the analog core and says that the last comparison's error was beyond
about 20 ps either way. vc_high and vc_low come from two comparators on vctrl, high above the
window top and below its bottom, so a band that drift leaves behind is found again before
vctrl or trim reach a rail. lost and the causes are sticky and are cleared by writing 1 to
them. A fault in the cycle of that write wins.

The phase check (phase_check, 29 transistors), the window comparators (window_comparator,
24 transistors) and the reference timer (ref_timer, 13 transistors) are placed in mdll_core,
whose outputs phase_err, vc_high, vc_low and ref_quiet drive the logic. The logic bench and
the bring-up run model them from their benches' figures at tt (window 0.543 and 0.150 V,
phase check 17.0 ps with fb late and 19.0 ps with fb early, timer trip 13.46 ns and clear
57 ps, schematic).

Two circuits watch the reference. The reference timer raises ref_quiet when no rising
ref_clk edge has come for its trip time, 13.07 to 13.87 ns at tt, ss and ff whether the
reference stops high or low (schematic, make ref_timer), so one missing edge never trips it
and four always do. ref_quiet falls within 80 ps of the next rising edge. ref_quiet sets a
flip-flop with an asynchronous set, which clears lock and holds pfd_reset at once, without a
clock. The reference watchdog counts ring_div edges in the ring_div domain and does the same
when 4 of them pass without a ref_clk edge, but ring_div runs only while the ring runs free
(the band search). In pull-in, trim and locked the ring waits at the mux for the missing
edge, so the timer covers those states. When the reference returns, the loss passes through a
two-flop synchroniser and on the third ref_clk edge sets STATUS.ref_lost (in locked also
STATUS.lost and LOSS.reference). The sequencer then starts the band search again, so the loop
locks again from the window top.

The loop recalibrates by itself after a loss while CTRL.start stays set, and lock returns
after a full calibration, at most 1335 cycles after the search restarts. Software should
treat clk_out as unlocked from the moment it reads lost, wait for lock, read LOSS, and then
clear lost and LOSS. A fall of lock with lost clear comes from a walk or a slip, which
LOSS.walk and LOSS.slip tell apart, and needs no action. When search_failed or trim_failed is
set, start has cleared itself and the loop stays in reset until start is set again.

Bandwidth definition
--------------------

The tuning-loop bandwidth is the -3 dB frequency of the transfer H(f) from reference phase to
ring phase, sampled once a reference cycle. Injection resets the ring's phase to the
reference edge every cycle, so the loop controls only the ring's period. The ring phase is
therefore taken as the running sum of the ring's own N-period intervals, each of which is the
detector error e (fb - ref) plus the reference period that it was compared against. The
ring's period returns to the reference period after a phase step, so H(0) = 1.

With the pump alone the loop is first-order. A detector error e changes the next error by
-g e, with the loop gain a reference cycle g = K Icp / (Cf fref) and
K = (1/f) df/dvctrl at the lock point, so that

.. math::

   H(z) = \frac{g z^{-1}}{1 - (1 - g) z^{-1}}, \qquad
   bw = \frac{f_{ref}}{2 \pi} \arccos\left(1 - \frac{g^2}{2 (1 - g)}\right)

which lies less than 1 % above -ln(1 - g) fref / (2 pi) for g up to 0.25. The specification
holds bw between 2 and 10 MHz at every corner, which is g from 0.049 to 0.221.

The ring's memory of the injected period (see Loop model) moves the period after an
injected edge by m times any change in the injected period, m being the memory's slope at
the lock point. The injected period changes by -e(k), so the ring's N periods move by
-g e(k) - m (e(k) - e(k-1)) from cycle to cycle, and

.. math::

   e(k+1) = (1 - g - m)\, e(k) + m\, e(k-1), \qquad
   H(z) = \frac{(g + m) z^{-1} - m z^{-2}}{1 - (1 - g - m) z^{-1} - m z^{-2}}

with roots near 1 - g and -m. The slow root sets the bandwidth. The alternating root lifts
``|H|`` towards fref / 2, where it reaches (g + 2m) / (2 - g - 2m), and it peaks above 1 once
m exceeds (1 - g) / 2.

The model bench measures H in the model. It runs the model from reset to lock and then
starts it twice in lock at the band, icp_range, trim code and vctrl that the first run ended
on, with trim frozen (trim_en = 0), because a trim move during the response would pass for
loop gain. Each run lasts 300 comparisons. In the first the reference steps 4 ps late from
comparison 40 on, and the second has no step. The step is below the time constant of the
ring's memory (about 7 ps at tt), so that H comes nearer the small-signal transfer that
jitter sees, and it is large enough that the model's 1 fs time resolution leaves at most
0.001 of it in the tail of the response at every corner. A 10 ps step hides the peaking at
ff (0 dB against 3.5 dB at 4 ps, on the parameters fitted at ff in a clean-clone CI run of
7b25c96, model). The two runs must agree before the step. The impulse response is

.. math::

   h(j) = \frac{e_{step}(40 + j) - e_{base}(40 + j)}{4\ \mathrm{ps}} + \delta(j)

for j from 0 to 259, the delta standing for the stretched reference period of the step
cycle. Taking the run without the step as the settled offset removes the start's own
settling, cycle by cycle. Over its last 20 cycles ``|h|`` must stay within 0.002, so that the
response has ended inside the run. H(f) is the sum of h(j) exp(-i 2 pi f j / fref).

``|H(10 kHz)|`` must lie within 0.05 of 1 and is printed as model.transfer_low. It differs from 1
when the pump's UP and DN currents differ, because the step reverses the sign of the
detector error in the step cycle. The other figures are therefore taken against it:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Printed as
     - Computed as
   * - model.bw_mhz
     - the lowest frequency above 10 kHz at which ``|H|`` falls below ``|H(10 kHz)|`` / sqrt(2),
       bracketed on a grid of 2000 log-spaced and 2000 evenly spaced frequencies from 10 kHz
       to fref / 2 and then found by bisection
   * - model.peaking_db
     - 20 log10 of the largest ``|H|`` on that grid over ``|H(10 kHz)|``, 0 when ``|H|`` never rises
   * - model.half_rate_db
     - 20 log10 of ``|H(fref / 2)|`` over ``|H(10 kHz)|``
   * - model.root_slow, model.root_alt
     - the two roots of a least-squares fit of h(j) for j from 1 to 40 as
       A r1^(j-1) + B r2^(j-1), searched on a grid of root pairs from -0.9995 to 0.9995 and
       refined five times; root_slow is the root nearer 1. Cycle 0 holds the step itself
       and is left out, so that the ring's memory of the stretched period, which is not
       linear in the step, enters only A and B. When one root alone leaves an rms
       residual within 0.01 ps, root_alt is 0
   * - model.root_fit_rms
     - the rms residual of that fit, as a share of the step

The bench also prints the figure of the slow mode alone, from a third run in which the
reference steps 10 ps late at comparison 40. After the step the errors start
g x 10 ps from the settled error (the mean of the 16 comparisons before the step, which must
lie within 0.2 ps of each other) and shrink by (1 - g) a cycle. model.g is 1 - exp(s), s
being the least-squares slope of the logarithm of the distance from the settled error over 8
cycles, each the mean of two neighbouring comparisons, after the first three cycles when
the model carries the memory. It
prints as model.bw_slow_mhz through -ln(1 - g) fref / (2 pi). The bench also prints
g_fitted, which is K Icp / (Cf fref) from the fitted parameters at the lock point with the
pump current of the side of the settled error.

The bench writes response.csv (h for each cycle from the step on) and transfer.csv (``|H|`` in
dB on the grid) to its run folder.

Loop model
----------

The loop model (model/mdll_model.sv) is a real-number SystemVerilog model of the core,
built with Verilator around the real RTL of the logic. Each analog block has a module of its
own, which carries only what the loop sees. The parameters are fitted at the corner by
analysis/fit.py from the block benches that the model bench runs first, and written to
model.params in the bench's run folder. They are fitted in every CI run and are never
committed.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Model
     - Fitted from
   * - ref_buffer
     - a fixed delay, one ref for the mux, counter, sampler and ref_clk
     - sampler bench (ref_delay_ps)
   * - ring (edge_mux, delay_cell, tap_buffer, ring_bias, buffer_bias, cap_bank)
     - frequency against vctrl for each band, a monotone cubic through the measured points
       and straight beyond the end points. Each of the four stages takes a quarter of the
       half period. The biases pass vctrl through, since the table is measured against vctrl,
       and the bank passes the band code. The mux delays each injected edge by
       c + a (1 - exp(-d / tau)), d being the injected period less the free-running one: the
       ring's first cell does not settle within a period, so the period after an injected
       edge remembers how long the ring waited at the mux. d is held to the span of
       injected periods that the bench measured.
     - ring bench (8 bands by 5 control voltages); select counter bench, injected case at
       N = 12 (inject_memory_c_ps, inject_memory_a_ps, inject_memory_tau_ps, inject_memory_d_low_ps, inject_memory_d_high_ps)
   * - select_counter
     - mux_out rising edges counted modulo N, sel raised in the low phase after count N - 1
       and released sel_delay_ps after the injected edge, the skew between the ref and fb
       qualifiers (from the injected cycles whose own edge lands within 3 ps of ref, since
       it grows with their spacing at ss), ring_div toggling at counts 0 and 2 floor(N/4). Both
       qualifiers pass levels while sel is high and for qualifier_window_frac of the last ring
       period after the injected edge, so a slow ring's own edge still reaches the PFD. Its
       other gate delays are fixed (10 ps to raise sel, 15 ps for the qualifiers and ring_div).
     - select counter bench (sel_delay_ps, qualifier_skew_ps, qualifier_window_frac)
   * - pfd
     - tri-state comparison of the qualified edges and the reset pulse; UP and DN are cleared
       pfd_clear_ps after each fall of ref_clk, so an unpaired edge lasts one cycle at most
     - pump bench (pfd_reset_ps, pfd_clear_ps)
   * - charge_pump
     - UP and DN currents for each icp_range, and an overlap current during the reset pulse
       that gives the measured offset at code 32 for that range
     - pump bench (icp_up_rR_ua, icp_dn_rR_ua, pump_offset_rR_ps)
   * - trim_dac
     - a current during the reset pulse proportional to the code less 32, one trim step of
       lock point a code for each range
     - pump bench (trim_step_rR_ps)
   * - loop_filter
     - Cf, a constant leakage current, and the three preset taps reached with the measured
       settling
     - pump bench (cf_pf, idle_leak_offset_ps or filter_leak_offset_ps, preset_error_pct)
   * - sampler
     - early as the level of fb at the reference edge shifted by the time offset, read after
       the latch delay
     - sampler bench (sampler_offset_ps, early_delay_ps)
   * - divider, output_buffer
     - fixed delays (12 ps and 10 ps), outside the loop
     - not fitted

The pump bench gives the leakage of the whole idle vctrl node as a signed lock-point offset,
positive where it charges vctrl, and the model's filter leaks that way. Where only the filter's
own figure is printed, which has no sign, it is taken as charging vctrl. The preset taps are taken from the
pump bench where it prints them (preset_top_v, preset_mid_v, preset_bottom_v), and otherwise
placed at vdd - 0.15 V, vdd / 2 and 0.15 V. A case file can
override any parameter and add keys that the logic bench uses (a ring frequency scale and
drift, a ring_div frequency error, a detector offset, a pump gain scale or a forced loop
gain).

The model's figures at tt below were printed by the model bench (``signoff sim
signoff/mdll.toml model --corner tt`` on the circuits of b0d588b), with the ring's memory of
the injected period in the model (fitted at tt as c = 0.55 ps, a = 1.70 ps, tau = 7.66 ps).
They are figures of the model, fitted to the schematic's block benches; the figures at every
corner are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed as
     - Limit
     - tt
   * - reset to lock (us)
     - model.lock_time_us
     - at most 10
     - 4.41
   * - values of N from 12 to 20 that do not lock within 10 us from reset
     - model.search_failures
     - 0 (project row)
     - 0
   * - tuning-loop bandwidth from the step (MHz)
     - model.bw_mhz
     - 2 to 10
     - 6.605
   * - loop gain from the step
     - model.g
     -
     - 0.145
   * - loop gain from the fitted parameters
     - model.g_fitted
     -
     - 0.187
   * - bandwidth from the fitted gain (MHz)
     - model.bw_fitted_mhz
     -
     - 8.22
   * - band, icp_range and trim code in lock
     - model.band, model.icp_range, model.trim
     -
     - 0, 2, 29
   * - vctrl in lock (V)
     - model.vctrl
     -
     - 0.319
   * - K at the lock point (per volt)
     - model.k_per_v
     -
     - 2.50
   * - Icp on the side of the settled error (uA)
     - model.icp_ua
     -
     - 37.5
   * - settled detector error (ps)
     - model.lock_error_ps
     -
     - 0.93
   * - detector error swing over the last 16 cycles (ps)
     - model.lock_error_pp_ps
     -
     - 0.035

Transistor loop
---------------

Deck L is the whole core on transistors with the trim integrator and lock detector of the
real RTL in d_cosim. It starts from the band, icp_range, trim code and control voltage that
the model's calibration ends on at the corner, with vctrl set so that the free-running ring
is 30 ps fast over a reference period. The pump reference's two slow nodes start at their
settled values for the corner (an operating point with Csc as 1 / (Csc fref), then 75
reference cycles). The PFD is released three reference periods after the supplies ramp, once
the pump's balance amplifier has settled. Twenty comparisons settle the
loop, and the next sixteen form the lock window, which gives the lock wander, the
deterministic jitter, the spur and the power. The reference then steps 20 ps late, and
the detector errors of the 16 comparisons after the one that holds the step are compared
with the model run from the same state, each series less the mean of its own 16 cycles
before the step. loop.step_error_pct is the largest difference over the transistors' peak.
The deck also prints the loop's roots, fitted as e(k+1) = p e(k) + q e(k-1) + r to the lock
window (loop.root_slow, loop.root_alt) and to the 17 comparisons from the step on
(loop.step_root_slow, loop.step_root_alt), and whether lock is high at the step
(loop.lock_at_step).

Deck L runs at a 2 ps time step with the step at tt, ss and ff (57 reference periods after
the launch). At ff the lock window's figures move with the time step (dj 1.43 ps at 1 ps and
1.89 ps at 2 ps, injected-cycle error -0.66 and 0.12 ps, deck L by hand at bc6fc84 and
0cff3da), while every row keeps its margin; a 1 ps deck with the step would take about 66
CPU-minutes a corner (design notes, Time step of the transistor decks). The specification's
two-run form, a behavioural settling run before a shorter transistor deck, was built and run
at tt and is not used: it cost more and missed the lock row (design notes, Two-run form of
the closed loop).

Rows of the project's own in the sign-off configuration hold deck L's own figures at every
corner: the logic acts (deck_logic_live), lost is never set and lock never falls in the deck
(deck_lost, deck_lock_falls), lock is high at the step (deck_lock_at_step), and the phase
check and the window comparators raise no flag in the lock window (deck_phase_flags,
deck_window_flags).

The phase detector's output delays and charge gain were read by ``make detector`` (the
signoff schedule: leads from -20 to +20 ps set at ref_q and fb_q) on the circuits of
df30763, with the core's reference buffer, select counter, pump, trim DAC, sampler and lock
detector leaves around the PFD and the ring's edges from sources. They are schematic figures
at a 2 ps step, on the pump and 1 pF filter before the switched-capacitor reference; the
bench has not been run on the present circuits:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - spread of UP's rise after ref_q over -20 to +20 ps of lead (ps)
     - 0.22
     - 0.28
     - 0.26
   * - spread of DN's rise after fb_q over the same leads (ps)
     - 0.26
     - 0.27
     - 0.33
   * - charge a ps of lead, UP first and DN first (aC/ps)
     - 27.5, 26.0
     - 45.5, 43.9
     - 21.0, 20.1
   * - trim and range of the run
     - 30, 1
     - 27, 2
     - 31, 0

At ff the charge a comparison depends on the transient's step near zero net width: at
0.5 ps it is one straight line through the point where UP and DN swap order, at deck L's
2 ps it strays by about 30 aC, 1.5 ps of Icp at range 0 (design notes, The detector as the
core drives it).


Starts from the slow side
~~~~~~~~~~~~~~~~~~~~~~~~~

``make slow50`` and ``make slow150`` run deck L's netlist with the free-running ring aimed 50
and 150 ps slow over a reference period. At tt (band 0, range 2, trim 29 and vctrl 0.319 V,
the loop bench's calibration, given as START; 2 ps time step, the trim logic live; run
folders build/loop/tt/slow50 and build/loop/tt/slow150, schematic, circuits of b0d588b) the
ring's own edge arrives after the fb qualifier has closed in the first comparison. The PFD
then holds UP until the per-cycle clear, and vctrl rises by 42 and 41 mV. The ring comes back
about 300 and 250 ps fast and settles with neighbouring errors in a ratio of about 0.79. Both
lock windows were fully paired, with 0.13 and 0.10 ps of wander, so both decks end in lock.
The detector error and the UP and DN widths, read from the waveforms:

.. list-table::
   :header-rows: 1

   * - Comparison
     - 50 ps slow: error, UP, DN (ps)
     - 150 ps slow: error, UP, DN (ps)
   * - 1
     - unpaired, 1971, 0
     - unpaired, 1875, 0
   * - 2
     - -302.4, 39.0, 342.5
     - -100.4, 39.0, 140.5
   * - 3
     - -335.4, 39.0, 375.6
     - -255.1, 39.1, 295.3
   * - 4
     - -264.6, 39.1, 304.8
     - -201.0, 39.1, 241.2
   * - 5
     - -208.4, 39.1, 248.6
     - -158.0, 39.1, 198.2
   * - 10
     - -63.8, 39.1, 103.9
     - -47.8, 39.1, 87.8
   * - 20
     - -6.02, 38.1, 45.2
     - -4.52, 37.9, 43.4
   * - 52
     - +0.44, 38.5, 39.1
     - +0.44, 38.5, 39.1

These decks have run at tt only. A negative error is fb ahead of ref.

Performance
-----------

Figures come from the schematic. The ring and divider rows were printed by the clean-clone
CI run of 2e4e461 (``signoff run signoff/mdll.toml``), on circuits that have not changed
since; the model and loop rows by ``signoff sim signoff/mdll.toml model`` and ``loop`` at
each corner on the circuits of b0d588b (the model at ss and ff from make crossings, whose
crossings at 0.665 V, 125 C and 0.735 V, -40 C are those corners); and the row of deck U
at tt by its make target before the pump's complement loads, the drain-steered trim DAC,
deck L's launch at 17 ns and the switched-capacitor pump reference went in. Deck L ran at 2 ps with its step at tt, ss and ff. At ff
it sits in a period-two cycle in its lock window, so the lock wander and the figures of that
window at ff are those of the cycle (design notes, The detector as the core drives it). The
results table of the README lists every row of the specification with its status.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Bench
   * - ring range, all bands, vctrl 0.15 V to vdd - 0.15 V (GHz)
     - 1.24 to 8.25
     - 1.09 to 6.71
     - 1.71 to 10.41
     - ring
   * - smallest band overlap (% of the narrower band)
     - 68.2
     - 45.4
     - 79.1
     - ring
   * - K at the band middles (per volt)
     - 2.52 to 2.85
     - 1.87 to 2.21
     - 2.74 to 3.05
     - ring
   * - clk_out duty over the nominal run and 20 seeds (%)
     - 49.89 to 50.49
     - 49.98 to 50.83
     - 49.76 to 50.20
     - divider
   * - reset to lock (us)
     - 4.41
     - 4.41
     - 4.41
     - model
   * - tuning-loop bandwidth (MHz)
     - 6.61
     - 7.34
     - 4.67
     - model
   * - lock wander, last 16 of 36 comparisons (ps)
     - 0.211
     - 0.280
     - 2.209
     - loop, deck L
   * - first detector error (ps)
     - 25.64
     - 29.43
     - 22.90
     - loop, deck L
   * - deterministic jitter after trim (ps)
     - 1.258
     - 1.856
     - 2.257
     - loop, deck L
   * - reference spur (dBc)
     - -47.9
     - -44.7
     - -73.1
     - loop, deck L
   * - analog power in lock, clk_out into 50 fF (mW)
     - 0.307
     - 0.337
     - 0.294
     - loop, deck L
   * - injected cycle less the others, in lock (ps)
     - -1.42
     - -1.60
     - -0.47
     - loop, deck L
   * - deterministic jitter, trim held at 32 (ps)
     - 2.70
     - not run
     - not run
     - make deck_u
   * - model against transistors, +20 ps step (%)
     - 8.35
     - 21.84
     - 65.10
     - loop, deck L

The model's agreement on the step is met at tt and missed at ss and ff, against at most 20 %.
At ss it misses by 1.84 points: in the first comparison after the step the transistors respond
5.34 ps and the model 4.18 ps, since on transistors the vctrl step is 1.06 times the model's,
the ring's K at the lock point is 2.00 per volt against the 1.88 that the model reads from the
ring bench's five control steps, the ring's memory adds 0.82 ps against 0.57 ps, and the core's
ref edge moves with fb by 0.47 ps (loop bench at ss, read by make step_replay, schematic). The
one attempt (the ring bench at nine steps) met ss at 18.45 % but took ff from 65.10 to
72.10 % and was not kept (design notes, The model's agreement at ss on the
switched-capacitor reference).

Logic implementation
--------------------

The logic (mdll_logic and the modules below it) is taken through the stock OpenROAD flow of
the ASAP7 platform by flow/run.sh with flow/config.mk and flow/constraint.sdc. Synthesis maps
to the slow Liberty, and placement, the clock tree and routing are repaired against the slow
and fast Liberty together, with 20 ps of setup and hold margin. The routed layout is then timed
once with each Liberty alone, on parasitics extracted from the routing, under a derate of 0.95
early and 1.05 late that is read back from the timer. The flow runs once in sign-off (bench
flow), because its corners are the Liberty corners and no ngspice corner bears on it.

.. list-table::
   :header-rows: 1

   * - Clock or path
     - Constraint
   * - ref_clk (port clk)
     - 4000 ps
   * - ring_div
     - 800 ps, below the 1129 ps of the fastest band at the window top (10.63 GHz at ff,
       125 C and 0.735 V) over N = 12 in the band search
   * - ring_div to ref_clk (Gray count into its synchroniser) and ref_clk to ring_div
     - data path within one ring_div period, no hold check
   * - ring_div to lock, pfd_reset and reg_rdata (the watchdog's missing flag)
     - one ring_div period beyond the ports' output delay
   * - other inputs and outputs
     - 800 ps (a fifth of ref_clk) against ref_clk
   * - drivers of the inputs
     - BUFx2 for the host's clk, rst_n and register bus; the kit's cell of the core's own
       driver for each flag: INVxp67 for phase_err, INVxp33 for vc_high, vc_low, ref_quiet,
       early and ring_div (vc_low's rise is weaker still, a source of one bias unit)
   * - loads on the outputs
     - 40 fF on preset[0] and 15 fF on preset[1], which drive the loop filter's preset
       switches (338 and 114 gate fins), and 3 fF on every other output (at most 16 fins)

The missing flag reaches lock, pfd_reset and STATUS.lock without a synchroniser, since ref_clk
stops in a reference gap. A status read can therefore see STATUS.lock change within the read
cycle when the reference fails.

The figures below come from the layout, printed by ``signoff sim signoff/mdll.toml flow`` on
the logic of b0d588b, whose pump range thresholds follow the 2 pF filter and the aim of 0.14.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Limit
   * - setup slack (ns)
     - 0.1200
     - 0.4600
     - at least 0
   * - hold slack (ns)
     - 0.0576
     - 0.0164
     - at least 0
   * - derate applied by the timer (%)
     - 5.00
     - 5.00
     - at least 5
   * - violations after detailed routing
     - 0
     -
     - 0
   * - cells, fill and tap cells left out
     - 2696
     -
     -
   * - cell area (um2)
     - 330.36
     -
     -

All 349 registers map to DFFASRHQNx1, and the repair after the clock tree inserted 294 hold
buffers; the one after global routing found no hold violation. The plot shows the routing layers M2 to M7
of 6_final.gds from ``make flow`` at e77587b (2662 cells, setup slack 0.1201 and 0.4601 ns),
before the inputs' drivers and the band ceiling changed, drawn by flow/plot_layout.py.

.. image:: plots/routed_logic.png
   :width: 400
