* Bench surroundings of ullscf_core: supply, references, clock, ADC load, starting point

vdd vdd 0 {vdd}
vcmo_src vcmo_s 0 0.55
rcmo vcmo_s vcmo 50
vcmi_src vcmi_s 0 0.3
rcmi vcmi_s vcmi 50
iref vdd ibias 20u

* CLOCK: 25 MHz, 48 % duty, 0.2 ns edges, 50 ohm; first rising edge at 10 ns
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 19n 40n)
rclk clk_s clk 50

* TRIM AND LOGIC INPUTS HELD, THROUGH KIT BUFFERS: code 32, input released, no swap, no strobe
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

* CORE
xdut vdd 0 inp inn outp outn clk vcmo vcmi ibias t0 t1 t2 t3 t4 t5 short_in swap comp_en q ullscf_core

* ADC LOAD: 0.5 pF a side, sampled while clk is high
.include adc_load.spice
xadc vdd 0 clk outp outn vcmo adc_load

* STARTING POINT: summing nodes at vcmi and CMFB controls at cmc_start, held while the operating
* point is solved; each deck's start file adds its integrator outputs. Each deck first solves it
* with cmc_start = 0.4 V, then again with cmc_start at the corner's vbcm, where the running CMFB
* holds it: at ff_hot 0.4 V against vbcm = 0.359 V put each OTA's second-stage gate at 1.15 V,
* and the released outputs fell to ground and lost the integrators' states.
.param cmc_start=0.4
.ic v(xdut.s1p)=0.3 v(xdut.s1n)=0.3 v(xdut.xint2.sp)=0.3 v(xdut.xint2.sn)=0.3
+ v(xdut.xint3.sp)=0.3 v(xdut.xint3.sn)=0.3 v(xdut.xint4.sp)=0.3 v(xdut.xint4.sn)=0.3
+ v(xdut.xint5.sp)=0.3 v(xdut.xint5.sn)=0.3
+ v(xdut.xint1.cmc)={cmc_start} v(xdut.xint2.cmc)={cmc_start} v(xdut.xint3.cmc)={cmc_start}
+ v(xdut.xint4.cmc)={cmc_start} v(xdut.xint5.cmc)={cmc_start}
