* tone: whole core at trim 32, 0.8 Vppd at 200 kHz, gain, THD and power

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.8 Vppd differential at 0.55 V, 200 ohm a side
vsp srcp 0 sin(0.55 0.2 200k 0 0 0)
vsn srcn 0 sin(0.55 0.2 200k 0 0 180)
rsp srcp inp 200
rsn srcn inn 200

* TRIM AND LOGIC INPUTS HELD: code 32, input released, no swap, no strobe
vlo lo 0 0
vhi hi 0 {vdd}
xbt0 t0 lo vdd 0 sg13g2_buf_1
xbt1 t1 lo vdd 0 sg13g2_buf_1
xbt2 t2 lo vdd 0 sg13g2_buf_1
xbt3 t3 lo vdd 0 sg13g2_buf_1
xbt4 t4 lo vdd 0 sg13g2_buf_1
xbt5 t5 hi vdd 0 sg13g2_buf_1
xbsh short_in lo vdd 0 sg13g2_buf_1
xbsw swap lo vdd 0 sg13g2_buf_1
xben comp_en lo vdd 0 sg13g2_buf_1

.tran 0.5n 16.01u
.save v(outp) v(outn) i(vdd)

.control
run
* supply charge over the 250 whole clocks of the record
meas tran qdd integ i(vdd) from=6u to=16u
meas tran vsup avg v(vdd) from=6u to=16u
let power = -qdd / 10e-6 * vsup * 1000
echo "power_mw = $&power"
wrdata tone_out.txt v(outp) v(outn)
.endc
.end
