# phasegen: the pass device's well forward-biased at each phase's end

Each booster passes its capacitor top (xp1 for p1) to the boosted line (p1b) through a PMOS
whose gate sits at vcmo. Its well was tied to the capacitor top. At the end of the phase the
top falls with p1 at once, through 1.5 pF, while p1b is still discharging into p1 through
Mdnp1, so p1b's drain junction stood forward-biased against the well. A bench of phasegen
alone (loads of 1 pF on p1 and p2, 0.5 pF on the early lines, 0.1 and 0.3 pF on the boosted
lines, vcmo through 50 ohm with the core's decoupling, reltol 1e-3) read the junction
forward-biased by up to 0.25 V on p1b and 0.62 V on p1eb at tt, 0.34 and 0.66 V at ss, 1.08 V,
-40 C, 0.19 and 0.59 V at ff, 1.32 V, 85 C. On silicon that injects holes into the well
and the substrate at every edge; in the simulator it put a diode near 0.65 V into every edge's
Newton iterations, in a circuit that earlier stopped with "timestep too small" at vcmo.

Fix: each pass device has its own well, tied by two 1u PMOS (Mwa, Mwb) to whichever of the
capacitor top and the boosted line is higher. The same bench now reads at most 0.05 V forward
at tt and ss_cold and 0.12 V at ff_hot, with the boosted levels unchanged (p1b peaks 1.64,
1.53 and 1.74 V). The "timestep too small" stops recorded in core-run-cost.md did not recur in
the stretches run here at reltol 1e-3 before this fix either (tone at tt to 1.2 us, tone and
stopband at ss_cold to 0.6 us, with the rsil damping of vcmo already in), so this note does not
claim that the junction alone caused them; the whole-core decks now run at the default
tolerance with the fix in.
