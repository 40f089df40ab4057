INT1 alone with its real phases: DC gain of the damped integrator, +-0.2 V differential input

* INT1 with its damping branch settles to Vout = (cin1 / cd1) Vin, differential. The input
* steps from +0.2 V to -0.2 V after 32 clocks; the gain is the change of the output held in
* p1 over the change of the input, so offsets drop out. The run starts from zero with the
* supply ramped, because the phase generator's operating point does not converge at -40 C.

* Around INT1, the schematic netlists of the phase generator, the bias and, for the load,
* INT2's input branch
.include ../spice/ladder_caps.spice
.include ../spice/scbranch.spice
.include ../build/phasegen.spice
.include ../build/bias.spice
.include ../build/sw_boot.spice
.include ../build/sw_n.spice

* SUPPLY, CLOCK, REFERENCES AND BIAS
Vdd vdd 0 pwl(0 0 2n {vdd})
Vclk clks 0 pulse(0 {vdd} 10n 0.2n 0.2n 19n 40n)
Rclk clks clk 50
Vcmo vcmos 0 0.55
Rcmo vcmos vcmo 50
Ccmo vcmo 0 20p
Vcmi vcmis 0 0.3
Rcmi vcmis vcmi 50
Ccmi vcmi 0 20p
Iref vdd ibias 20u
xbias vdd 0 ibias vbp vcasp vcasn vbn vbcm bias
xpg vdd 0 clk vcmo p1 p1e p2 p2e p1b p1eb p2b p2eb phasegen

* PHASE LINES: the switch gates of INT2 to INT5 and the trim DAC
Cl1 p1 0 0.45p
Cl2 p1e 0 0.45p
Cl3 p2 0 0.45p
Cl4 p2e 0 0.45p
Cl5 p1b 0 0.27p
Cl6 p1eb 0 0.27p
Cl7 p2b 0 0.27p
Cl8 p2eb 0 0.27p

* INPUTS: 200 ohm a side; INT2 and INT3 outputs held at the common mode
Vinp inps 0 pwl(0 0.65 1.28u 0.65 1.2802u 0.45)
Vinn inns 0 pwl(0 0.45 1.28u 0.45 1.2802u 0.65)
Rinp inps inp 200
Rinn inns inn 200
Rv2p vcmo v2p 200
Rv2n vcmo v2n 200
Rv3p vcmo v3p 200
Rv3n vcmo v3n 200
Vlo lo 0 0
xbsh short_in lo vdd 0 sg13g2_buf_1

xdut vdd 0 inp inn short_in outp outn v2p v2n v3p v3n sp sn vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int1

* LOAD: INT2's input branch and INT3's bridge, into summing nodes held at vcmi
Vsum vsum 0 0.3
xload vdd 0 outp outn s2n s2p vcmo vcmi p2 p2eb p1 scbranch w={c12_w} l={c12_l}
Cs2p s2p 0 1p
Cs2n s2n 0 1p
Rs2p s2p vsum 100
Rs2n s2n vsum 100
xb13p outp s3n cap_cmim w={cb13_w} l={cb13_l}
xb13n outn s3p cap_cmim w={cb13_w} l={cb13_l}
Rs3p s3p vsum 100
Rs3n s3n vsum 100

.ic v(vcmo)=0.55 v(vcmi)=0.3 v(sp)=0.3 v(sn)=0.3 v(outp)=0.55 v(outn)=0.55
+ v(xdut.cmc)=0.4
.save v(outp) v(outn) v(p1) v(vdd)

.control
tran 0.1n 2.56u uic
let th = 0.5*v(vdd)[length(v(vdd))-1]

* OUTPUT HELD IN P1, READ 1 NS BEFORE P1 FALLS, 32 CLOCKS INTO EACH INPUT STEP
* the window one clock earlier shows that the output has settled
let vod = v(outp)-v(outn)
meas tran t_a when v(p1)=th fall=1 td=1.25u
meas tran t_b when v(p1)=th fall=1 td=1.21u
meas tran t_c when v(p1)=th fall=1 td=2.53u
meas tran t_d when v(p1)=th fall=1 td=2.49u
let t_a = t_a - 1n
let t_b = t_b - 1n
let t_c = t_c - 1n
let t_d = t_d - 1n
meas tran v_a find vod at=t_a
meas tran v_b find vod at=t_b
meas tran v_c find vod at=t_c
meas tran v_d find vod at=t_d
let gain = (v_a - v_c)/0.4
let gain_early = (v_b - v_d)/0.4
echo "dc_gain = $&gain"
echo "dc_gain_early = $&gain_early"
.endc
.end
