# INT2 to INT5: right plates at the plan's 10 fF

spice/scbranch.spice carried 3 fF of estimated wiring on each right plate (the summing-node side
of a branch). The plan allows a drawn integrator at most 10 fF there on INT2 to INT5 (30 fF on
INT1), so the schematic runs now carry 10 fF, the wiring their drawing will be allowed.

A right plate is held at vcmo in its sampling phase and joins the summing node in transfer, so
its capacitance Cp pumps the node to vcmi + 0.25 V x Cp / (Cp + Cs). INT2 and INT4 have the
smallest switched capacitance (c12 + c32 = 224 fF, c34 + c54 = 238 fF a side), and 7 fF more
moves them by 0.25 V x 7 / 231 = 7.6 mV by hand.

The stb bench at ff_hot (`signoff sim signoff/ullscf.toml stb --corner ff_hot`, schematic):

| summing node, p1 held point | 3 fF (CI of e8a7f9f) | 10 fF, -40 C | 10 fF, 85 C |
|---|---|---|---|
| INT2 | | 0.3228 V | 0.3229 V |
| INT4 | | 0.3221 V | 0.3223 V |
| stb.op_sum_dev_mv (worst) | 16.3 mV (node not kept) | 22.78 mV | 22.93 mV |

The step of 6.6 mV agrees with the hand figure. The rest of the 23 mV is the right plates' own
switch junctions (about 12 fF on each, from the 16.3 mV at 3 fF). Project row stb_op_inputs
(at most 20 mV, the plan's 0.30 +- 0.02 V) is missed at ff_hot and stands on signoff/pending
with this attempt (doc/attempts/stb_op_inputs.md). The levers are the junctions of the
right-plate switches, or more switched capacitance on INT2 and INT4. Neither is drawn yet. The
OTA's input pair works from 0.25 to 0.35 V, so 0.323 V still leaves it 27 mV.
