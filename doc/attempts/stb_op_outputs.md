# stb_op_outputs: every integrator output within 10 mV of 0.55 V in stb

Project row stb_op_outputs (stb.op_out_dev_mv at most 10 mV, every corner at -40 and 85 C).
Cause and fix: doc/notes/stb-first-step-kick.md.

| attempt | what was changed | figure | run |
|---|---|---|---|
| 0 | (the bench as merged with the half-unit trim DAC) | 11.24 mV at tt, -40 C (INT4's outn, end of p2); ss_cold 6.19, ff_hot 5.74 | clean-clone CI run |
| 0, again | none: the figure reproduced | 11.2376 mV at tt, -40 C, from INT4's outn at the end of p2, transient 0.538762 V, held 0.538803 V; INT4's output differential 15.23 mV | `signoff sim signoff/ullscf.toml stb --corner tt --at temp=-40 -j 1`, schematic, 13 min with the machine loaded |
| check | none; the old deck with the first DAC's schematic in place of the half-unit DAC | 3.57 mV at tt, -40 C, INT4's output differential 0.000 mV: the kick came with the DAC's merge | copy of the old deck run with ngspice alone, 12 min |
| 1 | benches/stb.sp: the summing-node and cmc paths 1 MH in place of 1 GH; the first DAC's stale bootstrap path removed | 3.49 (tt, -40 C), 3.94 (tt, 85 C), 3.62 (ss_cold, -40 C), 6.19 (ss_cold, 85 C), 5.75 (ff_hot, -40 C), 4.39 mV (ff_hot, 85 C): met; but at ss_cold, -40 C op_drift_mv read 37.0 mV and six loop-gain runs in p1 used ngspice's transient op | `signoff sim ... stb --corner tt,ss_cold,ff_hot --at temp=-40,85 -j 2`, schematic, 17 min |
| 2 | as 1, and `option rshunt=1e12` set before the transient | table below: met at all six points, no transient op anywhere | `signoff sim signoff/ullscf.toml stb --corner tt,ss_cold,ff_hot --at temp=-40,85 -j 2`, schematic, 16 min |

Attempt 2, every figure of the bench:

| point | op_out_dev_mv (<= 10) | op_sum_dev_mv (<= 20) | op_tran_diff_mv (<= 2) | op_drift_mv | pm_diff_deg (>= 55) | pm_cm_deg (>= 45) |
|---|---|---|---|---|---|---|
| tt, -40 C | 3.46 | 11.47 | 0.64 | 1.49 | 82.11 | 61.80 |
| tt, 85 C | 3.96 | 11.56 | 0.84 | 1.83 | 83.68 | 67.30 |
| ss_cold, -40 C | 3.73 | 8.45 | 0.68 | 0.41 | 79.80 | 62.57 |
| ss_cold, 85 C | 6.18 | 8.00 | 0.92 | 0.91 | 83.44 | 69.23 |
| ff_hot, -40 C | 5.75 | 15.09 | 0.66 | 2.46 | 81.27 | 59.14 |
| ff_hot, 85 C | 4.45 | 15.30 | 0.76 | 2.42 | 81.59 | 62.96 |

The largest output differential of any network at any point is 0.16 mV (INT2, ff_hot, 85 C);
the figures are the outputs' common mode. Before the fix the margins read 82.11 and 61.80 deg
at tt, -40 C, and 79.83 and 62.61 deg at ss_cold, -40 C (the old bench run from a copy of its
deck with ngspice alone).
