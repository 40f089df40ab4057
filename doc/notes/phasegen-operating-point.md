# phasegen operating point fails at -40 C

ngspice found no operating point for the first phasegen at ss, 1.08 V, -40 C (gmin and source
stepping both failed, every node read NaN). The cross-coupled feedback of its non-overlap
latch, through chains of kit delay cells, was enough to cause it; the cell converged at tt, at
ss, 85 C and at ff, -40 C.

Workaround kept: benches that contain phasegen start the transient with uic from zero, with the
supply ramped over 2 ns and the reference nodes set by .ic; the boosters settle within two
clock cycles. The present 44-MOS cell (two NOR latches fed back from the plain lines, no delay
cells) finds its operating point on its own at ss, 1.08 V, -40 C and at tt (clk held low: p2 at
vdd, p2b 0.89 V at ss, -40 C; the boost capacitors carry no charge at DC), but the whole core
has no operating point for other reasons, so the benches still start from uic.
