# Bring-up code

The bring-up code drives the register map through `mdll::RegisterBus`, which gives register
reads and writes and a wait in reference cycles. On silicon the bus is the host's register
port. Under Verilator, `ModelHarness` owns the Verilated loop model (mdll_model around the real
logic) and implements the bus. It changes the port's inputs only at a falling edge of ref_clk,
and a read holds the address for one whole cycle. Register addresses and fields come from the
generated header mdll_regs.h.

## Calibration

`calibrate()` writes N to NDIV and reads STATUS.bad_n and NDIV back, since a refused N only
sets bad_n. It clears the sticky STATUS bits (lost, trim_failed, ref_lost) and every cause in
LOSS, writes CTRL with start and trim_en, and then polls STATUS every 16 reference cycles until
lock, search_failed or trim_failed is set or the timeout passes. The result gives the outcome,
the last STATUS, LOSS, the sequencer state and the live BAND and TRIM codes.

| Outcome | STATUS after the poll |
| --- | --- |
| locked | lock set (ref_lost may be set too, when the reference stopped and returned) |
| band search failed | search_failed set, CTRL.start cleared by the logic |
| trim search failed | trim_failed set, the trim code at 0 or 63, CTRL.start cleared by the logic |
| reference lost | no lock within the timeout, ref_lost set |
| N refused | bad_n set, NDIV unchanged |
| no lock in time | none of these within 3000 cycles (12 us) |

The register port runs on ref_clk, so a reference that has stopped can be seen in ref_lost
only after it returns.

Note that the logic synchronises rst_n and ignores the register port for two reference
cycles after the release, so the harness waits four cycles before the first access.

## Bring-up run

`bringup PARAMS CANNOT_LOCK CANNOT_TRIM REFERENCE_GAP FOLDER` runs four model instances. The
first starts from reset with the fitted parameters. The others add the model keys in
CANNOT_LOCK (no band can reach the target), CANNOT_TRIM (the sampler stuck at early) and
REFERENCE_GAP (reference edges missing during the band search). Each step prints one line, and
the run ends with `bringup_failures = N`. An
exception (the model finished early, or ref_clk stopped) ends the run with exit code 2.

| Step | Passes when |
| --- | --- |
| reset | NDIV reads 20, lock and search_failed are clear |
| lock_n20 | locked at N = 20 with the trim code off the rails, and the lock output high |
| refuse_n13 | a write of 13 is refused, bad_n is set, NDIV stays 20 and lock stays set |
| lock_n16 | a legal write of 16 restarts the search and the loop locks again |
| report_failed_search | the second model ends with search_failed and lock low |
| report_failed_trim | the third model ends with trim_failed, the trim code at a rail and lock low |
| report_ref_lost | the fourth model locks after the gap, with ref_lost set |

benches/logic.py builds the run with Verilator and g++, with the lock detector's leaves in the
model, and reads `bringup_failures`. The model keys come from the logic bench's cases whose
reads are named failed_search, failed_trim and lost_reference.
