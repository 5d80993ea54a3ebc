Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete failing case and
the plan was changed. The table keeps the case, its severity, the fix and the run that
covers it. Status says whether the covering run exists in this release or waits for a part
that is not built yet (the logic, the loop model or the slow and fast corners of the closed
loop). Every waiting item is also listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - O1
     - high
     - A non-inverting mux, three inverting cells and an inverting tap buffer give four
       inversions, so the ring latches instead of oscillating.
     - Two delay cells and the second cell's tap buffer close the ring (three inversions).
       The first tap buffer carries the same load and clocks the divider.
     - ``ring`` bench, every band and control voltage
     - covered at tt, ss and ff
   * - O2
     - high
     - ref reaches the tri-state PFD unqualified, so after release the first ref edge is
       unpaired and every later ref edge pairs with the wrong fb edge. vctrl runs away.
     - ref and fb pass identical gates qualified by sel. The PFD is held in reset until
       after the first injected edge and the pump is enabled then.
     - ``loop`` bench, deck L start-up on transistors
     - covered at tt and ss; at ff injection is lost in cycle 3 (pump overshoot)
   * - O3
     - high
     - With the counter clocked from fb, a ring 20 ps fast wraps the counter on its own edge
       and drops sel before ref arrives, so ref is never injected.
     - The counter is clocked from the mux output. sel falls a set delay (at least 30 ps)
       after the injected edge.
     - ``loop`` bench: sel delay and late-sel margin printed, rows lock_tt and lock_start
     - covered at tt; the late-sel margin is negative at ss for a 6 GHz ring
   * - O4
     - high
     - A single-ended sampler clocked by ref decides several ps after the crossing, and trim
       builds that delay into the ring.
     - StrongARM with fb and ref as its differential inputs, clocked at mid-ramp by a
       delayed ref, so the aperture delay cancels.
     - ``loop`` bench: sampler time offset printed at the corner
     - nominal offset covered at tt and ss, spread over mismatch seeds waits
   * - O5
     - medium
     - One long deck ending on a +20 ps step reads the step as lock wander, and at g = 0.05
       it needs about 40 minutes.
     - Two decks, each under 100 cycles: L ends in lock (lock, dj, spur, power), U gives
       dj_pretrim and the step response.
     - ``loop`` bench run time in the design notes
     - deck L covered, deck U waits
   * - M1
     - high
     - A static offset of +4 ps makes every pull-in decision late, so a balance test never
       passes and trim never starts. A residual of fixed sign then drops lock.
     - Pull-in exits on a count of 256 cycles. In lock, trim moves one step at a time. Lost
       is raised only on a ring_div count error or trim at a rail.
     - logic bench with a model offset of +4 ps
     - waits for the logic
   * - M2
     - high
     - The band is chosen at the window top and never checked, so a small temperature rise
       rails vctrl and the loop cycles through pull-in. A slowest band still too fast is
       reported as success.
     - Search at mid-window, confirm at the window top (count 66 or more) and bottom (62 or
       fewer), otherwise search_failed. Lost and pull-in time-out return to search.
     - logic bench: temperature ramp, slowest band too fast, fastest band too slow
     - waits for the logic
   * - M3
     - medium
     - ring_div sampled on ref_clk beats at a few MHz and cannot be counted. early can
       resolve late and split across flops.
     - Gray counter in the ring_div domain with a two-flop synchroniser, ring_div toggling at
       counts 0 and N/2, early captured on the falling edge of ref_clk.
     - logic bench with ring_div off frequency, flow constraints
     - ring_div built in the select counter, the rest waits for the logic
   * - M4
     - medium
     - NDIV reset to 0 maps to N = 16 and locks silently. TRIM = 0 is a rail. A refused NDIV
       write still restarts the search.
     - NDIV resets to 20, TRIM to 32, BAND and TRIM mirror the live codes, a refused write
       only sets bad_n.
     - logic bench register cases, Icarus reset test
     - waits for the logic
   * - M5
     - medium
     - Settling windows sized for g = 0.12 leave 29 % of each trim move at g = 0.05.
     - Every settling count is sized for g = 0.05.
     - logic bench at g = 0.05, row lock_time
     - waits for the logic and the model
   * - B1
     - high
     - 15 % band overlap with the corner spread of the cards needs a high K, which puts the
       loop bandwidth over 10 MHz at ff.
     - Icp about 30 uA at Cf about 1 pF, K printed at each band's middle. If K Icp / Cf still
       leaves the window, Icp gets a range setting chosen with the band.
     - ``ring`` bench (K per band) at every corner, row bandwidth
     - K printed (1.4 to 2.0 per volt at tt and ff, over the plan), bandwidth waits for the model
   * - B2
     - high
     - The planned single deck needs 174 cycles at g = 0.05, about 43 minutes against 30.
     - As O5. The cost of a time step is measured on a five-cycle deck before the decks are
       sized.
     - time-step cost and deck L run time in the design notes
     - covered at tt
   * - B3
     - medium
     - An UP/DN imbalance trim moves the lock point by t_rst dI / Icp, so its step follows
       the PFD reset pulse, and 6 bits cannot hold both step and range over its spread.
     - Reset pulse held to 40 ps +/- 20 %, pre-trim offset within +/- 6 ps, trim step
       0.25 to 0.35 ps with a range of at least +/- 7.9 ps.
     - ``loop`` bench: reset pulse, trim step and range printed at the corner
     - covered at tt and ss; at ff the loop bench stops at deck L before it prints them
   * - B4
     - medium
     - A 4 ps buffer allowance and a +/- 1 % divider use the whole duty limit before mismatch.
     - Buffer rise and fall within 1.5 ps, divider within +/- 0.6 % over seeds.
     - ``divider`` bench, rows duty_low and duty_high
     - covered at tt, ss and ff
   * - B5
     - medium
     - The lock-time budget did not follow the state table.
     - Budget rewritten from cycle counts: search 360, pull-in 256, trim 672 at most.
     - row lock_time
     - waits for the model

Cases from the second review
----------------------------

These were found by reading the plan and were checked against it. Each holds for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - Three one-bit decisions at mid-window end on the band whose middle is just below the
       target, not on the nearest band. With 25 % overlap a band reaches only half a range
       past its middle, so at N = 16 (4.0 GHz) between bands of 2.90 to 3.90 GHz and 3.65 to
       4.65 GHz the search picks the first, counts 62 at the window top and fails, while the
       second would count 74 and 58.
     - When confirmation fails the search moves one band towards the target and confirms
       again before search_failed is set. Adjacent bands must also overlap by at least 7 % of
       frequency, so that one band always meets both count limits (66 and 62).
     - ``ring`` bench, project row band_overlap_frequency (at least 7 %); logic bench case
       with the target between two band middles
     - ring part covered, search rule waits for the logic
   * - R2
     - high
     - Deck U steps the reference by +20 ps. If the compared cycles include the step cycle,
       the peak is 20 ps and 4 ps of difference passes, so a model with no pump gain (2.4 ps
       off at tt) or twice the gain passes the 20 % limit.
     - The 16 compared cycles start after the cycle that holds the step, so the peak is the
       loop's own response (g times 20 ps), and each run's settled offset is subtracted first.
     - ``loop`` bench, deck U against the model, row model_agreement
     - waits for deck U and the model
   * - R3
     - medium
     - With trim off (trim_en = 0 at reset, or manual) a ring that stays fast stalls at the
       mux every cycle. The counter waits with it, so no count error occurs and trim cannot
       rail. lock stays high while clk_out carries tens of ps of deterministic jitter.
     - lock is asserted only while trim is live (trim_en = 1 and manual = 0), so a ring that
       stays fast walks trim to a rail and raises lost. In manual mode or with trim off, lock
       reads 0.
     - logic bench case with trim_en = 0 and a fast band, and one in manual mode
     - waits for the logic
