compos: comparator threshold through the core's swap network, in both swap states
* comp_en is driven as ullscf_cal drives it: high for one decision cycle after nidle cycles
* with it low. In each swap state a successive approximation, as the calibration's search,
* steers the input from 0 by 8, 4, 2 ... 0.0625 mV after each decision, eight decisions a
* state. The input it settles on is the threshold in that state, referred to the filter
* output (outp - outn), to within 0.0625 mV, over +-15.9 mV.

.include ../spice/compsel.spice

.param tclk=40n tedge=0.2n tlog=1n
.param vcm=0.55
* nidle (at least 1): cycles with comp_en low before each decision (96 in the core; see
* doc/notes/strongarm-swap-residual.md for why 3 stand for 96 here)
.param nidle=3 ndec=8 s0=8m
.param tdec={(nidle+1)*tclk} k0={nidle+1}
* decision j (0 to 2*ndec-1) in the cycle from clock edge k0+j*(nidle+1); swap is set at the
* edge that ends the last decision of state A, as ullscf_cal sets it
.param tc0={k0*tclk} tswap={tc0+(ndec-1)*tdec+tclk+tlog}
.param tstop={tc0+(2*ndec-1)*tdec+tclk+20n}

* SUPPLY AND CLOCK (48 % duty, 0.2 ns edges, 50 ohm)
* p1e comes from a kit buffer on the clock, not from phasegen: the threshold does not depend
* on the phase generator, and its boosters doubled the run time of each mismatch sample. The
* strobe's timing through the core's gating is the comp bench's.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} {tclk-tedge/2} {tedge} {tedge} {0.48*tclk-tedge} {tclk})
Rclk clk_src clk 50
Xp1e p1e clk vdd vss sg13g2_buf_1
Cp1e p1e vss 0.1p

* LOGIC OUTPUTS, THROUGH KIT BUFFERS, 1 ns after the clock edge as from ullscf_cal
Ven en_src 0 PULSE(0 {vdd} {tc0+tlog} 0.1n 0.1n {tclk-0.1n} {tdec})
Xben comp_en en_src vdd vss sg13g2_buf_1
Vsw sw_src 0 PWL(0 0 {tswap} 0 {tswap+0.1n} {vdd})
Xbsw swap sw_src vdd vss sg13g2_buf_1

* SEARCH (ideal, bench only)
* win is high 3 to 13 ns into the idle cycle after each decision, while q holds that decision.
* Each window moves the trial input of its state by s0/2^i (i-th decision of the state) down
* when the decision says the input is above the threshold, up otherwise: with swap low q = 1
* says so, with swap high (inputs exchanged) q = 0. The estimates are charges on 1 nF.
Vwin win 0 PULSE(0 1 {tc0+tclk+3n} 0.1n 0.1n 10n {tdec})
.param tw0={tc0+tclk+3n} tarea=10.1n
* index of the decision, stepping half-way between windows
Bidx idx 0 V=floor((time-{tw0}+{tdec}/2)/{tdec})
Ca est_a 0 1n
Ra est_a 0 1e12
Cb est_b 0 1n
Rb est_b 0 1e12
Ba 0 est_a I={1n/tarea}*v(win)*(1-u(v(idx)-{ndec}+0.5))*{s0}*pow(2,-v(idx))*(1-2*u(v(q)-{vdd}/2))
Bb 0 est_b I={1n/tarea}*v(win)*u(v(idx)-{ndec}+0.5)*{s0}*pow(2,{ndec}-v(idx))*(2*u(v(q)-{vdd}/2)-1)
* the trial input: state A's estimate until swap is set, then state B's
Vst st 0 PWL(0 0 {tswap} 0 {tswap+0.1n} 1)
Bd dm 0 V=v(est_a)*(1-v(st))+v(est_b)*v(st)

* INPUTS (filter output stand-in, 200 ohm per side, ADC load)
Bp srcp 0 V={vcm}+0.5*v(dm)
Bn srcn 0 V={vcm}-0.5*v(dm)
Rp srcp outp 200
Rn srcn outn 200
Cadcp outp vss 0.5p
Cadcn outn vss 0.5p

Xdut vdd vss outp outn clk p1e swap comp_en q compsel

.save v(q) v(dm) v(est_a) v(est_b)
.tran 0.2n {tstop} 0 2n

* thresholds: each state's estimate after its eighth step (its window ends 7 ns before tstop)
.meas tran offset_a_mv find par('1e3*v(est_a)') at={tstop-2n}
.meas tran offset_b_mv find par('1e3*v(est_b)') at={tstop-2n}
.meas tran comp_offset_mv param='max(abs(offset_a_mv), abs(offset_b_mv))'
* what the calibration's average of both states leaves of the comparator's offset
.meas tran swap_residual_mv param='abs(offset_a_mv + offset_b_mv)/2'
.end
