# Design review table

The plan was reviewed before any circuit was drawn (findings R1 to R8), and a second review
of the plan added case C1. The review of the first whole circuit added D1 and P1, P2 (the rows
here are the trim DAC's), and the review of the half-unit DAC scheme F1 to F4. Each row names the finding, its severity, what the design does about
it and the bench, test or run that answers it. Rows whose answer is not built yet say so and
stand on signoff/pending.

| case | failing case | severity | fix | answered by |
|---|---|---|---|---|
| R1 | A transmission gate on a 0.55 V node is off at 1.08 V, slow and cold | high | NMOS switches with gates above the supply: sw_boot where the signal passes, boosted phases from phasegen for fixed 0.55 V nodes, plain NMOS on 0.3 V nodes | switch bench (settle_pct, row switch_settling; vgs_peak_v, project row switch_vgs), every corner at -40 and 85 C |
| R2 | Same-phase integrators put two delays in each ladder loop, and the ladder oscillates | high | INT1, 3, 5 transfer in p2 and INT2, 4 in p1; exact bilinear terminations and bridging capacitors C2 + 1/(4 L2), C4 + 1/(4 L4) | tests/test_ladder.py (charge equations stepped phase by phase against scipy.signal.ellip within 0.05 dB at 51 frequencies; one-phase table must fail); tone and stopband benches |
| R3 | The stability bench frozen in one phase has no valid operating point and skips the hold phase | high | bench-only DC paths on summing nodes and CMFB control nodes; operating point checked; Tian's method in both phases of all five integrators | stb bench (pm_diff_deg, pm_cm_deg) |
| R4 | A plain DFT of a non-coherent stopband record reads leakage | high | least-squares fit of DC and each tone at its exact frequency; decks start from .ic values | tests/test_spectrum.py (four tones at N = 375 within 0.05 dB, both orders, THD, factor 2, sign, sampling phase, bad input) |
| R5 | The CI time budget was off by 2 to 7 times | medium | time step set by the phase edges (0.5 ns ceiling), records of 16, 12, 17.9 and 6 us, whole-core runs at three corners, the core cut from 1022 to 514 MOS | run times of the whole-core benches in the README: 22 to 34 min, 63 min for top, so the budget is still missed and stands on signoff/pending (run_cost) |
| R6 | A planted DAC fault would not move the model's figure | medium | plant vcmo and vcmi crossed on the DAC; the model bench extracts six signed bit weights | not built yet (the model), on signoff/pending |
| R7 | A 45 % duty clock leaves too little phase time | medium | clock port 50 +- 2 %; benches run a 48 % duty clock; each phase >= 16 ns at ss_cold | benches/harness.spice clock; phasegen phase widths in the README |
| R8 | Headroom of the input pair, DAC common-mode charge, DAC unit size, strobe time | low | input pair L >= 0.5 um and input cm 0.25 to 0.35 V; one-sided DAC against a fixed 32-unit reference, 4.1 fF unit, bits switched on the top plates; strobe when p1e falls | ota bench figures in the README (input cm 0.25 and 0.35 V were run outside signoff only); function rows (top bench) |
| C1 | The comparator's swapped state never runs on transistors, and no block is named to re-invert its decision, so search B may run to a rail | high | q = 1 when the strongarm's inp is above its inn; ullscf_core exchanges the inputs with four sw_boot switches while swap is high; ullscf_cal inverts q while swap is high, and nothing else does | comp bench (comparator_polarity, project row: +-2 mV at swap 0 and 1 through the transistor swap network); the model bench must take both measured signs and offsets from this network (not built yet, on signoff/pending) |
| D1 | The first DAC's common-mode charge moved INT1's summing nodes 11 to 22 mV below vcmi with the code, shrank the step to 9.46 mV (tt) for 10 mV and the span to about -38/+34 mV | high | half-unit array with bottom nodes x and y swinging in opposite directions, replacing R8's one-sided DAC (doc/notes/trimdac-scheme.md) | dac bench: rows dac_cm (shift 0.03 to 0.39 mV) and dac_step, dac_step_max, at tt, ss_cold and ff_hot by `signoff sim`; whole-core benches not rerun yet |
| P1 | A common-mode-free DAC of whole 4 fF units steps 2.5 mV or cancels the trim | high | half units with opposite-swing bottom plates | dac bench, rows dac_step and dac_step_max |
| P2 | A +-40 mV span row fails on a perfect DAC, since +38.75 mV is the top code | medium | the step row is 1.25 to 1.40 mV, which gives -40/+38.75 mV | dac bench, rows dac_step and dac_step_max (1.302 to 1.331 mV) |
| F1 | With a 2.048 fF half unit the 31 to 32 carry read 1.233 mV at tt, under 1.25 mV | high | half unit 1.14 x 1.14 um, 2.132 fF | dac bench: 31 to 32 at 1.317 (tt), 1.308 (ss_cold), 1.331 mV (ff_hot); 2 of 5 mismatch samples at tt miss the window at a carry (doc/notes/trimdac-scheme.md), unfixed |
| F2 | 2.048 fF cannot be drawn (MIM.a 1.14 um minimum width) | medium | size, value and step stated in the cell and the scheme note | cells/trimdac.sch |
| F3 | The scheme note's reference-loading claim was wrong | low | claim withdrawn; charge bench at tt: vcmo supplies 116 fC a cycle, vcmi absorbs 115 fC | doc/notes/trimdac-scheme.md (charge bench outside signoff) |
| F4 | 88 MOS against 50, on a core over its run-time budget | medium | sw_n on p1b and p2b for the vcmo bottom-plate switches: 70 MOS; the hold switches stay, since without them clear groups leaked into the summing node at 85 C | dac bench at ff_hot; doc/notes/trimdac-clear-group-leakage.md |
