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

PERFORMANCE_TABLE
