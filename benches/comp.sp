strongarm: decision polarity through the swap network, and resolve time
* The cases run in the order (+, swap 0), (-, swap 0), (-, swap 1), (+, swap 1), so that a
* correct chain toggles q at every strobe and each resolve time can be measured.

.param tclk=40n thigh=19.2n tedge=0.2n
.param vdm=2m vcm=0.55
* strobe rising edges at t0 + k*tclk; two strobes at -vdm first, then the four cases;
* inputs and swap change 10 ns into the reset half
.param t0=60n
.param tc1={t0+2*tclk} tc2={t0+3*tclk} tc3={t0+4*tclk} tc4={t0+5*tclk}

* SUPPLY AND STROBE (a kit NOR2 drives the strobe, as in the core)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {thigh-tedge} {tclk})
Rclk clk_src clk 50
Xclki clkn clk vdd vss sg13g2_inv_1
Xstb strobe clkn vss vdd vss sg13g2_nor2_1

* INPUTS (filter output stand-in, 200 ohm per side, ADC load)
* vd: -vdm at first (sets q = 0), then +, -, -, + at the four cases
Vd dm 0 PWL(0 {-vdm} {tc1-10n} {-vdm} {tc1-9.9n} {vdm} {tc2-10n} {vdm} {tc2-9.9n} {-vdm} {tc4-10n} {-vdm} {tc4-9.9n} {vdm})
Bp srcp 0 V={vcm}+0.5*v(dm)
Bn srcn 0 V={vcm}-0.5*v(dm)
Rp srcp outp 200
Rn srcn outn 200
Cadcp outp vss 0.5p
Cadcn outn vss 0.5p

* SWAP CONTROL
* straight = NOR(swap, hold): every switch is off for the first 30 ns, so its bootstrap
* capacitor is charged before it is selected (a sw_boot held on from the operating point never is)
Vswap swap_src 0 PWL(0 0 {tc3-10n} 0 {tc3-9.8n} {vdd})
Rswap swap_src swap 50
Vhold hold 0 PWL(0 {vdd} 30n {vdd} 30.2n 0)
Xsel straight swap hold vdd vss sg13g2_nor2_1

* SWAP NETWORK AND COMPARATOR
Xs1 vdd vss straight outp cp sw_boot
Xs2 vdd vss straight outn cn sw_boot
Xs3 vdd vss swap outp cn sw_boot
Xs4 vdd vss swap outn cp sw_boot
Xdut vdd vss cp cn strobe q strongarm

.save v(strobe) v(q) v(outp) v(outn)
.tran 0.05n {tc4+tclk}

* q just before the next strobe, in each case
.meas tran q1 find v(q) at={tc1+35n}
.meas tran q2 find v(q) at={tc2+35n}
.meas tran q3 find v(q) at={tc3+35n}
.meas tran q4 find v(q) at={tc4+35n}
.meas tran comp_polarity_errors param='(q1 < vdd/2) + (q2 > vdd/2) + (q3 < vdd/2) + (q4 > vdd/2)'

* strobe at vdd/2 to q settled (90 % of its swing)
.meas tran r1 trig v(strobe) val={vdd/2} rise=1 td={tc1-5n} targ v(q) val={0.9*vdd} rise=1 td={tc1-5n}
.meas tran r2 trig v(strobe) val={vdd/2} rise=1 td={tc2-5n} targ v(q) val={0.1*vdd} fall=1 td={tc2-5n}
.meas tran r3 trig v(strobe) val={vdd/2} rise=1 td={tc3-5n} targ v(q) val={0.9*vdd} rise=1 td={tc3-5n}
.meas tran r4 trig v(strobe) val={vdd/2} rise=1 td={tc4-5n} targ v(q) val={0.1*vdd} fall=1 td={tc4-5n}
.meas tran comp_resolve_ns param='1e9*max(max(r1, r2), max(r3, r4))'

* kickback at the filter side of the swap network, in the second strobe at -vdm (input held):
* peak while evaluating, and what is left 10 ns into reset
.param tk={t0+tclk}
.meas tran cm0 find par('(v(outp)+v(outn))/2') at={tk-1n}
.meas tran dm0 find par('v(outp)-v(outn)') at={tk-1n}
.meas tran cmlo min par('(v(outp)+v(outn))/2') from={tk} to={tk+19n}
.meas tran cmhi max par('(v(outp)+v(outn))/2') from={tk} to={tk+19n}
.meas tran dmlo min par('v(outp)-v(outn)') from={tk} to={tk+19n}
.meas tran dmhi max par('v(outp)-v(outn)') from={tk} to={tk+19n}
.meas tran dm29 find par('v(outp)-v(outn)') at={tk+29n}
.meas tran kick_cm_mv param='1e3*max(cmhi-cm0, cm0-cmlo)'
.meas tran kick_dm_mv param='1e3*max(dmhi-dm0, dm0-dmlo)'
.meas tran kick_left_uv param='1e6*abs(dm29-dm0)'
.end
