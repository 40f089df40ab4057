# stb_op_inputs (stb.op_sum_dev_mv, at most 20 mV)

The row was met with 3 fF of estimated wiring on the right plates of INT2 to INT5 (worst 16.3 mV
at ff_hot, clean-clone CI of e8a7f9f).

## Attempt 1: right plates at the plan's 10 fF
- Change: spice/scbranch.spice right-plate estimate from 3 to 10 fF (doc/notes/int25-right-plate-estimate.md).
- Figure: 22.93 mV at ff_hot, 85 C (INT2 in p1 at 0.3229 V); 22.78 mV at -40 C.
- Run: `signoff sim signoff/ullscf.toml stb --corner ff_hot --out build/signoff/stb_ffh10`, schematic.
- Missed. The other corners are in the CI run of this revision (README).
