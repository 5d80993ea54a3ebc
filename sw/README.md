# Bring-up code

The bring-up code drives the register map through `mdll::RegisterBus`, which gives register
reads and writes and a wait in reference cycles. On silicon the bus is the host's register
port. Under Verilator, `ModelHarness` owns the Verilated loop model (mdll_model around the real
logic) and implements the bus. It changes the port's inputs only at a falling edge of ref_clk,
and a read holds the address for one whole cycle. Register addresses and fields come from the
generated header mdll_regs.h.

## Calibration

`calibrate()` writes N to NDIV and reads STATUS.bad_n and NDIV back, since a refused N only
sets bad_n. It clears the sticky STATUS.lost, writes CTRL with start and trim_en, and then
polls STATUS every 16 reference cycles until lock or search_failed is set or the timeout
passes. The result gives the outcome, the last STATUS and the live BAND and TRIM codes.

| Outcome | STATUS after the poll |
| --- | --- |
| locked | lock set |
| band search failed | search_failed set, CTRL.start cleared by the logic |
| N refused | bad_n set, NDIV unchanged |
| no lock in time | neither flag within 3000 cycles (12 us) |

Note that the logic synchronises rst_n and ignores the register port for two reference
cycles after the release, so the harness waits four cycles before the first access.

## Bring-up run

`bringup PARAMS CANNOT_LOCK FOLDER` runs two model instances. The first starts from reset with
the fitted parameters. The second adds the model keys in CANNOT_LOCK, with which no band can
reach the target. Each step prints one line, and the run ends with `bringup_failures = N`. An
exception (the model finished early, or ref_clk stopped) ends the run with exit code 2.

| Step | Passes when |
| --- | --- |
| reset | NDIV reads 20, lock and search_failed are clear |
| lock_n20 | locked at N = 20 with the trim code off the rails, and the lock output high |
| refuse_n13 | a write of 13 is refused, bad_n is set, NDIV stays 20 and lock stays set |
| lock_n16 | a legal write of 16 restarts the search and the loop locks again |
| report_failed_search | the second model ends with search_failed and lock low |

benches/logic.py builds the run with Verilator and g++ and reads `bringup_failures`.
