* stopband: whole core at trim 32, four tones at once, droop and rejection

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.1 Vppd differential at 200 kHz and 1.25 MHz, 0.4 Vppd at 2.125 and 3 MHz, 200 ohm
* a side. The stopband tones are large because the filter removes them: their outputs stay
* near 0.2 mV and 30 uV, well above the simulator's error, while INT1 peaks near 0.5 Vppd.
* stopband_start.spice holds one B source a side summing the four tones (SIN sources in series
* took 15 Newton iterations a time point against 4, doc/notes/stopband-source-stack.md) and every
* integrator output at the ladder's steady state for them at t = 0 (tools/ladder.py).
.include stopband_start.spice
rsp srcp inp 200
rsn srcn inn 200

* Two windows of 150 clocks, from 4 and from 5 us. From a cold start the ringing of the Q = 4.9
* poles moved the 3 MHz figure by 8 dB between 4 and 8 us. From the ladder's steady state only
* the circuit's own departure rings: at 1.25 MHz its output lies 0.23 dB and 2.1 deg off the
* ladder's (tt), 1.1 mV at the start, and that rings down with about 1.1 us, so windows from 1
* and 2 us moved 1 dB at ss_cold (`signoff sim`) and those from 4 and 5 us 0.03 dB at tt (hand run)
* (doc/notes/tone-stopband-settled-start.md). No uic, as in tone.sp.
.include core_options.spice
.save v(xdut.vbcm) v(outp) v(outn)

.control
* the operating point once to read vbcm, then with every cmc held there (harness.spice)
tran 1n 1n 0 1n
let vbcm_start = v(xdut.vbcm)[0]
alterparam cmc_start = $&vbcm_start
reset
tran 2n 11.1u 0 2n
rusage all
wrdata stopband_out.txt v(outp) v(outn)
.endc
.end
