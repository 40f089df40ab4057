# Stability bench on the real loop

The stb bench measures Tian's loop gain of each integrator's OTA in both clock phases,
differential and common mode, on that integrator's own switched-capacitor network. The worst
margins are stb.pm_diff_deg and stb.pm_cm_deg.

## The networks

Each of the five networks copies its spice/intN.spice and is built from the same cells: the OTA
and its CMFB, the feedback capacitors, every scbranch the integrator owns (INT1's input branch
with its short mux, from sw_boot, sw_n and cap_cmim), the bridging capacitors, the wiring
estimates and, on INT1, the trimdac cell at code 32, instantiated by name. Each output also
carries what samples it in the filter:

| network | loads on its output besides its own branches and CMFB |
|---|---|
| INT1 | INT2's input branch (c12, samples in p2), INT3's bridge cb13 |
| INT2 | INT1's branch c21 and INT3's branch c23 (both sample in p1) |
| INT3 | INT2's c32 and INT4's c34 (p2), bridges cb31 and cb35 |
| INT4 | INT3's c43 and INT5's c45 (p1) |
| INT5 | INT4's c54 (p2), bridge cb53, the ADC, the comparator's four input switches (open) |

The networks are in benches/networks.spice, which the stb and noise decks both include; before
they were two copies in the two decks. stb's run netlists at tt (both temperatures) differ from
those of the two copies only by the definition of stbnet1d below, which stb does not place, and
every one of the 387 figures it prints at each temperature reads the same digits.

The file also builds INT1's network from the int1 subcircuit (stbnet1d), as the core does, so
that signoff would put int1's extraction there. stb cannot use it: the loop probes go between
the OTA's outputs and the rest of the network, and int1 keeps both inside. stb keeps INT1 built
from its cells (stbnet1). A run by hand with stbnet1d, INT1's loop left unprobed (a copy of
the deck outside CI, its loop-gain lists without x1), read at tt and ff_hot:

| run | op_sum_dev_mv | op_out_dev_mv | pm_diff_deg, pm_cm_deg (INT2 to INT5) | at 85 C |
|---|---|---|---|---|
| tt, -40 C, int1 extracted | 51.7 | 13.9 | 81.7, 60.9 | transient stopped: timestep too small in int1's extraction |
| ff_hot, -40 C, int1 extracted | 57.5 | 17.9 | 81.2, 58.3 | transient stopped: timestep too small at vcasn |
| tt, -40 C, int1 schematic (--schematic) | 10.6 | 4.3 | 81.7, 60.8 | transient stopped: timestep too small at INT5's probe |
| ff_hot, -40 C, int1 schematic (--schematic) | 15.6 | 6.4 | 81.2, 58.1 | transient stopped: timestep too small at INT5's probe |

On the extraction INT1's summing nodes sit at 0.352 V in p1 and 0.330 V in p2 at tt, -40 C
(0.357 and 0.333 V at ff_hot), so stb_op_inputs (at most 20 mV) fails there, and
stb_op_outputs (at most 10 mV) too, as the redraw of review D8 is meant to mend; the limits are
unchanged. At 85 C every run with stbnet1d stopped in its transient, where the committed deck
runs; the cause was not found. The committed deck (stbnet1) at tt reads, both before and after
the file: op_sum_dev_mv 10.541 and 11.066, op_out_dev_mv 4.3649 and 4.1772, pm_diff_deg 81.747
and 82.693, pm_cm_deg 60.771 and 66.493 (-40 and 85 C); at ff_hot after the file,
op_sum_dev_mv 15.969 and 16.356, op_out_dev_mv 6.4199 and 4.5943, pm_diff_deg 80.881 and
80.899, pm_cm_deg 58.137 and 62.222; 4 to 5 minutes a corner, -j 1.

The ADC is 0.5 pF a side (cap_cmim 18 x 18 um) that meets the output through a sw_boot while
p1 is high and is reset to vcmo by a sw_n on p2b, so INT5 sees it in p1 only. The other
integrators' outputs are held at vcmo and their summing nodes at vcmi, the values they hold in
common mode. The five networks share one bias cell, as in the core.

## Operating point

Held in one phase, the summing nodes, the CMFB control node and the top node of every closed
bootstrap capacitor touch only capacitors and gates. The bench first runs the five networks for
14 clocks with the phases running, from the operating point in p1 with the paths below at
their starting values (summing nodes at vcmi, ideal CMFB), on bench sources with the phase generator's timing (48 % duty, boosted lines at vdd + vcmo). It
takes each of those nodes at the end of each phase of the last clock, 0.5 ns before the early
phase falls. The phases are then held as DC levels, and 1 MH paths take:

- each summing node to the transient's summing-node common mode, with the output differential
  fed back so that the held output differential equals the transient's;
- cmc to the CMFB's steady state (cmc = output cm - vcmo + vbcm) plus the offset that the
  transient showed from it;
- the top node of each closed sw_boot's bootstrap capacitor to its transient value, through
  10 Gohm (through 1 GH the transient's first step stopped with "timestep too small" at
  ff_hot; 10 Gohm bleeds a bootstrap capacitor by well under 1 mV a phase).

The paths were 1 GH until the clean-clone CI run read INT4's output 11.24 mV from 0.55 V at tt,
-40 C: at the transient's first time points, a few 1e-18 s long, the 1 GH paths kicked cmc and
the outputs' differential, and the lossless INT2 to INT4 kept the kick
(doc/notes/stb-first-step-kick.md).

None of these paths acts above 1 kHz. The outputs are set by the OTA and CMFB alone.

The transient starts from the computed operating point. ngspice's rshunt (1 Tohm on every
node) is set before it: without it the starting point at ss_cold, -40 C fell back to ngspice's
transient op and left the summing nodes far from vcmi (doc/notes/stb-first-step-kick.md). With
the old 1 GH paths the first step had stopped with "timestep too small" at ff, -40 C with the
shunt; with 1 MH it does not. A start from .ic values (uic) also ran, but left the summing nodes still moving by
up to 30 mV over the last four of 14 clocks at ff_hot, against about 2 mV from the operating
point.

## The check

Three figures, each held by a project row at every corner at -40 and 85 C:

| figure | what it is | row |
|---|---|---|
| stb.op_out_dev_mv | largest distance of an output from 0.55 V, in the transient and in the held operating point | <= 10 mV |
| stb.op_sum_dev_mv | largest distance of a summing node from 0.30 V, in the transient and in the held operating point | <= 20 mV |
| stb.op_tran_diff_mv | largest sum of output and summing-node differences between the held operating point and the transient, per network | <= 2 mV |

The bench also prints stb.op_drift_mv, the largest change of a network's output and summing
nodes over the last four clocks, to show that 14 clocks are enough. The margins are printed
whatever the check reads, so a wrong operating point fails its own row and a loop fault fails a
margin.

The check fails when it should. With the first trim DAC the transient puts INT1's summing nodes
22 to 26 mV below vcmi (doc/notes/stb-int1-summing-cm.md), and stb_op_inputs is missed at every
corner run. A whole-core tone run at tt had read 21.8 mV at code 32, so the bench's value does
not come from its own construction. In a scratch copy (not committed), at tt and -40 C, a vcmo
source of 0.565 V together with summing-node paths aimed 25 mV above the transient's values
gave op_out_dev_mv = 20.8 (row at most 10), op_sum_dev_mv = 33.1 and op_tran_diff_mv = 51.7
(row at most 2), with the margins unchanged (82.1 and 61.7 deg).

## The planted Miller fault

With CC1 cut to 5.1 x 5.1 um (tests/faults/ota_miller_cut.patch), `signoff run --only faults
-j 2` ran stb at every corner and temperature in 1151 s and failed stability_diff on figures,
with no run voided:

| corner | pm_diff_deg at -40 C | at 85 C | pm_cm_deg at -40 C | at 85 C |
|---|---|---|---|---|
| tt | 11.1 | 14.6 | 9.9 | 2.5 |
| ss_cold | 4.4 | 9.3 | 7.7 | 7.5 |
| ff_hot | 9.2 | 7.0 | 4.8 | 0.3 |

At -40 C the faulted networks ring in the transient (op_drift_mv about 615 mV), and
op_sum_dev_mv reads 98 to 155 mV, so the check flags the operating point as well.

## Cross-checks

- INT4 in p2 holds with nothing on its summing nodes but off switches, so its feedback factor is
  about cf4 / (cf4 + 0.1 pF of gate and wiring), near 0.8. With the OTA bench's 232 MHz GBW that
  puts the crossover near 190 MHz; the bench reads 196 MHz (tt, -40 C).
- The first stb, on ideal capacitors and the OTA before its compensation change, read 76.0 deg
  differential at tt. The change alone adds 3.9 deg in the OTA bench, and the switch resistance
  in series with each switched load adds a little lead, so the 82.1 deg read here is in line.
- INT1's summing-node common mode agrees with a whole-core tone run (above).

## Limits of this bench

- The neighbours of each network are held at the references, so their own loops do not appear
  in its loop gain. At the crossovers (130 to 240 MHz) a neighbour's summing node is no longer
  a good virtual ground, so a bridging capacitor's far end is not quite at AC ground.
- The phases of the transient are bench sources with the phase generator's timing, not the
  phasegen cell. Their boosted level is the bootstrap's target, vdd + vcmo, above the cell's
  level under full load at ss_cold (about 1.46 V at 1.08 V). A higher gate drive lowers the
  on-resistance of the vcmo-side switches in series with the output loads, which reads a
  slightly lower margin, not a higher one.
- The bootstrap nodes are listed by instance path. A cell that brings new sw_boot instances (the
  common-mode-free trim DAC) needs its closed switches added to the list, or their gates float
  in the held operating point.
