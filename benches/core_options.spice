* Transient settings of every whole-core deck
* The project's global options hold reltol at 1e-4 for the short benches; the whole core runs
* at the simulator's default 1e-3, which moved the sampled output by at most 13 uV against
* 2e-4 at tt. KLU saved 9 % a run; the step ceiling of each deck's .tran is 2 ns, where 0.5 ns
* cost 30 % more time points for the same samples (doc/notes/core-run-cost.md).
* abstol = 100 pA: at the default 1 pA, runs at 1e-3 stopped with "timestep too small" at vcmo
* as p1e rose, where the boosters' precharge and pass devices on vcmo cross zero current. The
* smallest current that matters here, a summing node's charge over a phase, is a thousand
* times larger.
.options reltol=1e-3 klu abstol=1e-10
