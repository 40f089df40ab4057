strongarm: decision polarity through the core's swap network and strobe gating, resolve time
* The cases run in the order (+, swap 0), (-, swap 0), (-, swap 1), (+, swap 1), one comp_en
* cycle each with an idle cycle between, so that a correct chain toggles q at every strobe and
* each resolve time can be measured.

.include ../spice/compsel.spice

.param tclk=40n thigh=19.2n tedge=0.2n
.param vdm=2m vcm=0.55
* clock rising edges (mid-edge) at k*tclk; the logic's outputs follow them by 1 ns, as in top;
* comp_en is high in cycles 3 (a first strobe at -vdm that sets q = 0), 5, 7, 9 and 11
.param tlog=1n
.param k0=3 k1=5 k2=7 k3=9 k4=11
.param tc0={k0*tclk} tc1={k1*tclk} tc2={k2*tclk} tc3={k3*tclk} tc4={k4*tclk}

* SUPPLY, REFERENCE AND CLOCK (48 % duty, 0.2 ns edges, 50 ohm)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmo vcmo_src 0 0.55
Rcmo vcmo_src vcmo 50
Vclk clk_src 0 PULSE(0 {vdd} {tclk-tedge/2} {tedge} {tedge} {0.48*tclk-tedge} {tclk})
Rclk clk_src clk 50
Xphase vdd vss clk vcmo p1 p1e p2 p2e p1b p1eb p2b p2eb phasegen
Cp1 p1 vss 1p
Cp2 p2 vss 1p
Cp1e p1e vss 0.5p
Cp2e p2e vss 0.5p

* INPUTS (filter output stand-in, 200 ohm per side, ADC load)
* vd: -vdm at first, then +, -, -, + at the four cases, changed in the idle cycle before each
Vd dm 0 PWL(0 {-vdm} {tc1-tclk+25n} {-vdm} {tc1-tclk+25.1n} {vdm} {tc2-tclk+25n} {vdm}
+ {tc2-tclk+25.1n} {-vdm} {tc4-tclk+25n} {-vdm} {tc4-tclk+25.1n} {vdm})
Bp srcp 0 V={vcm}+0.5*v(dm)
Bn srcn 0 V={vcm}-0.5*v(dm)
Rp srcp outp 200
Rn srcn outn 200
Cadcp outp vss 0.5p
Cadcn outn vss 0.5p

* LOGIC OUTPUTS (comp_en and swap, through kit buffers as from ullscf_cal)
Ven en_src 0 PWL(0 0
+ {tc0+tlog} 0 {tc0+tlog+0.1n} {vdd} {tc0+tclk+tlog} {vdd} {tc0+tclk+tlog+0.1n} 0
+ {tc1+tlog} 0 {tc1+tlog+0.1n} {vdd} {tc1+tclk+tlog} {vdd} {tc1+tclk+tlog+0.1n} 0
+ {tc2+tlog} 0 {tc2+tlog+0.1n} {vdd} {tc2+tclk+tlog} {vdd} {tc2+tclk+tlog+0.1n} 0
+ {tc3+tlog} 0 {tc3+tlog+0.1n} {vdd} {tc3+tclk+tlog} {vdd} {tc3+tclk+tlog+0.1n} 0
+ {tc4+tlog} 0 {tc4+tlog+0.1n} {vdd} {tc4+tclk+tlog} {vdd} {tc4+tclk+tlog+0.1n} 0)
Xben comp_en en_src vdd vss sg13g2_buf_1
Vsw sw_src 0 PWL(0 0 {tc3-tclk+tlog} 0 {tc3-tclk+tlog+0.1n} {vdd})
Xbsw swap sw_src vdd vss sg13g2_buf_1

* SWAP NETWORK, STROBE AND COMPARATOR, AS IN THE CORE
Xdut vdd vss outp outn clk p1e swap comp_en q compsel

.save v(xdut.strobe) v(q) v(outp) v(outn) v(clk) v(p1e) v(comp_en)
.tran 0.05n {tc4+tclk+5n}

* q at the end of each case's cycle
.meas tran q1 find v(q) at={tc1+38n}
.meas tran q2 find v(q) at={tc2+38n}
.meas tran q3 find v(q) at={tc3+38n}
.meas tran q4 find v(q) at={tc4+38n}
.meas tran comp_polarity_errors param='(q1 < vdd/2) + (q2 > vdd/2) + (q3 < vdd/2) + (q4 > vdd/2)'

* p1e falling to the strobe's first rise in each comp_en cycle: a negative lag is a strobe that
* decided on the inputs of an earlier phase
.meas tran pf0 when v(p1e)={vdd/2} fall=1 td={tc0}
.meas tran sr0 when v(xdut.strobe)={vdd/2} rise=1 td={tc0}
.meas tran pf1 when v(p1e)={vdd/2} fall=1 td={tc1}
.meas tran sr1 when v(xdut.strobe)={vdd/2} rise=1 td={tc1}
.meas tran pf2 when v(p1e)={vdd/2} fall=1 td={tc2}
.meas tran sr2 when v(xdut.strobe)={vdd/2} rise=1 td={tc2}
.meas tran pf3 when v(p1e)={vdd/2} fall=1 td={tc3}
.meas tran sr3 when v(xdut.strobe)={vdd/2} rise=1 td={tc3}
.meas tran pf4 when v(p1e)={vdd/2} fall=1 td={tc4}
.meas tran sr4 when v(xdut.strobe)={vdd/2} rise=1 td={tc4}
.meas tran strobe_lag_ns param='1e9*min(min(min(sr0-pf0, sr1-pf1), min(sr2-pf2, sr3-pf3)), sr4-pf4)'
.meas tran early_strobes param='(sr0 < pf0) + (sr1 < pf1) + (sr2 < pf2) + (sr3 < pf3) + (sr4 < pf4)'

* strobe at vdd/2 to q settled (90 % of its swing)
.meas tran r1 trig v(xdut.strobe) val={vdd/2} rise=1 td={tc1} targ v(q) val={0.9*vdd} rise=1 td={tc1}
.meas tran r2 trig v(xdut.strobe) val={vdd/2} rise=1 td={tc2} targ v(q) val={0.1*vdd} fall=1 td={tc2}
.meas tran r3 trig v(xdut.strobe) val={vdd/2} rise=1 td={tc3} targ v(q) val={0.9*vdd} rise=1 td={tc3}
.meas tran r4 trig v(xdut.strobe) val={vdd/2} rise=1 td={tc4} targ v(q) val={0.1*vdd} fall=1 td={tc4}
.meas tran comp_resolve_ns param='1e9*max(max(r1, r2), max(r3, r4))'

* kickback at the filter side of the swap network, in the first strobe at -vdm (input held):
* peak while evaluating, and what is left 15 ns into the next cycle
.param tk={tc0+20n}
.meas tran cm0 find par('(v(outp)+v(outn))/2') at={tk-1n}
.meas tran dm0 find par('v(outp)-v(outn)') at={tk-1n}
.meas tran cmlo min par('(v(outp)+v(outn))/2') from={tk} to={tk+19n}
.meas tran cmhi max par('(v(outp)+v(outn))/2') from={tk} to={tk+19n}
.meas tran dmlo min par('v(outp)-v(outn)') from={tk} to={tk+19n}
.meas tran dmhi max par('v(outp)-v(outn)') from={tk} to={tk+19n}
.meas tran dm35 find par('v(outp)-v(outn)') at={tk+35n}
.meas tran kick_cm_mv param='1e3*max(cmhi-cm0, cm0-cmlo)'
.meas tran kick_dm_mv param='1e3*max(dmhi-dm0, dm0-dmlo)'
.meas tran kick_left_uv param='1e6*abs(dm35-dm0)'
.end
