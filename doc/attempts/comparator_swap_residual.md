# comparator_swap_residual_mc: at most 1.25 mV after the swap average, 30 samples

The project row (signoff/ullscf.toml) holds what the calibration's average of its two
searches leaves of the comparator's offset to one trim code, 1.25 mV. It ran at ss_cold only
and held there; at ff_hot and at the ff crossings with 1.32 V the first compos bench read it
missed in every sample.

| attempt | what was changed | figure | run |
|---|---|---|---|
| 0 (the miss) | first compos: comp_en held high for 55 clocks, input ramped 1 mV a clock, threshold where q first crosses vdd/2 | 2.12 mV at ff_hot without mismatch; 1.12 to 2.62 mV at ff_hot_wcs and 0.62 to 2.12 at ff_hot_lowv, 30 samples (seeds 1 to 30); 0.41 mV at ss_cold | `signoff sim signoff/ullscf.toml compos --corner ff_hot --samples 0 -j 1`; doc/crossings.md; the README's CI column |
| 1 | the cause found in the bench (doc/notes/strongarm-swap-residual.md): q dips towards 0 for up to 150 ps early in a slow decision and settles right, and the old measure read the dip. compos now drives comp_en as ullscf_cal does (one decision cycle after 3 idle ones), reads q in the idle cycle after, and runs the calibration's successive approximation in each swap state (8 to 0.0625 mV); no circuit change | met: ff_hot without mismatch 0.0003 mV (3 idle cycles), 0.0009 mV (96); 30 samples, seeds 1 to 30: ss_cold 0.56 mV, ff_hot 0.69, ff_hot_wcs 0.62, ff_hot_lowv 0.94, ss_hot 0.75, ff_cold 0.50, ss_cold_bcs 0.62; ff_hot, seeds 70001 to 70006: 0.56 | `signoff sim signoff/ullscf.toml compos --corner C --samples 30 -j 1` (ss_cold, ff_hot; the same again with the row's corners, -j 2), `signoff sim sweep/crossings.toml compos --corner C --samples 30` (ff_hot_wcs, ff_hot_lowv, -j 1; ss_hot, ff_cold, ss_cold_bcs, -j 2), `--samples 6 --seed 7` at ff_hot; schematic, on the present bench, not yet a CI run |

What is left is the part of the comparator's offset that belongs to the pair of swap switches
that is on: with the four sw_boot switches replaced by ideal 250 ohm switches in samples 1, 3
and 17 (seeds 1 to 30) and 70004 (seed 7) at ff_hot the residual read under 0.001 mV,
against 0.44, 0.19, 0.69 and 0.56 mV with them. During the first 0.3 ns of a decision the
strongarm pulls both inputs down by about 24 mV; through the sw_boot pair that is on, about
0.5 mV of that appears between the inputs, of a sign set by the pair (sample 17: -0.49 mV
with swap low, +0.62 mV with swap high, at the strongarm's inputs), against 0.04 mV through
ideal switches. A 50 fF capacitor on each comparator input moved sample 17 only from 0.69 to
0.62 mV, so it was not taken. Sample 17 is the worst at each corner run, and of those the
residual is largest at ff, 1.08 V, 85 C (0.94 mV, 0.31 mV inside the limit), a crossing that
the row does not run. The row now
runs at ss_cold and ff_hot: 18 s a sample at ff_hot and 17 s at ss_cold on one thread with the
machine loaded, about 9 CPU-minutes more in CI.
