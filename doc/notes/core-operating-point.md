# Whole core: no operating point

The first tone run of the whole core stopped in its operating point ("timestep too small",
node vcmo). Frozen at t = 0 the core has floating summing nodes, CMFB control nodes and
bootstrap capacitors, and phasegen holds a latch, so the DC solution is singular, as R3 says of
the stability bench.

Fix: every whole-core deck runs `.tran ... uic` from .ic values (summing nodes at vcmi,
integrator outputs at vcmo), and its record starts after the settling time (6 us for tone,
4 us for stopband).
