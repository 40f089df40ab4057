# sw_boot stayed off every other cycle at ss, -40 C

In the first cut the gate of M5 (node p) floated once ph fell. The falling gate and top plate
coupled it about 0.5 V below ground, so M5 stayed on while the pull-down drained the bootstrap
capacitor through it. The capacitor started the next phase at 0.43 V instead of vdd, and the
switch did not turn on in that phase (Ron test at V(a) = 0.35 V, ss, 1.08 V, -40 C).

Fix: M11 (PMOS, gate ph) lifts p to vdd as ph falls, so M5 is off before the capacitor is
drained. In the present 10-MOS cell M11 alone holds p (the PMOS that tied p to the top plate
is gone) and sits in its own well at vdd, so its gate oxide never sees the boosted top plate.
Cycle by cycle at ss, 1.08 V, -40 C (ph at 25 MHz, 48 %, through 50 ohm with 0.5 pF) Ron is
264, 292 and 323 ohm at V(a) = 0.35, 0.55 and 0.75 V in the first phase and 262, 289 and
321 ohm in each of the next four.
