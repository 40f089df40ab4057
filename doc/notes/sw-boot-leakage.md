# sw_boot lost its gate drive when held on at 85 C

Held on for 20 us (the comparator input swap) at ff, 1.32 V, 85 C, the gate-source voltage fell
from 1.06 V to 0.53 V, so Ron rose to about 2.6 kohm at V(a) = 0.75 V. The bootstrap capacitor
leaked mostly through the gate pull-down (a cascode and one NMOS to ground). Lengthening the
pull-down made this worse: in this kit a 0.5 um or 2 um NMOS leaks more than a 0.13 um one at
VGS = 0 (halo implants raise the threshold of short devices).

First fix: a stack of two 1u/0.13u pull-down devices under the cascode, and the PMOS devices on
the top plate at 0.5 um long, where the PMOS leaks least.

Present fix: one narrow pull-down, M8 (0.3u/0.13u, gate at vdd), from the gate to ph. While held
on, ph is at vdd, so M8 has VGS = 0 and only about V(a) - 0.13 vdd across it, instead of a stack
from the boosted gate to ground. M4 stays 1u/0.5u. After 20 us held on at ff, 1.32 V, 85 C the
gate-source voltage is 1.06 V at V(a) = 0.75 V and Ron 246 ohm (205 ohm at 0.1 us), from a
helper hold run of the cell alone (ph stepped high at 10 ns through 50 ohm, 0.5 pF on ph).
