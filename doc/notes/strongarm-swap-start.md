In the first runs of benches/comp.sp at ss_cold, the case (+2 mV, swap 0) read q = 0. The
straight pair of sw_boot switches had ph high from the operating point on, so their bootstrap
capacitors were never charged: the switch gates sat at 0.99 V against a 0.55 V signal, and
the comparator inputs floated near whatever the reset kickback left (0.38 to 0.50 V). The
same happens from a uic start, where every capacitor begins empty.

Fix in the bench: all four switches are held off for the first 30 ns (straight =
NOR(swap, hold)), so each capacitor charges before its switch is selected. The bench then
reads no polarity error at tt, ss_cold and ff_hot. Without the hold it still reads one error
at ss_cold with the current sw_boot.

Still open in the core: ullscf_core drives the four switches from swap and its inverse, which
are static for hundreds of cycles, and swap = 0 from power-up leaves the straight pair with
empty capacitors. One way out is to select only in the decision cycle (straight =
AND(comp_en, NOT swap), crossed = AND(comp_en, swap)): each capacitor then recharges over the
96 idle cycles, no switch is held on for a whole search, and the comparator is cut off from
the filter output while it is not strobed. comp.sp would then drive its selects the same way.
