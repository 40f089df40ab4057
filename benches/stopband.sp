* stopband: whole core at trim 32, four tones at once, droop and rejection

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.1 Vppd differential at 200 kHz and 1.25 MHz, 0.4 Vppd at 2.125 and 3 MHz, 200 ohm
* a side. The stopband tones are large because the filter removes them: their outputs stay
* near 0.2 mV and 30 uV, well above the simulator's error, while INT1 peaks near 0.5 Vppd.
vsp1 srcp 0 sin(0.55 0.025 200k 0 0 0)
vsp2 srcp2 srcp sin(0 0.025 1.25meg 0 0 0)
vsp3 srcp3 srcp2 sin(0 0.1 2.125meg 0 0 0)
vsp4 srcp4 srcp3 sin(0 0.1 3meg 0 0 0)
vsn1 srcn 0 sin(0.55 0.025 200k 0 0 180)
vsn2 srcn2 srcn sin(0 0.025 1.25meg 0 0 180)
vsn3 srcn3 srcn2 sin(0 0.1 2.125meg 0 0 180)
vsn4 srcn4 srcn3 sin(0 0.1 3meg 0 0 180)
rsp srcp4 inp 200
rsn srcn4 inn 200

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
