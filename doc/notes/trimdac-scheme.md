# Trim DAC: a common-mode-free array of opposite-swing half units

## Why the first DAC changed

The first trimdac had one bottom node x for all 95 units of Cu = 4.1 fF (1.6 x 1.6 um). x sat
at vcmo in p1 and at vcmi in p2, so each unit whose top plate met a summing node in p2 moved
-Cu x 0.25 V onto it. The code's units went to dp (INT1's sn) and a fixed 32-unit reference to
dn. Both charges had the same sign, so the summing-node common mode fell with the code: a 2 us
tone run at tt read INT1's summing nodes 10.9 mV below vcmi at code 0 and 21.8 mV at code 32,
the step was 9.46 mV (tt) and 8.83 mV (ss_cold) for 10 mV, and the span about -38/+34 mV.

One code is about 1.02 fC differential, half a 4.1 fF unit a side at 0.25 V. Whole units in a
complementary group either cancel the trim or step 2.5 mV, so the array uses half units and two
bottom nodes that swing in opposite directions.

## Scheme

- Half unit Ch: the kit's smallest cap_cmim, 1.14 x 1.14 um, 2.132 fF (cin1 / 192). The
  ladder's cu = 4.096 fF is no longer the DAC's unit.
- Bottom node x: vcmo in p1 (xox, sw_n on the boosted p1b), vcmi in p2 (xix, sw_n on p2). It
  falls by 0.25 V into p2.
- Bottom node y: vcmi in p1 (xiy, sw_n on p1), vcmo in p2 (xoy, sw_n on the boosted p2b). It
  rises by 0.25 V into p2.
- Bit k (k = 0..5) has two groups of 2^k half units, one on x and one on y. Each group's top
  plate is held at vcmi on p1e. On p2e, with the bit set, the x group meets dp and the y group
  meets dn through Mt (on p2e) and Mb (gate on the bit). With the bit clear, the hold switch Mh
  (gate on the inverted bit) keeps the top plate at vcmi in both phases.
- Reference: 32 half units on x meet dn and 32 half units on y meet dp on p2e, every cycle,
  through the same three switches as a group (Mb's gate at vdd), so that code 32 gives no
  differential charge.
- Charge in p2 at code k: dp gets (32 - k) x Ch x 0.25 V, dn gets (k - 32) x Ch x 0.25 V.
  Differential: (32 - k) x Ch x 0.5 V, 1.066 fC a code. A higher code raises the output.
  Common mode: zero at every code, to the mismatch of the units and of the switches.
- Each summing node meets the same number of top-plate switches at every code (the set bits' x
  groups and the y reference on dp, the set bits' y groups and the x reference on dn), so switch
  charge injection is common to both sides.
- Span at the output: 2.132 fF x 0.5 V / cin1 x 0.49976 (the quantised ladder's DC gain) =
  1.314 mV a code by hand, so code 0 is at -42.0 mV and code 63 at +40.7 mV.
- Cost: 190 half units (405 fF) and 70 MOS (54 group and reference switches, 4 sw_n, 6
  inverters), against 95 units and 50 MOS in the first DAC.

## Review findings and what was done

The scheme was reviewed by reading, with a SPICE version of it and a charge bench (summing
nodes held at 0.3 V by sources, phases from phasegen).

| finding | severity | what was done |
|---|---|---|
| F1: with Ch = cin1 / 200 (2.048 fF) the 31 to 32 carry read 1.233 mV at tt, under the 1.25 mV floor | high | Ch is the kit's smallest cap_cmim, 2.132 fF. The DAC bench reads every step at 1.31 to 1.32 mV at tt (figures below). Under mismatch the review estimated the carry step's sigma at about 4.9 % of a step, and two of five mismatch samples at tt miss the window at a carry (see Mismatch below); this is not fixed |
| F2: 2.048 fF cannot be drawn (MIM.a minimum width 1.14 um) | medium | 1.14 x 1.14 um, 2.132 fF and the 1.314 mV step are stated in the cell and here |
| F3: x and y both move charge from vcmo to vcmi, one in each phase; the reference-loading claim was wrong | low | the earlier claim is withdrawn. In the cell as built, the charge bench at tt read vcmo supplying 116 fC a cycle and vcmi absorbing 115 fC, at codes 0, 31, 32 and 63 alike, against 144 and 175 fC in the first DAC |
| F4: 88 MOS against 50 on a core already over its run-time budget | medium | x and y reach vcmo through sw_n on p1b and p2b (design rule R1 allows a shared boosted phase for a fixed 0.55 V node): 70 MOS. The trimdac gains ports p1b and p2b. The hold switches and their inverters were dropped too, but a floating clear group leaked into the summing node at 85 C, so they are back (doc/notes/trimdac-clear-group-leakage.md) |

The findings that held (sign, code 32, the span of codes 0 and 63, common mode, sampling order,
oxide) were checked again on the DAC bench for the cell as built. The planted fault with vcmo
and vcmi crossed on the DAC comes later, with the model bench.

## What the simulations found while building it

- With the top-plate switches on p2, the steps spread with the switch widths, and the 15 to 16
  step read 1.253 mV at tt. The top-plate switches now run on p2e (doc/notes/trimdac-step-spread.md).
- Without the hold switches, the carries read 1.375 and 1.385 mV at ff_hot against 1.305 mV
  for the other steps; the hold switches are back (doc/notes/trimdac-clear-group-leakage.md).
- On the charge bench at tt the cell as built leaves 0.00007 fC at code 32, and its 31 to 32
  carry reads 1.0645 fC, 1.312 mV at the output (1.317 mV on the DAC bench), its mean step
  1.0661 fC, 1.314 mV (1.316 mV on the DAC bench). Its common-mode charge is 0.09 fC a side at
  code 0 and 0.35 fC at code 63.
- The gates of the bottom-plate switches see at most 0.88 V (ss_cold), 0.98 V (tt) and 1.07 V
  (ff_hot) against x, y and vcmo, under the 1.55 V of design rule R1.

## Rows that hold it

The DAC bench (benches/dac.sp: INT1 with the trim DAC, not the whole core) prints the smallest
and largest of the steps 0 to 1, 15 to 16, 31 to 32 and 62 to 63 at the filter output (project
rows dac_step and dac_step_max: 1.25 to 1.40 mV) and the shift of INT1's summing-node common
mode at codes 0 and 63 from code 32 (project row dac_cm: at most 5 mV). Its conversion to the
filter output is INT1's own gain from its input, read in the same run and held within 3 % of
cin1 / (cd1 + c21) by hand, times the ladder's DC gain (0.49976; a test holds the deck's
constant to the ladder table's charge equations).

Figures from `signoff sim signoff/ullscf.toml dac --corner X` on the schematic netlists; run
times on one thread with the machine shared by other runs.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step 0 to 1, mV | 1.311 | 1.302 | 1.323 |
| step 15 to 16, mV | 1.314 | 1.304 | 1.328 |
| step 31 to 32, mV | 1.317 | 1.308 | 1.331 |
| step 62 to 63, mV | 1.315 | 1.307 | 1.325 |
| smallest step (dac.step_min_mv, row dac_step) | 1.311 | 1.302 | 1.323 |
| largest step (dac.step_max_mv, row dac_step_max) | 1.317 | 1.308 | 1.331 |
| cm shift at codes 0 and 63 (dac.cm_shift_mv, row dac_cm) | 0.16 | 0.03 | 0.39 |
| code 0 and code 63 from code 32, mV | -42.1, +40.8 | -41.8, +40.5 | -42.5, +41.1 |
| mean step over codes 0 to 63, mV | 1.316 | 1.306 | 1.327 |
| INT1's gain from its input against cin1 / (cd1 + c21) | 0.9977 | 0.9979 | 0.9972 |
| run time, min | 3.7 | 4.0 | 4.1 |

Not run: the -40 and 85 C crossings of each corner, mismatch samples, and the whole-core
benches with this cell.

The bench was also run once at tt on the first DAC (its schematic from the commit before this
array, the two boosted ports left off). It read INT1's summing nodes 21.9 mV below vcmi at code
32 and 10.9 mV below at code 0, codes 0 and 63 at -38.7 and +34.1 mV, and steps of 1.018 to
1.320 mV: the figures of the review that found the fault (D1). That run stopped on its own
settling check (the first segment moved 0.011 mV in its last clock), so its rows read no value
and fail.


## Mismatch

The rows run at the corners only. Once, outside CI, the bench ran six fixed-seed mismatch
samples at tt (seeds 1 to 6, `signoff sim ... --samples 6` on a scratch copy with a stretch row
that asks for them). Five finished:

| sample | 0 to 1 | 15 to 16 | 31 to 32 | 62 to 63 | cm shift |
|---|---|---|---|---|---|
| 1 | 1.308 | 1.285 | 1.303 | 1.312 | 0.17 |
| 3 | 1.337 | 1.220 | 1.443 | 1.342 | 0.28 |
| 4 | 1.312 | 1.380 | 1.398 | 1.318 | 0.20 |
| 5 | 1.318 | 1.342 | 1.423 | 1.321 | 0.21 |
| 6 | 1.307 | 1.350 | 1.278 | 1.309 | 0.25 |

Two of the five miss the 1.25 to 1.40 mV window at a carry, as the review's estimate of a 4.9 %
sigma for the carry step foretold: the window is +-5.7 % about its centre, and the half unit
is already the kit's smallest capacitor, set by the step itself. Every step read stays
positive, and the trim's own row (offset after calibration) is judged on the model with the
six measured bit weights. Sample 2 stopped with "timestep too small" at node ibias at reltol
1e-3; at 2e-4, the tolerance the bench now uses, it read 1.328, 1.287, 1.357 and 1.332 mV and a
0.27 mV shift. Samples 1 and 3 to 6 were run at 1e-3, which at tt moved the steps by under
0.0005 mV against 2e-4.
