# Whole core: run time

The first whole-core tone run (trim 32, 0.8 Vppd, 200 kHz, tt, schematic, one thread) took
870 s for 6 us, 5.8 s a clock, with 1022 MOS in the core and about 210 time points a clock.
That would be 39 minutes for the 16 us tone record, against 15 minutes a whole-core run.

Cause: most points sit in the 3 ns after each clock edge, where the phase generator's delay
cells, the bootstrapped switches' own delay cells and the DAC's gating switch one after
another, and most devices sit in the switches (28 sw_boot of 21 MOS each), the trim DAC (254
MOS) and the phase generator (150 MOS). reltol = 1e-4 doubled the points against the default
1e-3 with no change above 0.05 % in the sampled output; a 4 ns step limit failed at vcmo.

Fix: reltol back to the default with gear, the time step left to the phase edges with a 1 ns
ceiling, and the switch, DAC and phase generator cells cut to the devices they need (see the
run times in the README).
