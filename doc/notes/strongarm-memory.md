The first strongarm drove its output SR latch (two kit NAND2 gates) straight from the latch
nodes lat_n and lat_p. A slow input ramp (0.5 mV a strobe, up then down, tt) showed 9 mV of
hysteresis: the NAND input that sees its other input high loads its latch node with more
Miller charge than the one whose other input is low, so the node on the side of the last
decision was lighter and the comparator leaned towards repeating it. At a 2 mV input the
bench read the wrong sign after a decision of the other sign.

Fix: each latch node now drives one kit inverter, whose load does not depend on q, and the
inverters set and reset a NOR2 latch. The same ramp gives 0.5 mV offset and less than one
ramp step (0.5 mV) of hysteresis at tt, and benches/comp.sp gives no polarity error at tt
and ss_cold.
