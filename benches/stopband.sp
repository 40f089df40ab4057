* stopband: whole core at trim 32, four tones at once, droop and rejection

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.1 Vppd differential at 200 kHz and 1.25 MHz, 0.4 Vppd at 2.125 and 3 MHz, 200 ohm
* a side. The stopband tones are large because the filter removes them: their outputs stay
* near 0.2 mV and 30 uV, well above the simulator's error, while INT1 peaks near 0.5 Vppd.
* Each side is one B source summing the four tones: four SIN sources in series left three
* nodes joined only by source branches, and ngspice then took 15 Newton iterations a time point
* against 4 and 1.65 times the points (0.8 us at tt: 20.9 min against 3.2; doc/notes/
* stopband-source-stack.md).
bsp srcp 0 v=0.55 + 0.025*sin(2*pi*200k*time) + 0.025*sin(2*pi*1.25meg*time)
+ + 0.1*sin(2*pi*2.125meg*time) + 0.1*sin(2*pi*3meg*time)
bsn srcn 0 v=0.55 - 0.025*sin(2*pi*200k*time) - 0.025*sin(2*pi*1.25meg*time)
+ - 0.1*sin(2*pi*2.125meg*time) - 0.1*sin(2*pi*3meg*time)
rsp srcp inp 200
rsn srcn inn 200

* Two windows of 150 clocks, from 8 and from 9 us: the ringing of the Q = 4.9 poles started by
* switching the tones on moved the 3 MHz figure by 8 dB between 4 and 8 us.
.include core_options.spice
.tran 2n 15.1u 0 2n uic
.save v(outp) v(outn)

.control
run
wrdata stopband_out.txt v(outp) v(outn)
.endc
.end
