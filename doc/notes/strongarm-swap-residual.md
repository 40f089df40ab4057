# Comparator swap residual at ff_hot: a dip of q read by the old compos bench

The first compos bench held comp_en high for 55 clocks and ramped the input by 1 mV a clock
(continuously, not in steps) from -12 mV, once with swap low and once with swap high. It took
each threshold as the input at the first crossing of q through vdd/2. At ff_hot and at the
ff crossings with 1.32 V it read the two thresholds apart by a shift common to every sample:
at ff_hot without mismatch, -0.12 and -4.13 mV, a residual of 2.12 mV after the average
(limit 1.25 mV); 1.1 to 2.6 mV over 30 samples at ff with wcs passives (doc/crossings.md).

Cause: the measure, not the swap network. Sampled at the end of each decision, q changed in
the same clock of both ramps (12 clocks after each ramp's start, at +0.65 and -0.65 mV at the
strongarm's inputs), so the comparator itself was symmetric. But at a few mV of input, and
with q high from the decision before, q dipped towards 0 0.3 to 0.5 ns after the strobe rose,
for 60 to 150 ps below vdd/2, before it settled high: down to 0.73, 0.10 and 0 V (of 1.32) in
the decisions at about 3.6, 2.6 and 1.6 mV, and the old measure took its threshold at the
first of them. Both latch nodes fall together to about 0.57 V at the start of a slow
decision, both inverters of the output latch turn (set 1.24 V, rst 1.0 V), and the NOR2
latch holds q and qb near 0 until lat_p recovers; then q settles to the right value. The dip only ever goes to 0, so the old measure caught it
early in the ramp that left q high (swap high with the ramp rising; swap low with it falling,
which read 4.13 and 0.12 mV), and never in the one that left q low. It was not a memory of
deciding every clock: the new bench's search with comp_en high in every clock reads 0.0616
and -0.0623 mV at ff_hot.

The core never sees the dip: ullscf_cal registers q at the rising clock edge that ends the
decision cycle, about 20 ns after it has settled. The strongarm is left as it is.

Fix, in the bench: benches/compos.sp drives comp_en as ullscf_cal does, high for one cycle
after nidle cycles low, and reads q in the idle cycle after each decision, where it holds. In
each swap state a successive approximation moves the input by 8, 4, ... 0.0625 mV after each
decision, as the calibration's search moves its code, so the threshold is read to within
0.0625 mV instead of the ramp's 1 mV step; tests/test_compos_bench.py checks the search on a
behavioural comparator with known offsets before and after the swap.

Idle cycles: 3 stand for the core's 96. At ff_hot without mismatch the thresholds read
(swap low, swap high) 0.0526 and -0.0576 mV with 1 idle cycle, 0.0612 and -0.0617 with 3,
0.0569 and -0.0576 with 7, 0.0612 and -0.0617 with 15, and 0.0618 and -0.0599 with 96 (5.4
minutes; `signoff sim ... compos --corner ff_hot --samples 0 --at nidle=...`). Each residual
is under 0.003 mV, below the search's 0.0625 mV step.

What is left under mismatch is real and comes from the switch pairs: sample 70004 (seed 7)
at ff_hot read 1.31 and -0.19 mV, a residual of 0.56 mV; with the four sw_boot switches
replaced by ideal 250 ohm switches (the sw_boot instances left in place, unconnected, so the
draws of the other devices stay), it read 0.31 and -0.31 mV. A part of the comparator's
offset belongs to the pair that is on, so the swap does not exchange it.
Samples 1, 3 and 17 at ff_hot read the same way, and the residual over 30 samples is largest
at ff, 1.08 V, 85 C (0.94 mV, sample 17); doc/attempts/comparator_swap_residual.md has the
runs.
