# sw_boot: the wiring on its boosted nodes

## Failure
The clean-clone CI run read tone.thd_db = -50.42 dBc at ss_cold (limit -50), against -75.9 at
tt and ff_hot and -84.2 at ss_cold in the first landing. Three `signoff sim` runs of the tone
bench at ss_cold on the same commit (1e26bf5) split the causes:

| run | int1 | ADC load | thd_db | gain_db |
|---|---|---|---|---|
| tone, ss_cold | extracted | sampled | -50.42 | -6.200 |
| tone, ss_cold | extracted | fixed 0.5 pF | -50.18 | -6.130 |
| tone, ss_cold, `--schematic` | schematic | sampled | -76.89 | -6.172 |

So the extraction of int1 caused it, not the sampled ADC. The distortion is steady (fits of
125 clocks from 6, 8 and 11 us read -50.4, -50.4 and -50.4 dBc) and mostly low order: 2nd
-52.8, 3rd -55.7, 4th -60.6 dBc. A 2nd harmonic in a differential circuit points at one side
that works differently from the other.

## Cause
The extraction put 30 to 74 fF on each sw_boot's boosted cap node y and 40 to 50 fF on its gate
node g (first cut of the layout: xeln.y 74 fF against xelp.y 57 fF), where the schematic had
none. Both tracks run in int1's wiring channel beside phases and other bootstrap nodes. The
bootstrap capacitor (10 x 10 um, 152 fF) then shares its charge with about 110 fF, the gate
drive falls from about 0.87 vdd to 0.57 vdd, and at 1.08 V, slow and cold the input
switches no longer settle. The switch bench at ss_cold, -40 C, with the parasitics added as
lumped capacitors to vss on y and g, shows the edge:

| C1 | y / g wiring | settle_pct (limit 0.1) |
|---|---|---|
| 10 um | none | 0.0063 |
| 10 um | 20 / 15 fF | 0.024 |
| 10 um | 35 / 30 fF | 0.046 |
| 10 um | 65 / 50 fF | 10.0 |
| 12 um | 65 / 50 fF | 0.108 |
| 14 um | 65 / 50 fF | 0.039 |

A larger C1 alone raised the peak gate voltage at ff, -40 C to 1.57 to 1.59 V (project row
switch_vgs: 1.55 V): the charge taken by g at turn-on pulled the bottom plate x 0.27 V below
ground before M2 (1 um) tied it to the input. A longer MIN (slower phb) moved it only to 1.556 V.

## Fix
- C1 14 x 14 um (about 300 fF) and M2 3 um; the schematic carries estimated wire loads of 60 fF
  on y and 50 fF on g, from the drawn int1, so that every undrawn integrator is simulated with
  them too. The layout script draws the same C1 and M2 (layout/int1.tcl: boot_c, boot_n).
- Switch bench with those loads (`signoff sim`, schematic, -40 and 85 C):

  | M2 | settle_pct ss_cold | switch_vgs ff_hot | switch_vgs ff_hot_wcs (crossing) |
  |---|---|---|---|
  | 1 um | 0.037 | 1.592 | |
  | 2 um | 0.038 | 1.537 | 1.546 |
  | 3 um | 0.039 | 1.508 | 1.517 |

  With M2 2 um the peak read 1.474 V with 20/15 fF of wiring and 1.40 V with none: it grows
  with the wiring, and a layout with more than about 60/50 fF on these nodes needs the bench
  again.
- Not done: the boosted nodes still run in the shared channel. A local loop for y, g and x
  beside each switch would cut the wiring to a few fF and give back the margin on both rows.
  Reordering the channel tracks alone (g and y between x and a shield) moved g's coupling to
  other nets from 27 to 16-26 fF but raised y's, and was not kept.

## Result
tone at ss_cold on int1's extraction (the layout with the dummies and the common-centroid
array, C1 14 um, M2 2 um): thd_db -82.74 dBc, gain_db -6.150 dB, power 3.81 mW (`signoff sim`,
on 63110ee). M2 went to 3 um after this run, for the oxide row.

## The comparator's input swap keeps the first sizes (cell sw_swap)
The comparator's four swap switches (spice/compsel.spice) were sw_boot instances too. With the
larger C1 and M2, compos at the crossings (30 samples, `make crossings`) read a swap residual of
2.25 mV (ss_hot), 2.00 (ff_hot_lowv) and 2.62 mV (ss_cold_bcs) against 1.25, where the first
sizes read 0.5 to 0.94 mV: the residual comes from the pair of swap switches that is on
(doc/notes/strongarm-swap-residual.md), and the larger bottom plate and M2 pass more of the
decision's common-mode kick. Those switches sit beside the comparator, where their boosted nodes
stay local, so they are now a cell of their own, cells/sw_swap.sch: sw_boot as first sized
(C1 10 um, M2 1 um) with 10 fF estimated on y and on g.
