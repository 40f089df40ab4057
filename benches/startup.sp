* startup: supply, references and bias ramped from 0 in 1 us with the clock running

.include ../spice/ullscf_core.spice

* SUPPLY AND REFERENCES RAMP TOGETHER
vdd vdd 0 pwl(0 0 1u {vdd})
vcmo_src vcmo_s 0 pwl(0 0 1u 0.55)
rcmo vcmo_s vcmo 50
vcmi_src vcmi_s 0 pwl(0 0 1u 0.3)
rcmi vcmi_s vcmi 50
iref vdd ibias pwl(0 0 1u 20u)

* CLOCK: 25 MHz, 48 % duty, 0.2 ns edges, 50 ohm; its high level follows the supply
vclk clk_s 0 pulse(0 1 10n 0.2n 0.2n 19n 40n)
bclk clk_r 0 v=v(clk_s) * v(vdd)
rclk clk_r clk 50

* CORE AND ADC LOAD
xdut vdd 0 inp inn outp outn clk vcmo vcmi ibias t0 t1 t2 t3 t4 t5 short_in swap comp_en q ullscf_core
.include adc_load.spice
xadc vdd 0 clk outp outn vcmo adc_load

* INPUTS AT COMMON MODE, 200 ohm a side
rsp vcmo inp 200
rsn vcmo inn 200

* TRIM AND LOGIC INPUTS HELD: code 32, no short, no swap, no strobe
vlo lo 0 0
xbt0 t0 lo vdd 0 sg13g2_buf_1
xbt1 t1 lo vdd 0 sg13g2_buf_1
xbt2 t2 lo vdd 0 sg13g2_buf_1
xbt3 t3 lo vdd 0 sg13g2_buf_1
xbt4 t4 lo vdd 0 sg13g2_buf_1
xbt5 t5 vdd vdd 0 sg13g2_buf_1
xbsh short_in lo vdd 0 sg13g2_buf_1
xbsw swap lo vdd 0 sg13g2_buf_1
xben comp_en lo vdd 0 sg13g2_buf_1


.include core_options.spice
.tran 2n 6u 0 2n uic
.save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n)
+ v(xdut.v4p) v(xdut.v4n) v(outp) v(outn)

.control
run
rusage all
* worst common-mode error of the five integrators
let e1 = abs((v(xdut.v1p) + v(xdut.v1n)) / 2 - 0.55)
let e2 = abs((v(xdut.v2p) + v(xdut.v2n)) / 2 - 0.55)
let e3 = abs((v(xdut.v3p) + v(xdut.v3n)) / 2 - 0.55)
let e4 = abs((v(xdut.v4p) + v(xdut.v4n)) / 2 - 0.55)
let e5 = abs((v(outp) + v(outn)) / 2 - 0.55)
let worst = e1
let worst = (e2 gt worst) * e2 + (e2 le worst) * worst
let worst = (e3 gt worst) * e3 + (e3 le worst) * worst
let worst = (e4 gt worst) * e4 + (e4 le worst) * worst
let worst = (e5 gt worst) * e5 + (e5 le worst) * worst
* Only the settled ends of each phase count: the outputs are read in the last 2 ns before each
* clock edge, since the transfer and switch edges kick the common mode by up to 35 mV for a
* nanosecond, which the next stage does not sample.
let pos = (time - 10.1e-9) / 40e-9
let frac = pos - floor(pos)
let late = (frac gt 0.43) * (frac lt 0.4725) + (frac gt 0.95) * (frac lt 0.9925)
* the last such time with the error above 20 mV, from the end of the ramp; 99 if it never settles.
* ngspice takes > in a let as a redirection, so the comparisons are written gt and le.
let above = (worst gt 0.02) * late * time
let last = vecmax(above)
let settle = (last - 1e-6) * 1e6
if last lt 1e-6
  let settle = 0
end
if last ge 5.99e-6
  let settle = 99
end
echo "cm_settle_us = $&settle"
.endc
.end
