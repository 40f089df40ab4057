# Whole core: where the time points go

The question: where in each clock a whole-core transient spends its time points, which nodes
set the step there, and what cuts the points without moving the sampled output.

## How it was measured
The tone deck at tt as `signoff sim` writes it (int1 extracted, the sampled ADC load, trim 32,
gear, reltol 1e-3, KLU, 2 ns ceiling, uic from the deck's .ic values), run for 1.2 us (30
clocks), one ngspice thread a run, with `rusage all`. Three of these runs at a time shared the
8 cores with one or two other ngspice runs (load 3 to 5), so the seconds below are user seconds
of a loaded machine; the Newton iterations a clock do not depend on the load and follow the
cost more closely than the time points do (each iteration loads every device).

- Points a clock: ngspice's accepted and rejected time points divided by the 30 clocks; where
  they fall: the saved time vector after 0.2 us binned by its place in the 40 ns period (clk
  crosses mid-supply at 10.10 ns rising and 29.30 ns falling).
- Samples: v(outp) - v(outn) at t = 28.6 ns + k x 40 ns (the end of p1), the last 19 of the 30;
  the figure is the largest difference from the baseline run, and also from a reltol 1e-4 run of
  the same deck taken as the reference (reltol 2e-4 is within 4.9 uV of it, the baseline within
  17.0 uV).

## Where the points fall (baseline)
152 accepted and 46 rejected points a clock, 777 Newton iterations a clock, 117 s. Of the 151
accepted points a clock after 0.2 us, 65 fall in the 5 ns after the rising clock edge, 61 in the
5 ns after the falling one and 25 in the other 30 ns, where the 2 ns ceiling alone asks for 15.
The densest parts, in points per 0.1 ns: 5 to 6 from 10.2 to 10.5 ns (steps of 15 to 25 ps)
and 5 to 6 from 29.4 to 29.6 ns, then 2 to 3 until p1 and p2 have settled, then 0.5 to 1 in the
outputs' settling tail up to about 15 ns after each edge.

The 10-90 % times of the nodes in one late clock (ns in the period):

| node | rising clock edge | falling clock edge |
|---|---|---|
| clk (0.2 ns ramps from 10.0 and 29.2, breakpoints at both corners) | 10.02-10.18 | 29.22-29.38 |
| phasegen ckb / ck | 10.08-10.20 / 10.15-10.21 | 29.30-29.41 / 29.34-29.40 |
| phasegen a2, m2 / a1, m1 | 10.15-10.24, 10.22-10.36 | 29.35-29.44, 29.42-29.56 |
| p2e falls / p1e falls | 10.29-10.36 | 29.48-29.57 |
| p2eb falls / p1eb falls | 10.32-10.43 | 29.53-29.71 |
| p2, p2b fall / p1, p1b fall | 10.61-10.88, 10.65-10.89 | 29.82-30.11, 29.86-30.11 |
| ADC clkb, rst / smp | 10.07-10.19, 10.10-11.10 / 10.28-11.12 | 29.30-29.40, 29.48-30.35 / 29.35-30.26 |
| phasegen a1 rises / a2 rises | 10.88-11.62 | 30.08-30.84 |
| p1e, p1eb rise / p2e, p2eb rise | 11.49-11.69, 11.52-11.85 | 30.71-30.91, 30.74-30.97 |
| p1, p1b rise / p2, p2b rise | 11.54-11.77, 11.57-11.81 | 30.77-30.97, 30.80-31.02 |

The densest parts are the clock's second ramp corner and the chain ckb, ck, a, m, pe, peb that
follows it; the comparator's strobe stays low (comp_en is low in the tone deck), and vcmo moves
by 20 mV.

## Which nodes set the step
ngspice does not say which device cut a step, so each block was taken out or loaded in turn.

| run (tone deck, tt, 1.2 us) | accepted a clock | rejected a clock | Newton iterations a clock | what it shows |
|---|---|---|---|---|
| baseline | 151.8 | 45.7 | 777 | |
| ADC load replaced by fixed 0.5 pF a side | 150.3 | 47.1 | 775 | the ADC load's own gates cost about 2 points a clock |
| phasegen replaced by eight tanh sources with the baseline's edge times and 10-90 % times (diagnostic only) | 118.2 | 27.6 | 584 | phasegen's inner chain costs about 34 points and 18 rejections a clock; the phase edges themselves, at the switches, cost the rest of the edge points |
| phasegen alone (same clock source, 0.5 pF on p1, p2, p1e, p2e, 0.1 and 0.2 pF on the boosted phases) | 137.5 | 38.3 | 603 | the phase generator alone asks for 90 % of the core's points, in the same places |
| clock source and one inverter alone | 49.2 | 4.0 | 148 | the floor of this clock source and ceiling: about 15 points in the 5 ns after each edge, 20 in the rest |

Loading single nodes of phasegen alone by 5 fF (ck, ckb, a1, a2, m1, m2, n1, n2 one at a time),
the four bootstrap plates xp by 20 fF or the four floating wells by 20 fF moved its points by -1
to +4 a clock; 10 fF on all eight logic nodes at once gave 149 (+11); the boosters taken out gave
128 (-9). No single node sets the step: each edge of the chain costs about the same number of
points whatever its speed, since the truncation-error step scales with the edge time, so a slower
edge only spreads the same points over a longer time. What multiplies them is the clock source's
breakpoints: at each corner of its PULSE ramp ngspice drops to first order (backward Euler) with a
step a tenth of the last, and raises the order again only where the second-order estimate allows a
5 % longer step (ngspice's dctran.c). That it stays at first order while the chain keeps
switching is inferred from the runs below, since ngspice does not print the order. Phasegen alone:

| clock of phasegen alone | accepted a clock | rejected a clock |
|---|---|---|
| PULSE, 0.2 ns ramps (the benches' clock) | 137.5 | 38.3 |
| PULSE, 0.5 / 1 / 2 ns ramps, same mid-supply crossings | 140.0 / 132.8 / 129.3 | 44.8 / 38.2 / 44.2 |
| tanh edges, same crossings and 10-90 % times, no breakpoints | 70.9 | 27.2 |
| the same, with a 1 kohm dummy PULSE (breakpoints only) 0.4 or 0.7 ns before each edge | 144.2 / 141.4 | 41.1 / 46.2 |
| tanh clock, trap / gear with trtol 14 | 42.4 / 33.7 | 17.4 / 13.4 |

So the step in the densest parts is set by first-order integration of phasegen's chain after
the clock's breakpoints, then by the phase edges at the switches, then by the OTAs' settling.

## Tries on the whole core (tone deck, tt, 1.2 us unless said)

| try | accepted a clock | rejected a clock | Newton iterations a clock | user s | largest sample difference from baseline (uV) | from reltol 1e-4 (uV) |
|---|---|---|---|---|---|---|
| baseline: gear, reltol 1e-3, KLU, 2 ns ceiling | 151.8 | 45.7 | 777 | 117 | 0 | 17.0 |
| reltol 2e-4 (reference) | 281.2 | 103.5 | 1437 | 216 | 12.3 | 4.9 |
| reltol 1e-4 (reference) | 353.7 | 136.5 | 1767 | 249 | 17.0 | 0 |
| itl4 = 30 | 151.8 | 45.7 | 777 | 115 | 0 (same run: no Newton failure) | 17.0 |
| maxord = 3 | 151.8 | 45.7 | 777 | 121 | 0 (same run) | 17.0 |
| abstol = 1e-10 | 151.8 | 45.7 | 768 | 121 | 0.1 | 17.0 |
| chgtol = 3e-14 | 119.7 | 33.1 | 701 | 104 | 26.1 | 43.0 |
| chgtol = 1e-13 | 84.1 | 21.1 | 595 | 90 | 49.8 | 66.8 |
| trtol = 10 | 132.8 | 37.9 | 704 | 109 | 24.9 | 37.5 |
| trtol = 14 | 115.3 | 31.9 | 664 | 105 | 6.4 | 20.5 |
| trtol = 20 | 96.0 | 22.2 | 562 | 82 | 34.8 | 38.3 |
| trtol = 14, 4 ns ceiling | 110.1 | 31.7 | 646 | 85 | 9.4 | 26.4 |
| method = trap | 106.4 | 23.2 | 545 | 79 | 30.3 | 17.0 |
| method = trap, 2 us (50 clocks; baseline 2 us: 152.5, 45.7, 779, 186 s) | 106.8 | 23.6 | 544 | 127 | 30.3 (all 50 samples: 30.3) | 17.0 |
| method = trap, xmu = 0.45 (damped) | 104.3 | 26.4 | 562 | 81 | 25.3 | 28.8 |
| sw_boot: 10 fF on phb and on p (drawn int1: 21 to 30 fF on phb, 27 to 31 fF on p, 3 to 5 fF of it to vss and vdd, the rest coupling to g, y and x) | 154.2 | 46.9 | 774 | 114 | 149.3 | 152.8 |
| phasegen: 5 fF on ck, ckb, 3 fF on a1, a2, m1, m2, n1, n2 | 157.2 | 55.8 | 855 | 124 | 256.4 | 252.9 |
| phase lines: 100 fF on p1e, p2e, 150 fF on p1, p2, 60 fF on each boosted phase (the core's length) | 155.4 | 47.1 | 789 | 121 | 296.9 | 293.5 |
| ADC load: 3 fF on clkb, smp, rst | 153.7 | 47.4 | 793 | 126 | 106.2 | 109.6 |
| clock from a tanh B source (same crossings and 10-90 % times, no breakpoints), 2 ns ceiling | stopped at 8.7 ns: "timestep too small", trouble with node vcmo | | | | | |
| the same with trap / with rshunt = 1e9 / with one clock of PULSE breakpoints first | stopped at 27.9 / 49.0 / 49.7 ns, vcmo | | | | | |
| the same with a 1 ns ceiling | stopped at 229 ns, vcmo (117 points a clock until then) | | | | | |
| the same with a 0.5 ns ceiling | 170.1 | 47.9 | 924 | 136 | 194.8 | 209.1 |

At the corners, 2 us (50 clocks), samples from the same 19 of the first 30 clocks:

| try | accepted a clock | rejected a clock | Newton iterations a clock | user s | largest sample difference from gear (uV) | from reltol 1e-4 at that corner (uV) |
|---|---|---|---|---|---|---|
| ss_cold, gear (baseline settings) | 160.5 | 47.4 | 833 | 205 | 0 | 46.2 |
| ss_cold, trtol = 14 | 119.0 | 31.3 | 668 | 155 | 58.5 | 101.8 |
| ss_cold, trap | 108.8 | 25.9 | 578 | 139 | 67.7 | 26.7 |
| ss_cold, reltol 1e-4 (reference, 1.2 us) | 380.0 | 158.7 | 1945 | 270 | 46.2 | 0 |
| ff_hot, gear (baseline settings) | 148.2 | 46.6 | 790 | 190 | 0 | 39.0 |
| ff_hot, trap | 101.7 | 25.5 | 543 | 129 | 64.9 | 101.6 |
| ff_hot, reltol 1e-4 (reference, 1.2 us) | 327.3 | 120.4 | 1605 | 229 | 39.0 | 0 |

The sample differences between settings are smooth in time, growing over the record like the
tone itself or a slow mode of the filter; the baseline's own error against reltol 1e-4 is of
that kind too (rms 11.5 uV, mean 9.1 uV over the 19 samples). Trap's error against reltol 1e-4 is
no larger than the baseline's (largest 17.0 uV, rms 9.5, mean -1.5) but jumps by 1 to 3 uV from
sample to sample, and trap rings from point to point on the stiff nodes: on p1b and vcmo the
sign of the step-to-step change alternates at 94 % of the points in the flat part of the phases
(gear: 28 %), with steps up to 8.2 mV on p1b (gear: 0.8 mV).

## Conclusion
- The step in the 3 to 5 ns after each clock edge is set by the chain of phasegen's inner nodes
  and the phase edges, integrated at first order after the clock source's breakpoints. No single
  node sets it, so no wire load helps: every realistic load tried (on sw_boot's phb and p, where
  the drawn int1 carries 21 to 31 fF; on phasegen's inner nodes; on the phase lines; on the ADC
  load's gates) added 2 to 5 points a clock and moved the samples by 106 to 297 uV, because the
  switches' timing moves. No product cell was changed.
- Only the global settings cut the points, and none keeps the samples within a few uV of
  today's. trtol = 14 gives 0.76 of today's points (0.85 of the iterations) with the samples
  6.4 uV from today's at tt, but at ss_cold it doubles the error against reltol 1e-4 (101.8 uV
  against today's 46.2). Trap gives 0.70 of the points at tt, 0.68 at ss_cold and 0.69 at
  ff_hot, and about 0.70 of the iterations and of the time, with its samples 30 to 68 uV from
  today's; against reltol 1e-4 it is as close as today's at tt (17.0 uV), closer at ss_cold
  (26.7 against 46.2) and farther at ff_hot (101.6 against 39.0), and it rings from point to
  point on p1b and vcmo (xmu = 0.45 damps that on vcmo, 104 points a clock, 28.8 uV from
  reltol 1e-4 at tt). The errors are smooth drifts over the record, 0.0005 of the 0.2 V output
  at most; whether they move gain, THD or rejection can only be told from the whole decks (12 to
  18 us, top with xtrtol) at the three corners, which were not run here.
- The larger lever is the clock source: phasegen alone runs in half the points with a clock that
  has no breakpoints, but the whole core then stops with "timestep too small" at vcmo 0.4 to 1.4
  ns before a clock edge (five decks: gear and trap, with rshunt, with one clock of PULSE
  breakpoints first, with 2 ns and 1 ns ceilings). The
  stop has the signature of the unexplained vcmo stops in core-run-cost.md; the breakpoints'
  first-order restarts may be what keeps today's decks running. With a 0.5 ns ceiling the smooth
  clock runs but costs more points (170 a clock) and moves the samples by 195 uV.

## Not tried
Per-node tolerances: ngspice has none (reltol, abstol, vntol, chgtol and trtol are global; the
voltage-based truncation estimate, newtrunc, needs a build with the predictor). Gear above
second order (maxord = 3 changed nothing: ngspice's transient raises the order only from 1 to 2). Merging
phasegen's sequential stages (a design change of its non-overlap timing). The trim DAC's
gating and the bootstrapped switches' inner nodes were not taken out one by one (only loaded,
or left in the ideal-phase run). The ff_hot corner
with trtol 14, whole 12 us records, the stopband, top and startup decks.
