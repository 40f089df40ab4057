# stb_op_agreement: the held operating point where the running network sits

Project row on stb.op_tran_diff_mv (at most 2 mV, every corner at -40 and 85 C): for each
integrator network of the stb bench, the sum of the differences between its held operating
point and the end of each phase of its own transient, at its two outputs and two summing
nodes; the largest over the five networks and both phases.

| attempt | what was changed | figure | run |
|---|---|---|---|
| 0 | (stb with its 1 MH DC paths and the shunt before the transient) | 0.64 to 0.92 mV at all six points | `signoff sim ... stb --corner tt,ss_cold,ff_hot --at temp=-40,85`, schematic (doc/attempts/stb_op_outputs.md) |
| 1 | none in the bench; sw_boot C1 14 um, M2 2 um (3 um in the final cell; not rerun), 60/50 fF wiring estimates (doc/notes/sw-boot-node-wiring.md) | 2.62 mV (tt, -40 C), 3.69 mV (tt, 85 C): missed. Every network's outputs sit 1.31 (-40 C) and 1.84 mV (85 C) lower in the transient than in the held point at the end of p1, both sides alike: a common-mode shift, as the larger bootstrap bottom plates take their charge from each source at every turn-on; summing nodes agree | `signoff sim signoff/ullscf.toml stb --corner tt --at temp=-40,85 -j 2`, schematic, on c444ebc with the cell change (M2 2 um) |

In the clean-clone CI run of d39238e (sw_boot M2 3 um, sw_swap on the comparator's swap), the
row read 2.89 and 3.92 mV at tt (-40 and 85 C), 3.46 and 4.46 at ss_cold, 2.47 and 3.26 at
ff_hot: missed at every point, as in attempt 1. This is a figure of the same change, not a
further attempt.
