# stb_op_inputs (stb.op_sum_dev_mv, at most 20 mV)

The row was met with 3 fF of estimated wiring on the right plates of INT2 to INT5 (worst 16.3 mV
at ff_hot, clean-clone CI of e8a7f9f).

## Attempt 1: right plates at the plan's 10 fF
- Change: spice/scbranch.spice right-plate estimate from 3 to 10 fF (doc/notes/int25-right-plate-estimate.md).
- Figure: 22.93 mV at ff_hot, 85 C (INT2 in p1 at 0.3229 V); 22.78 mV at -40 C.
- Run: `signoff sim signoff/ullscf.toml stb --corner ff_hot --out build/signoff/stb_ffh10`, schematic.
- Missed. The other corners are in the CI run of this revision (README).

In the clean-clone CI of 15b3d2c (10 fF, the stb networks from benches/networks.spice) the row
read 21.78 / 21.77 mV at tt (-40 / 85 C), 23.01 / 22.64 at ss_cold and 22.78 / 22.93 at ff_hot:
missed at every corner, not only at ff_hot.
