* Networks of the stb and noise benches (benches/stb.sp, benches/noise.sp): supplies,
* references, phases, the one bias cell, and each integrator's own network with its loads, held
* in one phase by bench-only DC paths (doc/notes/stb-real-loop.md). The decks .include this file
* after spice/ladder_caps.spice and spice/scbranch.spice and instantiate the networks.
* INT1 comes two ways: stbnet1d is the int1 subcircuit, as the core builds it, so signoff puts
* int1's extraction there; stbnet1 is built from int1's cells with the schematic's wire estimates
* and has the loop probes between its OTA and the rest, which int1 keeps inside.

.param vbh={vdd+0.55}
.param tclk=40n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vcmo_src vcmo_s 0 0.55
Rcmo vcmo_s vcmo 50
Ccmo vcmo 0 100p
Vcmi_src vcmi_s 0 0.3
Rcmi vcmi_s vcmi 50
Ccmi vcmi 0 100p
Vlo lo 0 0
Vhi hi 0 {vdd}

* PHASES
* Held as DC levels for the operating point and the loop gain (dc values, altered per phase);
* running for the transient, which starts in p1. Boosted lines swing to vdd + vcmo, the
* bootstrap's own target, so the boosted switches are no weaker here than in the filter.
Vp1 p1 0 dc {vdd} pulse({vdd} 0 18.8n 0.2n 0.2n 21.6n {tclk})
Vp1e p1e 0 dc {vdd} pulse({vdd} 0 18.3n 0.2n 0.2n 22.1n {tclk})
Vp2 p2 0 dc 0 pulse(0 {vdd} 20.5n 0.2n 0.2n 18.1n {tclk})
Vp2e p2e 0 dc 0 pulse(0 {vdd} 20.5n 0.2n 0.2n 17.6n {tclk})
Vp1b p1b 0 dc {vbh} pulse({vbh} 0 18.8n 0.2n 0.2n 21.6n {tclk})
Vp1eb p1eb 0 dc {vbh} pulse({vbh} 0 18.3n 0.2n 0.2n 22.1n {tclk})
Vp2b p2b 0 dc 0 pulse(0 {vbh} 20.5n 0.2n 0.2n 18.1n {tclk})
Vp2eb p2eb 0 dc 0 pulse(0 {vbh} 20.5n 0.2n 0.2n 17.6n {tclk})

* BIAS: one cell for the five OTAs, as in the core
Xbias vdd 0 ibias vbp vcasp vcasn vbn vbcm bias

* AMPLIFIER, PROBES AND BENCH-ONLY DC PATHS, common to every network
* scm, odset: summing-node common mode and output differential from the transient; cmcd: the
* CMFB's offset from its ideal steady state (cmc = outcm - vcmo + vbcm) in the transient.
.subckt stbamp vdd sp sn op on cmc vbp vcasp vcasn vbn vbcm vcmo p1b p2b scm odset cmcd
Xota vdd 0 sp sn oap oan cmc vbp vcasp vcasn vbn ota
Xcmfb vdd 0 op on cmc vcmo vbcm p1b p2b cmfb
Vtp op oap dc 0 ac 0
Vtn on oan dc 0 ac 0
Itp 0 op dc 0 ac 0
Itn 0 on dc 0 ac 0
Efp fp 0 vol='v(scm) - 0.5*(v(op) - v(on) - v(odset))'
Efn fn 0 vol='v(scm) + 0.5*(v(op) - v(on) - v(odset))'
* 1 MH, not 1 GH: at the transient's first time points (steps of a few 1e-18 s) the 1 GH paths
* kicked cmc by about 50 mV and INT4's output differential by 15 mV, which the lossless INT2 to
* INT4 kept (likely rounding of L*i/h; doc/notes/stb-first-step-kick.md).
* 1 MH still acts only below 1 kHz on these nodes (0.3 to 2 pF): 6e10 ohm at 10 kHz.
Lfp fp sp 1Meg
Lfn fn sn 1Meg
Ecm cmd 0 vol='v(vbcm) + 0.5*(v(op) + v(on)) - v(vcmo) + v(cmcd)'
Lcm cmd cmc 1Meg
.nodeset v(op)=0.55 v(on)=0.55 v(oap)=0.55 v(oan)=0.55 v(sp)=0.3 v(sn)=0.3 v(cmc)=0.42
.nodeset v(xota.x1)=0.42 v(xota.x2)=0.42 v(xota.f1)=0.18 v(xota.f2)=0.18 v(xota.cmg)=0.65
.ends stbamp

* INT1, after spice/int1.spice, with the trim DAC at code 32 and short_in low
.subckt stbnet1 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb
+ scm odset cmcd lo hi
xamp vdd sp sn outp outn cmc vbp vcasp vcasn vbn vbcm vcmo p1b p2b scm odset cmcd stbamp
xcfp sn outp cap_cmim w={cf1_w} l={cf1_l}
xcfn sp outn cap_cmim w={cf1_w} l={cf1_l}
xinv p1n p1 vdd 0 sg13g2_inv_1
xnor pin p1n lo vdd 0 sg13g2_nor2_1
xand psh p1 lo vdd 0 sg13g2_and2_1
xlp vdd 0 pin vcmo lp sw_boot
xln vdd 0 pin vcmo ln sw_boot
xmp vdd 0 psh vcmo lp sw_boot
xmn vdd 0 psh vcmo ln sw_boot
xrp rp vcmo p1eb 0 sw_n
xrn rn vcmo p1eb 0 sw_n
xtp lp vcmi p2 0 sw_n
xtn ln vcmi p2 0 sw_n
xsp rp sn p2 0 sw_n
xsn rn sp p2 0 sw_n
xcip rp lp cap_cmim w={cin1_w} l={cin1_l}
xcin rn ln cap_cmim w={cin1_w} l={cin1_l}
xwlp lp 0 cparasitic c=12f
xwln ln 0 cparasitic c=12f
xbd1 vdd 0 outp outn sp sn vcmo vcmi p1 p1eb p2 scbranch w={cd1_w} l={cd1_l}
xb21 vdd 0 vcmo vcmo sp sn vcmo vcmi p1 p1eb p2 scbranch w={c21_w} l={c21_l}
xbb31p sp vcmo cap_cmim w={cb31_w} l={cb31_l}
xbb31n sn vcmo cap_cmim w={cb31_w} l={cb31_l}
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f
xwsp sp 0 cparasitic c=5f
xwsn sn 0 cparasitic c=5f
xdac vdd 0 lo lo lo lo lo hi sn sp vcmo vcmi p1 p1e p2 p2e p1b p2b trimdac
* loads: INT2's input branch, INT3's bridge
xl12 vdd 0 outp outn vcmi vcmi vcmo vcmi p2 p2eb p1 scbranch w={c12_w} l={c12_l}
xlb13p vcmi outp cap_cmim w={cb13_w} l={cb13_l}
xlb13n vcmi outn cap_cmim w={cb13_w} l={cb13_l}
.ends stbnet1

* INT2, after spice/int2.spice
.subckt stbnet2 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb
+ scm odset cmcd
xamp vdd sp sn outp outn cmc vbp vcasp vcasn vbn vbcm vcmo p1b p2b scm odset cmcd stbamp
xcfp sn outp cap_cmim w={cf2_w} l={cf2_l}
xcfn sp outn cap_cmim w={cf2_w} l={cf2_l}
xb12 vdd 0 vcmo vcmo sn sp vcmo vcmi p2 p2eb p1 scbranch w={c12_w} l={c12_l}
xb32 vdd 0 vcmo vcmo sp sn vcmo vcmi p2 p2eb p1 scbranch w={c32_w} l={c32_l}
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f
xwsp sp 0 cparasitic c=5f
xwsn sn 0 cparasitic c=5f
* loads: INT1's and INT3's branches
xl21 vdd 0 outp outn vcmi vcmi vcmo vcmi p1 p1eb p2 scbranch w={c21_w} l={c21_l}
xl23 vdd 0 outp outn vcmi vcmi vcmo vcmi p1 p1eb p2 scbranch w={c23_w} l={c23_l}
.ends stbnet2

* INT3, after spice/int3.spice
.subckt stbnet3 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb
+ scm odset cmcd
xamp vdd sp sn outp outn cmc vbp vcasp vcasn vbn vbcm vcmo p1b p2b scm odset cmcd stbamp
xcfp sn outp cap_cmim w={cf3_w} l={cf3_l}
xcfn sp outn cap_cmim w={cf3_w} l={cf3_l}
xb23 vdd 0 vcmo vcmo sn sp vcmo vcmi p1 p1eb p2 scbranch w={c23_w} l={c23_l}
xb43 vdd 0 vcmo vcmo sp sn vcmo vcmi p1 p1eb p2 scbranch w={c43_w} l={c43_l}
xbb13p sp vcmo cap_cmim w={cb13_w} l={cb13_l}
xbb13n sn vcmo cap_cmim w={cb13_w} l={cb13_l}
xbb53p sp vcmo cap_cmim w={cb53_w} l={cb53_l}
xbb53n sn vcmo cap_cmim w={cb53_w} l={cb53_l}
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f
xwsp sp 0 cparasitic c=5f
xwsn sn 0 cparasitic c=5f
* loads: INT1's and INT5's bridges, INT2's and INT4's branches
xlb31p vcmi outp cap_cmim w={cb31_w} l={cb31_l}
xlb31n vcmi outn cap_cmim w={cb31_w} l={cb31_l}
xlb35p vcmi outp cap_cmim w={cb35_w} l={cb35_l}
xlb35n vcmi outn cap_cmim w={cb35_w} l={cb35_l}
xl32 vdd 0 outp outn vcmi vcmi vcmo vcmi p2 p2eb p1 scbranch w={c32_w} l={c32_l}
xl34 vdd 0 outp outn vcmi vcmi vcmo vcmi p2 p2eb p1 scbranch w={c34_w} l={c34_l}
.ends stbnet3

* INT4, after spice/int4.spice
.subckt stbnet4 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb
+ scm odset cmcd
xamp vdd sp sn outp outn cmc vbp vcasp vcasn vbn vbcm vcmo p1b p2b scm odset cmcd stbamp
xcfp sn outp cap_cmim w={cf4_w} l={cf4_l}
xcfn sp outn cap_cmim w={cf4_w} l={cf4_l}
xb34 vdd 0 vcmo vcmo sn sp vcmo vcmi p2 p2eb p1 scbranch w={c34_w} l={c34_l}
xb54 vdd 0 vcmo vcmo sp sn vcmo vcmi p2 p2eb p1 scbranch w={c54_w} l={c54_l}
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f
xwsp sp 0 cparasitic c=5f
xwsn sn 0 cparasitic c=5f
* loads: INT3's and INT5's branches
xl43 vdd 0 outp outn vcmi vcmi vcmo vcmi p1 p1eb p2 scbranch w={c43_w} l={c43_l}
xl45 vdd 0 outp outn vcmi vcmi vcmo vcmi p1 p1eb p2 scbranch w={c45_w} l={c45_l}
.ends stbnet4

* INT5, after spice/int5.spice, with the ADC and the comparator's input switches
.subckt stbnet5 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb
+ scm odset cmcd lo
xamp vdd sp sn outp outn cmc vbp vcasp vcasn vbn vbcm vcmo p1b p2b scm odset cmcd stbamp
xcfp sn outp cap_cmim w={cf5_w} l={cf5_l}
xcfn sp outn cap_cmim w={cf5_w} l={cf5_l}
xb45 vdd 0 vcmo vcmo sn sp vcmo vcmi p1 p1eb p2 scbranch w={c45_w} l={c45_l}
xbd5 vdd 0 outp outn sp sn vcmo vcmi p1 p1eb p2 scbranch w={cd5_w} l={cd5_l}
xbb35p sp vcmo cap_cmim w={cb35_w} l={cb35_l}
xbb35n sn vcmo cap_cmim w={cb35_w} l={cb35_l}
xwop outp 0 cparasitic c=40f
xwon outn 0 cparasitic c=40f
xwsp sp 0 cparasitic c=5f
xwsn sn 0 cparasitic c=5f
* loads: INT3's bridge, INT4's branch
xlb53p vcmi outp cap_cmim w={cb53_w} l={cb53_l}
xlb53n vcmi outn cap_cmim w={cb53_w} l={cb53_l}
xl54 vdd 0 outp outn vcmi vcmi vcmo vcmi p2 p2eb p1 scbranch w={c54_w} l={c54_l}
* ADC: 0.5 pF a side, on the output in p1 and reset to vcmo in p2
xadp vdd 0 p1 outp adp sw_boot
xadn vdd 0 p1 outn adn sw_boot
xarp adp vcmo p2b 0 sw_n
xarn adn vcmo p2b 0 sw_n
xcadp adp 0 cap_cmim w=18u l=18u
xcadn adn 0 cap_cmim w=18u l=18u
* comparator input switches, open outside a comp_en cycle
xsw1 vdd 0 lo outp cp sw_swap
xsw2 vdd 0 lo outn cn sw_swap
xsw3 vdd 0 lo outn cp sw_swap
xsw4 vdd 0 lo outp cn sw_swap
xwcp cp 0 cparasitic c=5f
xwcn cn 0 cparasitic c=5f
.ends stbnet5

* INT1 AS THE CORE BUILDS IT: the int1 subcircuit (spice/int1.spice), with its input and its INT2
* and INT3 inputs at vcmo, short_in low and the trim DAC at code 32. int1 holds its OTA, CMFB
* and branches and no estimated wire loads (its extraction stands in for them). It has no loop
* probes: its OTA's outputs are its own nets. The bench-only DC paths are those of stbamp, on
* int1's summing nodes (ports) and on its cmc, an inner net reached by name.
.subckt stbnet1d vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb
+ scm odset cmcd lo hi
xint1 vdd 0 vcmo vcmo lo outp outn vcmo vcmo vcmo vcmo sp sn vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int1
Efp fp 0 vol='v(scm) - 0.5*(v(outp) - v(outn) - v(odset))'
Efn fn 0 vol='v(scm) + 0.5*(v(outp) - v(outn) - v(odset))'
Lfp fp sp 1Meg
Lfn fn sn 1Meg
Ecm cmd 0 vol='v(vbcm) + 0.5*(v(outp) + v(outn)) - v(vcmo) + v(cmcd)'
Lcm cmd xint1.cmc 1Meg
.nodeset v(outp)=0.55 v(outn)=0.55 v(sp)=0.3 v(sn)=0.3 v(xint1.cmc)=0.42
xdac vdd 0 lo lo lo lo lo hi sn sp vcmo vcmi p1 p1e p2 p2e p1b p2b trimdac
* loads: INT2's input branch, INT3's bridge
xl12 vdd 0 outp outn vcmi vcmi vcmo vcmi p2 p2eb p1 scbranch w={c12_w} l={c12_l}
xlb13p vcmi outp cap_cmim w={cb13_w} l={cb13_l}
xlb13n vcmi outn cap_cmim w={cb13_w} l={cb13_l}
.ends stbnet1d
