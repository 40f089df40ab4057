* tone: whole core at trim 32, 0.8 Vppd at 200 kHz, gain, THD and power

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.8 Vppd differential at 0.55 V, 200 ohm a side
vsp srcp 0 sin(0.55 0.2 200k 0 0 0)
vsn srcn 0 sin(0.55 0.2 200k 0 0 180)
rsp srcp inp 200
rsn srcn inn 200


.include core_options.spice
* The record: 7 us to settle, then one period of the tone (125 clocks). Against two periods
* from 6 us (16 us of run) it read the same gain within 0.001 dB at ss_cold and ff_hot, and a
* THD within 2 dB of it (doc/notes/core-run-cost.md); the record is a quarter shorter.
.tran 2n 12.04u 0 2n uic
.save v(outp) v(outn) v(vdd) i(vdd)

.control
run
* supply charge over the 125 whole clocks of the record
meas tran qdd integ i(vdd) from=7u to=12u
meas tran vsup avg v(vdd) from=7u to=12u
let power = -qdd / 5e-6 * vsup * 1000
echo "power_mw = $&power"
wrdata tone_out.txt v(outp) v(outn)
.endc
.end
