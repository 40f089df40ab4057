# run_cost: each whole-core run within 15 minutes, CI within 45 minutes on 8 cores

The row is the specification's run budget (a whole-core run at most 15 min on one thread with
the machine full; CI at most 45 min on 8 cores; the sum reported in CPU-minutes, aimed at 200).

| attempt | what was changed | figure | run |
|---|---|---|---|
| 1 | core cut from 1022 to 514 MOS; reltol 2e-4, 0.5 ns ceiling | tone 33 to 39 min, stopband 24 to 27, top about 60; CI about 90 min | clean-clone CI of the first whole core |
| 2 | reltol 1e-3 with KLU and a 2 ns ceiling (144 points a clock against 307), xtrtol = 7 in top (half its points) | top at tt 29 min with the machine overloaded (load 13); tone and stopband at tt stopped with "timestep too small" at vcmo (4.53, 8.25, 2.65, 0.81, 7.29 us), also with rshunt or abstol loosened | `signoff sim` at tt, schematic; doc/notes/core-run-cost.md |
| 3 | back to reltol 2e-4, keeping KLU, the 2 ns ceiling and xtrtol; stopband record 15.1 us for its settled windows | see the README's Run cost, from the clean-clone CI run | clean-clone CI |
| 4 | stopband's tones from one B source a side (the four SIN sources in series had made each stopband run six times slower, doc/notes/stopband-source-stack.md); whole-core decks at reltol 1e-3 again, where the present core no longer stops; tone record 12.04 us | clean-clone CI of 2e00dae: 59.2 min and 407 CPU-min on 8 cores; tone 30 to 31 min, stopband 36 to 38, top 40 to 42, startup 10 (each one thread, every core busy) | `signoff sim` at ss_cold and ff_hot, hand runs at tt; clean-clone CI |
| 5 | where the points go (doc/notes/core-time-points.md): 30-clock tone runs at tt with wire loads on phasegen, sw_boot, the phase lines and the ADC's gates, chgtol, trtol, abstol, itl4, maxord, trap, a clock without breakpoints | no try kept the samples within a few uV at 0.7 of the points: trap 0.70 of the points and 25 to 102 uV off a reltol 1e-4 run, worse than today's gear at ff_hot; trtol = 14 0.76 and 102 uV off at ss_cold; wire loads moved the points by -1 to +4 a clock and the samples by 100 to 300 uV; phasegen alone takes 137.5 of the 152 points a clock, half of them from the clock source's breakpoints; a breakpoint-free clock stopped every deck at vcmo | 30-clock runs by hand, 3 at a time on a loaded machine; nothing adopted |
| 6 | tone and stopband from the ladder's steady state (doc/notes/tone-stopband-settled-start.md): tone 12.04 to 11.04 us with THD over two periods, stopband 15.1 to 11.1 us; the Miller fault on the ota bench's phase margin instead of six stb reruns | clean-clone CI of e8a7f9f on a host giving each run about half a core: 63.8 min and 383 CPU-min on 8 cores; tone 44.5 to 46.2 min, stopband 44.7 to 46.6, top 53.6 to 55.4, startup 9.9 to 10.1; whole-core points at tt 0.90 of before; figures within 0.06 dB of the CI of 2e00dae | hand runs at tt, `signoff sim` tone at ff_hot and stopband at ss_cold; clean-clone CI |

The landing of d39238e's successor did not finish its CI within 120 minutes: the three stopband
runs of attempt 3 had not ended. Attempt 4 is the answer to that; the row stays on pending while
a run takes more than 15 minutes. After attempt 6 top (449 clocks at about 149 points a clock)
is the longest run; its record is set by the calibration's timing (W0 = 150, W = 96 cycles),
so what is left is the points a clock, which phasegen sets (attempt 5).

## Record: the clean-clone CI of 15b3d2c (not an attempt)
The model bench (33 runs) and the stopband command's model part were added, about 50
CPU-minutes. The CI took 59.5 minutes and 372 CPU-minutes on a quieter host (tone 25.2 to 27.3
min, stopband 25.4 to 26.7, top 37.6 to 40.1, startup 11.6 to 11.9 a run). Nothing in the runs
was changed for their cost.

## Record: the clean-clone CI of 22569a6 (not an attempt)
The same runs as the CI of 15b3d2c (the ladder's prototype is synthesised now; no capacitor and
no deck changed). It took 86.2 minutes and 561 CPU-minutes (33497 s user, 137 s system,
`/usr/bin/time -v sh .ci/run`, empty HOME) on an 8-core AMD EPYC host, 1.45 times the wall time
of 15b3d2c's: tone 33.0 to 34.3 min, stopband 32.5 to 35.3, top 51.8 to 56.9, startup 16.0 to
16.6 a run (ngspice's elapsed time; stopband's analysis time). At this pace the CI keeps 34 minutes of the
120-minute limit.
