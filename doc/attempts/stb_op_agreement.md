# stb_op_agreement: the held operating point where the running network sits

Project row on stb.op_tran_diff_mv (at most 2 mV, every corner at -40 and 85 C): for each
integrator network of the stb bench, the sum of the differences between its held operating
point and the end of each phase of its own transient, at its two outputs and two summing
nodes; the largest over the five networks and both phases.

| attempt | what was changed | figure | run |
|---|---|---|---|
| 0 | (stb with its 1 MH DC paths and the shunt before the transient) | 0.64 to 0.92 mV at all six points | `signoff sim ... stb --corner tt,ss_cold,ff_hot --at temp=-40,85`, schematic (doc/attempts/stb_op_outputs.md) |
| 1 | none in the bench; sw_boot C1 14 um, M2 2 um (3 um in the final cell; not rerun), 60/50 fF wiring estimates (doc/notes/sw-boot-node-wiring.md) | 2.62 mV (tt, -40 C), 3.69 mV (tt, 85 C): missed. Every network's outputs sit 1.31 (-40 C) and 1.84 mV (85 C) lower in the transient than in the held point at the end of p1, both sides alike: a common-mode shift, as the larger bootstrap bottom plates take their charge from each source at every turn-on; summing nodes agree | `signoff sim signoff/ullscf.toml stb --corner tt --at temp=-40,85 -j 2`, schematic, on c444ebc with the cell change (M2 2 um) |
| 2 | the held point carries each output's average current into its switched loads, measured over the transient's last clock at the shunt probe (8.2 to 8.4 uA a side on INT1 to INT4, 12.4 on INT5) and set as the probe's DC current | 2.88 mV (tt, -40 C): missed, unchanged against 2.89 in CI; INT1's outputs still sit 1.44 mV higher in the held point | `signoff sim signoff/ullscf.toml stb --corner tt --at temp=-40`, on 2e00dae with the change (not committed) |
| 3 | as 2, and the CMFB's offset (cmcd) taken from averages over the whole last clock instead of the 1 ns before the early phase falls | 12.7 mV (tt, -40 C): worse; INT5's outp 6.3 mV above the running network's at the end of p2 | the same run folder, deck edited by hand |

In the clean-clone CI run of d39238e (sw_boot M2 3 um, sw_swap on the comparator's swap), the
row read 2.89 and 3.92 mV at tt (-40 and 85 C), 3.46 and 4.46 at ss_cold, 2.47 and 3.26 at
ff_hot: missed at every point, as in attempt 1. This is a figure of the same change, not a
further attempt.

Attempts 2 and 3 show that the outputs' common-mode shift is not the average charge the switched
loads draw: the held point ignores a DC current of 8 uA on each output (the CMFB holds the
common mode against it), and a cycle-average CMFB state moves it much further. What sets the
running network's output common mode 1.2 to 2.2 mV below the held one is not found. The row
stays on signoff/pending, unmet, with the CI's figures (best: 2.47 mV at ff_hot, -40 C).
