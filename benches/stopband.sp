* stopband: whole core at trim 32, four small tones at once, droop and rejection

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.1 Vppd differential for each of 200 kHz, 1.25, 2.125 and 3 MHz, 200 ohm a side
vsp1 srcp 0 sin(0.55 0.025 200k 0 0 0)
vsp2 srcp2 srcp sin(0 0.025 1.25meg 0 0 0)
vsp3 srcp3 srcp2 sin(0 0.025 2.125meg 0 0 0)
vsp4 srcp4 srcp3 sin(0 0.025 3meg 0 0 0)
vsn1 srcn 0 sin(0.55 0.025 200k 0 0 180)
vsn2 srcn2 srcn sin(0 0.025 1.25meg 0 0 180)
vsn3 srcn3 srcn2 sin(0 0.025 2.125meg 0 0 180)
vsn4 srcn4 srcn3 sin(0 0.025 3meg 0 0 180)
rsp srcp4 inp 200
rsn srcn4 inn 200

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

.tran 0.5n 12.01u
.save v(outp) v(outn)

.control
run
wrdata stopband_out.txt v(outp) v(outn)
.endc
.end
