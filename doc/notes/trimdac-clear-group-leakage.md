# trimdac clear groups leaked into the summing node at 85 C

To save 18 MOS, the half-unit DAC was first built without the hold switches and their six
inverters: a clear group's top plate simply floated in p2. It follows its bottom plate, so an
x group's top plate and the node between its two series switches fall to about 0.05 V while
the summing node sits at 0.3 V. The bit switch Mb is then off with its gate at 0 V and only
0.05 V below its source, and at ff, 1.32 V, 85 C its subthreshold current drew charge from dp
in the same sense as a set group. Each clear group counted for a fraction of a set one, in
proportion to the width of its Mb, not to its capacitance.

On the DAC bench at ff_hot the carries read high: 1.375 mV (15 to 16) and 1.385 mV (31 to 32),
against 1.305 mV for the steps 0 to 1 and 62 to 63 and 1.30 to 1.31 mV for every step at
ss_cold. The charge bench (summing nodes held at 0.3 V) at ff, 1.32 V, 85 C read code 32 at
-0.137 fC, 13 % of a step, and the 31 to 32 carry at 1.111 fC (1.369 mV at the output).

Fix: the hold switches are back. Mh holds a clear group's top plate at vcmi in both phases, so
Mb sees no voltage across it. On the same charge bench code 32 then read 0.00004 fC and the
carry 1.065 fC (1.313 mV). The cell has 70 MOS (54 in the groups and references, 4 sw_n, 6
inverters), against 88 in the first half-unit netlist and 50 in the first DAC.
