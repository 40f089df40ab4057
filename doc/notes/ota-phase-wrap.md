# OTA bench: the phase margin read 360 deg high under the Miller fault

With the planted Miller fault (CC1 cut tenfold) the ota bench printed 365.3, 360.9 and
368.0 deg of phase margin at -40 C (tt, ss_cold, ff_hot), which meet the 55 deg minimum of row
ota_phase_margin, so the fault was caught only at the three 85 C points.

Cause: the faulted OTA with its CMFB has a gain peak near 240 MHz, and the phase of the
differential gain rises by about 150 deg through it before the crossover. The unwrapped phase
then crosses +180 deg rather than -180, and 180 deg plus that phase reads a full turn too high.

Fix: benches/ota.sp takes the margin into [-180, 180). The clean figures do not change (57.97 to
68.39 deg in the CI of e8a7f9f, the same as before), and the fault now reads 0.9 to 11.0 deg at
all six points (`signoff sim` on a patched copy; the CI's faults check caught it).
