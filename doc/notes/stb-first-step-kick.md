# Stability bench: a kick at the transient's first time point, kept by the lossless integrators

The clean-clone CI run read stb.op_out_dev_mv = 11.24 mV at tt, -40 C (project row
stb_op_outputs: at most 10 mV). The bench, not the circuit, was at fault. Figures below are from
`signoff sim signoff/ullscf.toml stb` on the schematic netlists, and from copies of its deck run
with ngspice alone (not committed) where named.

## Which output

The bench as it stood, at tt and -40 C, reproduced the figure: 11.2376 mV, from INT4's outn at
the end of p2 in the transient (0.538762 V; 0.538803 V in the held point, 11.20 mV). INT4's
output differential read 15.23 mV in both phases, the same four clocks earlier, on a common mode
of 0.5505 V (end of p1) and 0.5464 V (end of p2). INT2 and INT3 held -1.22 and +0.93 mV; INT1
and INT5 under 0.1 mV.

## Cause

A copy of the deck that wrote each network's output differential through the transient showed
it appearing at the first time points, before any phase edge (the first falls at 18.3 ns):

| t | INT4 cmc | INT4 output differential | INT2 | INT1 |
|---|---|---|---|---|
| 0 (operating point) | 416.5 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| 4.8e-18 s | 470.2 mV | -9.66 mV | +2.47 mV | |
| 0.28 ns | 457.4 mV | +10.89 mV | -8.67 mV | |
| 10 ns | 416.7 mV | +15.27 mV | -1.22 mV | -1.95 mV |
| 557 ns (end) | | +15.23 mV | -1.22 mV | -0.08 mV |

A 54 mV step on cmc (about 0.3 pF) in 5e-18 s would take a milliampere; it is numerical. The
transient's first steps were a few 1e-18 s long (ngspice cut them at the first point). The only
change that removed the kick was the value of the bench's DC paths: with the three 1 GH
inductors of each network (summing nodes and cmc) at 1 MH, the same first steps read INT4's
differential within 0.014 mV and cmc within 0.1 mV of the operating point. The likely reason is
rounding in the inductor's flux over so short a step (a 1 GH path carries tens of pA at the
operating point), but that was not traced further.

What turned a start-up error into a standing one is the network: INT2, INT3 and INT4 are
lossless in this bench (their neighbours are held at the references, so nothing returns their
output at DC), and a differential charge on their summing nodes stays. INT1 (cd1) and INT5
(cd5) are damped, and their kicks died away within the 14 clocks. In the filter the ladder's
DC loop sets these outputs, so the bench's transient must start where the held network is, as
doc/notes/stb-real-loop.md says it does.

The kick depends on the whole matrix, not on INT4's own network. A copy of the old deck (1 GH
paths) with the first trim DAC's schematic (from the commit before the half-unit array) in place
of the new one, run with ngspice alone at tt, -40 C, read INT4's output differential 0.000 mV and
op_out_dev_mv = 3.57 mV (op_sum_dev_mv 24.4 mV, that DAC's known fault): the kick came with the
half-unit DAC on INT1, which changed the matrix, not INT4's circuit.

## A second start-up fault, at ss_cold, -40 C

At ss_cold, -40 C the transient's starting operating point failed gmin and source stepping and
fell back to ngspice's transient op, which left every summing node at 0.47 to 0.57 V. After 14
clocks they were still 10 to 14 mV above vcmi and moving by up to 17.6 mV over the last four
clocks (stb.op_drift_mv = 37.1 mV); op_sum_dev_mv read 14.5 mV on an unsettled value. This was
so before the change above (37.06 mV with the 1 GH paths). The bench set `option rshunt=1e12`
only after the transient, because with it the first step had stopped with "timestep too small"
at ff, -40 C; with the 1 MH paths it no longer does.

## Fix

- benches/stb.sp: the summing-node and cmc paths are 1 MH, not 1 GH. At 10 kHz, the lowest
  frequency of the loop-gain sweep, that is 6e10 ohm against the 8 to 50 Mohm of the nodes it
  meets (0.3 to 2 pF), and over the 560 ns transient it moves a node by well under 1 uV; the
  paths still act only below 1 kHz.
- benches/stb.sp: the 1 Tohm shunt is set before the transient, so every operating point of the
  bench, the transient's start included, converges by gmin stepping (no transient op left in
  any of the six runs below).
- benches/stb.sp: the bootstrap path of the first DAC's sw_boot (x1.xdac.xbx.y) is gone; the
  half-unit DAC has no sw_boot, and the path only hung a 10 Gohm resistor on an unused node.

## Figures after the fix

See doc/attempts/stb_op_outputs.md for the runs, and the table there for every corner and
temperature point.

Held against what they did not come from:

- No network's output differential exceeds 0.16 mV at any point (INT2, ff_hot, 85 C; INT4's
  reads 0.00 to 0.05 mV), as the symmetric networks with the DAC at code 32 must; the damped
  INT1 and INT5 had already decayed to under 0.1 mV in the old run, which points the same way.
- At tt, -40 C the margins did not move (82.1103 to 82.1107 deg differential, 61.7982 to 61.7985
  deg common mode), so the 1 MH paths do not reach the loop gain.
- At ss_cold, -40 C, with the shunt set before the transient, op_drift_mv fell from 37.1 to
  0.41 mV and op_sum_dev_mv from 14.5 to 8.45 mV, and INT5's margins in p1 (79.80 deg
  differential, 65.90 deg common mode) agree with the old bench's 79.83 and 65.92 deg, whose
  held points had converged by gmin stepping. With the 1 MH paths but the shunt still set after
  the transient, six of the loop-gain runs in p1 fell back to the transient op and read INT5's
  common-mode margin 74.5 deg: a margin on the wrong operating point, which this fix removes.

## What the row now reads

The largest output distance is now the outputs' common mode, set by the switched-capacitor
CMFB: 3.46 mV below 0.55 V (INT4, end of p2) at tt, -40 C, 6.18 mV above (INT3, held p1) at
ss_cold, 85 C and 5.75 mV below (INT4, held p2) at ff_hot, -40 C. The row is met at every corner
and temperature point run; it has not yet been through a CI run.

## The planted Miller fault

tests/faults/ota_miller_cut.patch touches cells/ota.sch only and still applies. With the bench
as fixed, `signoff run signoff/ullscf.toml --only faults -j 2` failed stability_diff at all six
points: pm_diff_deg 3.27 (ss_cold, -40 C), 9.36 (ss_cold, 85 C), 10.89 (tt, -40 C), 14.61
(tt, 85 C), 9.23 (ff_hot, -40 C) and 11.72 deg (ff_hot, 85 C), pm_cm_deg 0.17 to 7.79 deg.
The run's clean-copy stage (whole-core tone at tt and ss_cold, about 40 minutes each) was
stopped after a minute; that stage was not run here.
