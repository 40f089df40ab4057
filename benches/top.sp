ullscf top: enable and the first two decisions of the calibration, whole core with its logic

.include spice/ullscf_core.spice

* TIMING
* Clock rising edges (mid-edge) at k*tclk. en rises 0.75 clock before edge ken, the first edge
* that sees it; the logic's two-stage synchroniser raises short_in at edge ken+2, it settles for
* w0 cycles, and decision n is strobed (p1e falling) in the cycle that starts at edge kn.
.param tclk=40n thigh=19.2n tedge=0.2n
.param w0=150 w=96
.param ken=6 ten={(ken-0.75)*tclk}
.param k1={ken+2+w0+w} k2={k1+w+1} k3={k2+w+1}
* the output is read at the end of p1, just before p1e falls
.param tread=18.5n
.param tread1={k1*tclk+tread} tread2={k2*tclk+tread} tread3={k3*tclk+tread}
.param tstop={k3*tclk+thigh+10n}

* SUPPLIES AND REFERENCES
* The transient starts from the .ic values below with uic, because the core has no operating
* point (phasegen's latch); the supply ramps up over 2 ns.
Vdd vdd 0 PWL(0 0 2n {vdd})
Vss vss 0 0
Vcmo vcmo_src 0 0.55
Rcmo vcmo_src vcmo 50
Vcmi vcmi_src 0 0.3
Rcmi vcmi_src vcmi 50
Iref vdd ibias 20u

* CLOCK (48 % duty)
Vclk clk_src 0 PULSE(0 {vdd} {tclk-tedge/2} {tedge} {tedge} {0.48*tclk-tedge} {tclk})
Rclk clk_src clk 50

* INPUT TONE (0.8 Vppd, 200 kHz, 200 ohm per side; short_in holds it off during calibration)
Vinp srcp 0 SIN(0.55 0.2 200k)
Vinn srcn 0 SIN(0.55 -0.2 200k)
Rinp srcp inp 200
Rinn srcn inn 200

* ADC LOAD: 0.5 pF a side, sampled while clk is high
.include benches/adc_load.spice
Xadc vdd vss clk outp outn vcmo adc_load

* CORE
Xcore vdd vss inp inn outp outn clk vcmo vcmi ibias t0 t1 t2 t3 t4 t5 short_in swap comp_en q ullscf_core

* CALIBRATION LOGIC (ullscf_cal in Icarus)
* The logic's outputs follow its clock by 1 ns. That stands for clock-to-output and wiring, and
* it keeps d_cosim from cutting back a time step behind Icarus, which Icarus can't undo.
Ven en_src 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
Ren en_src en 50
Aadc [q en clk] [d_q d_en d_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Acal [d_q d_en d_clk] [d_done d_comp d_swap d_short d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] cal
.model cal d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/ullscf_cal_cosim.vvp"]
Adac [d_done d_comp d_swap d_short d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [cal_done l_comp l_swap l_short l_t5 l_t4 l_t3 l_t2 l_t1 l_t0] to_pads
.model to_pads dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

* every logic output reaches the core through a kit buffer
Xbcomp comp_en l_comp vdd vss sg13g2_buf_1
Xbswap swap l_swap vdd vss sg13g2_buf_1
Xbshort short_in l_short vdd vss sg13g2_buf_1
Xbt5 t5 l_t5 vdd vss sg13g2_buf_1
Xbt4 t4 l_t4 vdd vss sg13g2_buf_1
Xbt3 t3 l_t3 vdd vss sg13g2_buf_1
Xbt2 t2 l_t2 vdd vss sg13g2_buf_1
Xbt1 t1 l_t1 vdd vss sg13g2_buf_1
Xbt0 t0 l_t0 vdd vss sg13g2_buf_1
Rdone cal_done vss 1meg

* INITIAL STATE (summing nodes 0.3 V, integrator outputs and references at their levels)
.ic v(xcore.s1p)=0.3 v(xcore.s1n)=0.3 v(xcore.xint2.sp)=0.3 v(xcore.xint2.sn)=0.3
+ v(xcore.xint3.sp)=0.3 v(xcore.xint3.sn)=0.3 v(xcore.xint4.sp)=0.3 v(xcore.xint4.sn)=0.3
+ v(xcore.xint5.sp)=0.3 v(xcore.xint5.sn)=0.3
+ v(xcore.v1p)=0.55 v(xcore.v1n)=0.55 v(xcore.v2p)=0.55 v(xcore.v2n)=0.55
+ v(xcore.v3p)=0.55 v(xcore.v3n)=0.55 v(xcore.v4p)=0.55 v(xcore.v4n)=0.55
+ v(outp)=0.55 v(outn)=0.55 v(vcmo)=0.55 v(vcmi)=0.3
+ v(xcore.xint1.cmc)=0.4 v(xcore.xint2.cmc)=0.4 v(xcore.xint3.cmc)=0.4 v(xcore.xint4.cmc)=0.4
+ v(xcore.xint5.cmc)=0.4

.save v(outp) v(outn) v(comp_en) v(xcore.p1e) v(xcore.xcomp.strobe)
.include benches/core_options.spice
* The XSPICE devices would cut trtol to 1 for the whole core, which doubled its time points;
* at 7, the simulator's own default, the sampled output moved by at most 8 uV.
.options xtrtol=7
.tran 2n {tstop} 0 2n uic

* DECISIONS 2 AND 3 (and the untrimmed output, read before decision 1)
.meas tran v_dec1 find par('v(outp)-v(outn)') at={tread1}
.meas tran v_dec2 find par('v(outp)-v(outn)') at={tread2}
.meas tran v_dec3 find par('v(outp)-v(outn)') at={tread3}
.meas tran step2_mv param='1e3*(v_dec2-v_dec3)*sgn(v_dec2)'

* p1e falling to the strobe's rise in each decision cycle: a negative lag is a strobe that
* decided on the inputs of an earlier phase
.meas tran pf1 when v(xcore.p1e)={vdd/2} fall=1 td={k1*tclk}
.meas tran sr1 when v(xcore.xcomp.strobe)={vdd/2} rise=1 td={k1*tclk}
.meas tran pf2 when v(xcore.p1e)={vdd/2} fall=1 td={k2*tclk}
.meas tran sr2 when v(xcore.xcomp.strobe)={vdd/2} rise=1 td={k2*tclk}
.meas tran pf3 when v(xcore.p1e)={vdd/2} fall=1 td={k3*tclk}
.meas tran sr3 when v(xcore.xcomp.strobe)={vdd/2} rise=1 td={k3*tclk}
.meas tran early_strobes param='(sr1 < pf1) + (sr2 < pf2) + (sr3 < pf3)'

* the cycle of the third strobe, as a check of the timing above (expected k3)
.meas tran t_comp3 when v(comp_en)={vdd/2} rise=3
.meas tran comp3_cycle param='floor(t_comp3/tclk)'
.meas tran comp3_expected param='k3'
.end
