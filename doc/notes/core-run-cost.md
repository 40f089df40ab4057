# Whole core: run time

The first whole-core tone run (trim 32, 0.8 Vppd, 200 kHz, tt, schematic, one thread) took
870 s for 6 us, 5.8 s a clock, with 1022 MOS in the core and about 210 time points a clock.
That would have been 39 minutes for the 16 us tone record, against 15 minutes a whole-core run.

Cause: most points sat in the 3 ns after each clock edge, where the phase generator's delay
cells, the bootstrapped switches' own delay cells and the DAC's gating switched one after
another, and most devices sat in the switches (28 sw_boot of 21 MOS each), the trim DAC (254
MOS) and the phase generator (150 MOS). reltol = 1e-4 doubled the points against the default
1e-3, with no change above 0.05 % in the sampled output.

Fix: sw_boot cut to 10 MOS with no delay cell, the DAC's bits moved to its top plates on
0.3 V nodes (50 MOS, one bootstrapped switch), the phase generator cut to 44 MOS without delay
cells; the core is now 514 MOS and ran at about 2.5 s a clock (20-clock runs on a loaded
machine).

With the smaller core, reltol = 1e-3 stopped several whole-core decks with "timestep too
small" at vcmo, each time at a clock edge while phasegen switched (tone at tt, 1.01 us and
3.9 us; tone at ss_cold, 0.13 us; stopband at ss_cold, 0.05 us and 0.25 us), with a 1 ns or a
0.5 ns step ceiling alike. The cause inside phasegen was not found. reltol = 2e-4 ran each of
the short failing stretches through, at about 1.5 times the cost of 1e-3, as did trap
integration and rshunt = 1e9; we took the tighter tolerance, which adds no element and keeps
gear. An ideal capacitor or a 4 ohm rsil in series with the 10 pF vcmo decoupling also ran
two of the stretches through, since the cap_cmim model's own 55 mohm gives that node a
0.55 ps time constant; the rsil stays in ullscf_core as the decoupling's damping.
