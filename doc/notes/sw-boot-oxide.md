# sw_boot bottom plate dipped below ground at turn-on

When ph rose, M3 released the bottom plate at the same moment that M5 began to charge the gate
from the capacitor. With M2 not yet on, the bottom plate followed the charge out of the capacitor
and fell to about -0.46 V, so M7 (gate at vdd) saw 1.66 V from gate to source at tt with an
unloaded phase line. This was read by the switch bench as vgs_peak_v = 1.66 V.

First fix: M3 was driven through a kit delay cell, so the bottom plate was held at ground until
the gate had turned M2 on (vgs_peak_v 1.34 V at tt, 1.45 V at ff, 1.32 V, 85 C).

Present fix (the delay cell cost 8 MOS and a chain of edges in every switch): the gate pull-down
M8 (gate at vdd) goes to ph instead of ground, so as ph rises it precharges the gate towards
vdd - Vth and M2 conducts early; the cell inverter has a weak NMOS (0.3u) so M3 lets go late.
With a sharp ph (0.2 ns edge through 50 ohm, 0.5 pF) the bottom plate now dips at most 0.19 V
below ground at tt and 0.08 V at ff, 1.32 V, 85 C (cell alone, V(a) = 0.35 to 0.75 V). The
switch bench now reads vgs_peak_v = 1.34 V at tt, 1.28 V at ss, 1.08 V, -40 C and
1.41 V at ff, 1.32 V, 85 C.
