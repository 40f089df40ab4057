compos: comparator offset through the core's swap network, in both swap states
* comp_en stays high, so the comparator decides once a clock while the input ramps by 1 mV a
* clock: from -12 to +12 mV with swap low, then again with swap high. The threshold in each
* state is where q changes, referred to the filter output (outp - outn).

.include ../spice/compsel.spice

.param tclk=40n tedge=0.2n
.param vcm=0.55 vstep=1m vspan=12m
* ramp A from clock edge ka, ramp B from edge kb; 25 strobes each
.param ka=3 kb=30 nramp=25
.param ta={ka*tclk} tb={kb*tclk} tramp={nramp*tclk}

* SUPPLY AND CLOCK (48 % duty, 0.2 ns edges, 50 ohm)
* p1e comes from a kit buffer on the clock, not from phasegen: the offset does not depend on
* the phase generator, and its boosters doubled the run time of each mismatch sample. The
* strobe's timing through the core's gating is the comp bench's.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} {tclk-tedge/2} {tedge} {tedge} {0.48*tclk-tedge} {tclk})
Rclk clk_src clk 50
Xp1e p1e clk vdd vss sg13g2_buf_1
Cp1e p1e vss 0.1p

* INPUT RAMPS (filter output stand-in, 200 ohm per side, ADC load); each step 5 ns into p1,
* so the strobe at the end of p1 sees dm = -vspan + k*vstep in clock k of the ramp
Vd dm 0 PWL(0 {-vspan} {ta+5n} {-vspan} {ta+5n+tramp} {-vspan+nramp*vstep}
+ {tb-10n} {-vspan+nramp*vstep} {tb-9n} {-vspan} {tb+5n} {-vspan} {tb+5n+tramp} {-vspan+nramp*vstep})
Bp srcp 0 V={vcm}+0.5*v(dm)
Bn srcn 0 V={vcm}-0.5*v(dm)
Rp srcp outp 200
Rn srcn outn 200
Cadcp outp vss 0.5p
Cadcn outn vss 0.5p

* LOGIC OUTPUTS, THROUGH KIT BUFFERS
Ven en_src 0 PWL(0 0 {2*tclk+1n} 0 {2*tclk+1.1n} {vdd})
Xben comp_en en_src vdd vss sg13g2_buf_1
Vsw sw_src 0 PWL(0 0 {tb-tclk+1n} 0 {tb-tclk+1.1n} {vdd})
Xbsw swap sw_src vdd vss sg13g2_buf_1

Xdut vdd vss outp outn clk p1e swap comp_en q compsel

.save v(q) v(dm)
.tran 0.2n {tb+tramp+tclk} 0 2n

* swap low: q rises at the first strobe above the threshold; swap high: the inputs are
* exchanged, so q falls there. The threshold is taken half a step below that strobe's input.
.meas tran dma find v(dm) when v(q)={vdd/2} rise=1 td={ta+tclk}
.meas tran dmb find v(dm) when v(q)={vdd/2} fall=1 td={tb+tclk}
.meas tran offset_a_mv param='1e3*(dma - vstep/2)'
.meas tran offset_b_mv param='1e3*(dmb - vstep/2)'
.meas tran comp_offset_mv param='max(abs(offset_a_mv), abs(offset_b_mv))'
* what the calibration's average of both states leaves of the comparator's offset
.meas tran swap_residual_mv param='abs(offset_a_mv + offset_b_mv)/2'
.end
