# Design review table

The plan was reviewed before any circuit was drawn (findings R1 to R8), and a second review
of the plan added case C1. The review of the first whole circuit added D1 to D7 and the review of
the plan's second revision P1 to P5; the rows below take those answered so far. Each row names the finding, its severity, what the design does about
it and the bench, test or run that answers it. Rows whose answer is not built yet say so and
stand on signoff/pending.

| case | failing case | severity | fix | answered by |
|---|---|---|---|---|
| R1 | A transmission gate on a 0.55 V node is off at 1.08 V, slow and cold | high | NMOS switches with gates above the supply: sw_boot where the signal passes, boosted phases from phasegen for fixed 0.55 V nodes, plain NMOS on 0.3 V nodes | switch bench (settle_pct, row switch_settling; vgs_peak_v, project row switch_vgs), every corner at -40 and 85 C |
| R2 | Same-phase integrators put two delays in each ladder loop, and the ladder oscillates | high | INT1, 3, 5 transfer in p2 and INT2, 4 in p1; exact bilinear terminations and bridging capacitors C2 + 1/(4 L2), C4 + 1/(4 L4) | tests/test_ladder.py (charge equations stepped phase by phase against scipy.signal.ellip within 0.05 dB at 51 frequencies; one-phase table must fail); tone and stopband benches |
| R3 | The stability bench frozen in one phase has no valid operating point and skips the hold phase | high | bench-only 1 GH paths on summing nodes, CMFB control nodes and closed bootstrap nodes, to values from a transient of the same network; operating point checked; Tian's method in both phases of all five integrators | stb bench (pm_diff_deg, pm_cm_deg; op_out_dev_mv, op_sum_dev_mv, op_tran_diff_mv, project rows stb_op_outputs, stb_op_inputs, stb_op_agreement), every corner at -40 and 85 C |
| R4 | A plain DFT of a non-coherent stopband record reads leakage | high | least-squares fit of DC and each tone at its exact frequency; decks start from .ic values | tests/test_spectrum.py (four tones at N = 375 within 0.05 dB, both orders, THD, factor 2, sign, sampling phase, bad input) |
| R5 | The CI time budget was off by 2 to 7 times | medium | time step set by the phase edges (0.5 ns ceiling), records of 16, 12, 17.9 and 6 us, whole-core runs at three corners, the core cut from 1022 to 514 MOS | run times of the whole-core benches in the README: 22 to 34 min, 63 min for top, so the budget is still missed and stands on signoff/pending (run_cost) |
| R6 | A planted DAC fault would not move the model's figure | medium | plant vcmo and vcmi crossed on the DAC; the model bench extracts six signed bit weights | not built yet (the model), on signoff/pending |
| R7 | A 45 % duty clock leaves too little phase time | medium | clock port 50 +- 2 %; benches run a 48 % duty clock; each phase >= 16 ns at ss_cold | benches/harness.spice clock; phasegen phase widths in the README |
| R8 | Headroom of the input pair, DAC common-mode charge, DAC unit size, strobe time | low | input pair L >= 0.5 um and input cm 0.25 to 0.35 V; one-sided DAC against a fixed 32-unit reference, 4.1 fF unit, bits switched on the top plates; strobe when p1e falls | ota bench figures in the README (input cm 0.25 and 0.35 V were run outside signoff only); function rows (top bench) |
| C1 | The comparator's swapped state never runs on transistors, and no block is named to re-invert its decision, so search B may run to a rail | high | q = 1 when the strongarm's inp is above its inn; ullscf_core exchanges the inputs with four sw_boot switches while swap is high; ullscf_cal inverts q while swap is high, and nothing else does | comp bench (comparator_polarity, project row: +-2 mV at swap 0 and 1 through the transistor swap network); the model bench must take both measured signs and offsets from this network (not built yet, on signoff/pending) |
| D3 | The stability bench is not the real loop: ideal capacitors to vcmi for branches that pass through two switches, INT1's DAC missing, summing nodes forced to vcmi so the operating-point check cannot fail | high | each integrator's network from the real scbranch, sw_n, sw_boot, trimdac and cap_cmim cells with the phases held as DC levels; summing nodes, cmc and bootstrap nodes from a 14-clock transient of that network inside the bench; the check prints figures held by project rows | stb bench; the check misses stb_op_inputs with the first trim DAC (INT1 22 to 26 mV below vcmi, on signoff/pending), and failed in a scratch copy on a wrong vcmo and a wrong summing-node path |
| D4 | The ADC load differs between harness, ladder script and stb | medium | stb: 0.5 pF a side (cap_cmim 18 x 18 um) through a sw_boot on INT5's outputs in p1, reset to vcmo in p2, as tools/ladder.py counts it | stb bench (INT5 in p1 and p2); the harness's sampled ADC is separate work |
| D7 | The OTA's open-loop phase margin is 54.6 deg at ff, -40 C against its 55 deg budget | low | CC 16 x 16 um (was 15.5) and RZ l = 4.6 um (was 4.2): 58.0 deg at ff, -40 C, GBW at tt 232.5 MHz (was 234.2) | ota bench, outside signoff, at tt, ss_cold and ff_hot at -40 and 85 C (README) |
| P5 | A core transient inside stb would rerun at every corner under the Miller fault, and an oscillating loop could void the run | medium | the transient is of each integrator's own network only; the margins are printed whatever the operating-point check reads | [[fault]] ota_miller_cut fails stability_diff at every corner |
