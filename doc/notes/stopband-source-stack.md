# Stopband bench: four SIN sources in series made every run six times slower

## What was seen
In the clean-clone CI run of d39238e the three stopband runs (15.1 us) were still running after
more than 116 CPU-minutes each, while the tone runs (16 us, same core, same settings) took 50 to
52. The stopband deck then summed its four tones with four SIN sources in series on each side
(`vsp1 srcp 0 sin(...)`, `vsp2 srcp2 srcp sin(...)`, ...).

Probes at tt, 0.8 us (20 clocks), one ngspice thread each, the netlists of that CI run
(int1 extracted, sw_boot C1 14 um):

| deck | time points | Newton iterations | run time |
|---|---|---|---|
| tone deck (one SIN source a side) | 7690 | 28730 | 3.1 min |
| stopband deck, four SIN sources in series a side | 12748 | 196812 | 20.9 min |
| stopband deck, one B source a side summing the same four tones | 7722 | 28868 | 3.2 min |
| tone deck with a second SIN source of zero amplitude in series | 12816 | 199727 | 21.0 min |

Neither the stopband tones' size nor the sw_boot sizes mattered: the stopband deck with
0.1 Vppd stopband tones, and with the first sw_boot sizes (C1 10 um, M2 1 um), had not finished
its 0.8 us after 19 minutes when they were stopped. A second, zero-amplitude source in series on
the tone deck alone made that deck just as slow.

## Cause
Each node between two series voltage sources is joined to nothing but source branches. With
that, ngspice took 15 Newton iterations a time point against 4, and 1.65 times the time points;
the mechanism inside the solver was not traced. The B source and the series SIN sources give the
same waveform to within 3e-15 V over 5 us (a separate deck with both).

## Fix
benches/stopband.sp drives each input with one B source that sums the four tones. Nothing in
the circuit changed. In the clean-clone CI of 2e00dae (reltol 1e-3) each stopband run took 36 to
38 minutes with every core busy (README, Run cost).
