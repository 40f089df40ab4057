* tone: whole core at trim 32, 0.8 Vppd at 200 kHz, gain, THD and power

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.8 Vppd differential at 0.55 V, 200 ohm a side. tone_start.spice holds the sources and
* every integrator output at the ladder's steady state for them at t = 0 (tools/ladder.py).
.include tone_start.spice
rsp srcp inp 200
rsn srcn inn 200

.include core_options.spice
* The record: 1 us for the circuit's own departures from the ladder, then two coherent periods
* of the tone (250 clocks), each fitted alone as well for period_shift_db.
* No uic: the operating point is solved with the .ic nodes held, so that every capacitor and
* bias starts where the running filter has it. Under uic the bias and the capacitors' inner
* nodes started at 0 V and the first clock lost the integrators' states (doc/notes/tone-stopband-settled-start.md).
.save v(xdut.vbcm) v(outp) v(outn) v(vdd) i(vdd)

.control
* the operating point once to read vbcm, then with every cmc held there (harness.spice)
tran 1n 1n 0 1n
let vbcm_start = v(xdut.vbcm)[0]
alterparam cmc_start = $&vbcm_start
reset
tran 2n 11.04u 0 2n
rusage all
* supply charge over the 250 whole clocks of the record
meas tran qdd integ i(vdd) from=1u to=11u
meas tran vsup avg v(vdd) from=1u to=11u
let power = -qdd / 10e-6 * vsup * 1000
echo "power_mw = $&power"
wrdata tone_out.txt v(outp) v(outn)
.endc
.end
