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
   * - n0 n1 n2
     - in
     - N = 12 + 2 (4 n2 + 2 n1 + n0)
   * - inj_en
     - in
     - reference injection on; low runs the ring free for the band search
   * - hold
     - in
     - holds sel high with the count cleared, so the next reference rising edge launches the ring
   * - pfd_reset, cp_en
     - in
     - PFD held in reset, pump enabled
   * - p1 p0
     - in
     - vctrl preset: 00 off, 01 mid-window, 10 window top, 11 window bottom
   * - early
     - out
     - sampler decision, high when fb leads ref, valid 50 ps after the reference rising edge
   * - ring_div
     - out
     - ring frequency over N, square wave, toggles at counts 0 and N/2
   * - ref_clk
     - out
     - buffered reference for the logic
   * - clk_out
     - out
     - N x 125 MHz, 50 % duty cycle

Start-up and lock detection
---------------------------

The logic that drives the core is not part of this release, and the closed-loop run uses
fixed codes. The rules below bind its design.

* The band search counts ring_div over 64 reference cycles at mid-window for each of the
  three band bits, then confirms the chosen band at the window top (count 66 or more) and
  at the bottom (62 or fewer). When the confirmation fails the search moves one band
  towards the target and confirms again, and only then sets search_failed. Adjacent bands
  overlap by at least 7 % of frequency, so one band always meets both counts.
* Pull-in holds the ring, presets vctrl to the window top and releases the ring in the
  reference's low phase. The PFD stays in reset until after the first injected edge, and
  the pump turns on then.
* lock is asserted only while trim is live (trim_en = 1 and manual = 0). In lock, trim moves
  one step a decision, and a ring_div count error or trim at a rail raises lost and returns
  to the search. A ring that stays fast therefore walks trim to a rail and is reported.
  With trim off or in manual mode, lock reads 0.

Performance
-----------

Figures come from the schematic, printed by the sign-off run (``signoff run
signoff/mdll.toml``) at the corners named. The results table of the README lists every row
of the specification with its status.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Bench
   * - ring range, all bands, vctrl 0.15 V to vdd - 0.15 V (GHz)
     - 1.98 to 7.83
     - 1.79 to 6.22
     - 2.73 to 10.12
     - ring
   * - smallest band overlap (% of the narrower band)
     - 66.3
     - 35.3
     - 77.8
     - ring
   * - K at the band middles (per volt)
     - 1.38 to 1.84
     - 0.82 to 1.29
     - 1.60 to 1.97
     - ring
   * - clk_out duty over the nominal run and 20 seeds (%)
     - 49.90 to 50.49
     - 49.98 to 50.84
     - 49.76 to 50.20
     - divider
   * - lock wander, last 16 of 38 cycles (ps)
     - 0.25
     - 0.58
     - no lock
     - loop, deck L
   * - deterministic jitter, trim preset (ps)
     - 9.93
     - 11.89
     - no lock
     - loop, deck L
   * - reference spur (dBc)
     - -28.9
     - -26.6
     - no lock
     - loop, deck L
   * - analog power in lock, clk_out into 50 fF (mW)
     - 0.209
     - 0.199
     - no lock
     - loop, deck L
