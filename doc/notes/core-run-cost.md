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

## Levers measured on the 514-MOS core (second round)

Each lever was run on the tone deck at tt for 1.2 us (30 clocks), one ngspice thread a run,
five runs sharing the machine; the samples compared are the 19 end-of-p1 outputs after 0.43 us.

| settings | time points a clock | run time | largest sample difference from reltol 2e-4 |
|---|---|---|---|
| reltol 2e-4, 0.5 ns ceiling (the first landing) | 307 | 188 s | - |
| reltol 1e-3, 0.5 ns ceiling | 190 | 115 s | 12.9 uV |
| reltol 1e-3, 2 ns ceiling | 144 | 101 s | 10.8 uV |
| reltol 1e-3, 2 ns ceiling, KLU | 144 | 92 s | 10.8 uV |
| reltol 1e-3, 5 ns ceiling, KLU | 138 | 94 s | 9.8 uV |
| as above with trtol 40 | - | stopped at 0.13 us, timestep too small | - |

About 130 of the remaining points a clock fall in the 3 ns after each clock edge, where the
phase generator, the boosters and the switches move; the flat parts of the phases cost 8 to 16.
The top deck (1.2 us, tt, the same settings with KLU and a 2 ns ceiling) took 8367 points and
180 s with the XSPICE devices' trtol of 1, and 4226 points and 99 s with xtrtol = 7; its
end-of-p1 samples differed by at most 7.9 uV.

With reltol 1e-3 the stops at vcmo came back once the records were long: stopband at tt at
0.81 us and tone at tt at 4.53 us, always 1.34 to 1.36 ns after a rising clock edge, as p1e
rose. A deck that stopped at 0.81 us stopped the same way with each of these: itl4 = 40 (same
time), trap integration (0.33 us), gmin 1e-10 (0.81 us), vntol 1e-5 (0.27 us), an ideal 4 ohm in
place of the rsil damping (0.39 us), 1 pF more directly on vcmo (0.77 us), the fixed capacitors
in place of the sampled ADC (0.69 us), and the pass devices' gates moved to an RC-filtered copy
of vcmo (0.53 us). rshunt = 1e9 and abstol = 1e-10 each ran that deck through 2 us, but the
whole tone and stopband decks at tt still stopped with them (8.25 us with rshunt; 2.65 and
7.29 us with abstol), and reltol 5e-4 ran it through 2 us at 1.6 times the cost of 1e-3. The
phase generator's forward-biased well junction was found and fixed on the way
(phasegen-well-junction.md), but it was not the cause, which is still not found. The
whole-core decks therefore stay at reltol 2e-4, with KLU, the 2 ns ceiling and, in top, xtrtol.

## The tone record shortened to 12 us
A fit of 125 clocks (one period of the 200 kHz tone) from 7 us against the former 250 clocks
from 6 us, on the same records (`signoff sim` tone runs; int1 extracted unless said):

| run | 250 from 6 us: gain / THD | 125 from 7 us | 125 from 8 us | 125 from 11 us |
|---|---|---|---|---|
| ss_cold, sw_boot C1 14 um | -6.150 / -82.7 | -6.150 / -84.6 | -6.150 / -88.6 | -6.150 / -90.1 |
| ff_hot, sw_boot C1 14 um | -6.115 / -85.2 | -6.115 / -86.7 | -6.115 / -92.8 | -6.115 / -106.1 |
| ss_cold, schematic, first sw_boot | -6.172 / -76.9 | -6.172 / -77.6 | -6.172 / -77.7 | -6.172 / -77.8 |
| ff_hot, schematic, first sw_boot | -6.420 / -78.3 | -6.420 / -76.3 | -6.420 / -76.6 | -6.420 / -79.2 |

The gain holds within 0.001 dB; THD moves by up to 2 dB, more than 25 dB inside the -50 dBc
row, and the later windows show that what is left at 7 us is the start's ringing, which only
makes THD read worse. The tone deck now runs to 12.04 us (was 16.01): a quarter less time. Not
yet run in CI when this was written.

## reltol 1e-3 again
With the stopband deck's source stack gone (stopband-source-stack.md), the four whole-core decks
were run at reltol 1e-3 on the present core (int1 extracted, sw_boot C1 14 um, phasegen with its
well fix): tone (16 us), stopband (15.1 us) and top at tt by hand from the run folders of the
clean-clone CI run of d39238e, five or six runs sharing eight cores; then tone (12.04 us),
stopband, top and startup at ss_cold and ff_hot and startup at tt with `signoff sim` on the
present decks, ten runs on eight cores. None stopped. Copies of the tone and stopband decks at tt with 20 fF on
each of phasegen's four floating wells ran the same, so those stay out.

| run | reltol 2e-4 (clean-clone CI of d39238e unless said) | reltol 1e-3 |
|---|---|---|
| tone tt, 16 us: gain / THD (250 clocks from 6 us) / power | -6.13 dB / -84.8 dBc / 7.86 mW; 282 points a clock, 50 to 52 CPU-min | -6.126 / -84.75 / 7.864; 152 points a clock, 31.4 min |
| tone ss_cold, 12.04 us: gain / THD (125 from 7 us) | -6.150 / -84.6 (signoff sim with sw_boot M2 2 um, the table above) | -6.152 / -84.57; 27 min |
| tone ff_hot, 12.04 us | -6.115 / -86.7 (as above) | -6.111 / -86.25; 27 min |
| stopband tt: droop / rej 2.125 / rej 3 MHz / window shift | 0.226 / 58.29 / 69.98 / 0.122 dB; 279 points a clock, 57 min (hand run, same deck and circuit) | 0.225 / 58.31 / 69.99 / 0.115 dB; 151 points a clock, 28.7 min |
| stopband ss_cold | not ended in that CI | 0.256 / 58.13 / 69.78 / 0.124; 34 min |
| stopband ff_hot | not ended in that CI | 0.224 / 58.47 / 70.15 / 0.122; 32 min |
| top tt: step2 / decision-1 output | 10.3996 mV / 389.97 uV; 73 min of analysis | 10.3996 / 390.48 uV; 34.4 min |
| top ss_cold | 10.32 | 10.326; 39.4 min |
| top ff_hot | 10.47 | 10.464; 37.2 min |
| startup tt / ss_cold / ff_hot, cm settle | 0.13 / 0.05 / 0.13 us | 0.130 / 0.089 / 0.129 us; about 8 min |

The move is a few thousandths of a dB in gain, under 0.5 dB in a THD 35 dB inside its limit,
0.03 dB in rejection and 0.007 dB in the window shift at tt, a few microvolts in top's samples, and 0.04 us in startup's settling time at ss_cold (a
threshold crossing, limit 5 us). The run times above are with every core busy; each is still
over the 15 minutes a run that the specification aims at, and run_cost stays on pending with the
clean-clone CI's figures.
