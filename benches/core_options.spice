* Transient settings of every whole-core deck
* reltol 1e-3, ngspice's default (signoff/ullscf.toml sets 1e-4 for every bench). Earlier
* cores stopped at 1e-3 with "timestep too small" at vcmo as p1e rose and ran at 2e-4
* (doc/notes/core-run-cost.md); the present core ran every whole-core deck through at 1e-3 at
* every corner, in about 0.6 times the time, with gain and rejection within 0.03 dB, THD within
* 0.5 dB and top's samples within 1 uV of 2e-4 (the note's part "reltol 1e-3 again"). The cause of the earlier
* stops was not found, so a stop in a later run is a failed run, not a skip.
* KLU saved 9 % a run; the step ceiling of each deck's .tran is 2 ns, where 0.5 ns cost 30 %
* more time points.
* acct prints the accepted and rejected time points of decks without a .control section (top);
* the others print them with rusage all.
.options reltol=1e-3 klu acct
