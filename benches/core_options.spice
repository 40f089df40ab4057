* Transient settings of every whole-core deck
* reltol 2e-4: at the default 1e-3 the core stopped with "timestep too small" at vcmo as p1e
* rose, once in every 3 to 9 us of record at tt (doc/notes/core-run-cost.md), and none of
* abstol, rshunt, gmin, itl4, trap or the circuit changes tried there removed it. At 2e-4,
* every whole-core record of the last two clean-clone CI runs (three corners each) ran to its
* end. KLU saved 9 % a run; the step ceiling of each deck's .tran is 2 ns, where 0.5 ns cost
* 30 % more time points.
.options reltol=2e-4 klu
