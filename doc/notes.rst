Design notes
============

Failures met while the blocks were designed and the loop was closed, each with its cause
and fix, and the simulation costs that size the closed-loop decks. Figures name their run.
All of them come from the schematic, with cwire on every local net.

Simulation cost
---------------

BSIM-CMG through OSDI dominates every closed-loop run. Each device costs about 10 us per
Newton iteration, and a device that never switches costs as much as one that does.

Failures and fixes
------------------
