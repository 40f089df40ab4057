noise: .noise of every integrator's network in both held clock phases, an estimate
* The five networks and their bench-only DC paths are those of the stb bench (built from the
* real cells after spice/int1.spice .. int5.spice). The summing-node paths, the CMFB path and
* the bootstrap nodes take their ideal values (vcmi, zero output differential, cmc at its steady
* state, closed bootstraps at vdd + vcmo) in place of stb's transient values; stb reads the held
* point within 5 mV of its transient. Inductors and controlled sources add no noise, and the
* 10 Gohm bootstrap paths are made noiseless. tools/noise.py refers each network's output noise
* to the filter output (doc/notes/noise-estimate.md). No KLU: it breaks .noise.

.include spice/ladder_caps.spice
.include spice/scbranch.spice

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
* voltage across the two feedback capacitors, differential: the integrator's state
Ecf cfd 0 vol='v(op) - v(sn) - v(on) + v(sp)'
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

* THE FIVE NETWORKS
Vscm1 scm1 0 0.3
Vods1 ods1 0 0
Vcmcd1 cmcd1 0 0
X1 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb scm1 ods1 cmcd1
+ lo hi stbnet1
Vscm2 scm2 0 0.3
Vods2 ods2 0 0
Vcmcd2 cmcd2 0 0
X2 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb scm2 ods2 cmcd2
+ stbnet2
Vscm3 scm3 0 0.3
Vods3 ods3 0 0
Vcmcd3 cmcd3 0 0
X3 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb scm3 ods3 cmcd3
+ stbnet3
Vscm4 scm4 0 0.3
Vods4 ods4 0 0
Vcmcd4 cmcd4 0 0
X4 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb scm4 ods4 cmcd4
+ stbnet4
Vscm5 scm5 0 0.3
Vods5 ods5 0 0
Vcmcd5 cmcd5 0 0
X5 vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb scm5 ods5 cmcd5
+ lo stbnet5

* BOOTSTRAP NODES OF THE SWITCHES CLOSED IN A HELD PHASE
* Each bootstrap capacitor floats while its phase is high; its top node goes through 10 Gohm to
* the transient's value. Closed in p1 at the start: vdd + vcmo; open: vdd, as the cell drives it.
* Through 1 GH in place of 10 Gohm, the first transient step stopped with "timestep too small"
* at ff_hot. The 10 Gohm paths bleed a bootstrap capacitor by well under 1 mV a phase.
Ry1 x1.xlp.y y1 10G noisy=0
Vy1 y1 0 {vbh}
Ry2 x1.xln.y y2 10G noisy=0
Vy2 y2 0 {vbh}
Ry3 x1.xbd1.xlp.y y3 10G noisy=0
Vy3 y3 0 {vbh}
Ry4 x1.xbd1.xln.y y4 10G noisy=0
Vy4 y4 0 {vbh}
Ry5 x1.xb21.xlp.y y5 10G noisy=0
Vy5 y5 0 {vbh}
Ry6 x1.xb21.xln.y y6 10G noisy=0
Vy6 y6 0 {vbh}
Ry7 x1.xl12.xlp.y y7 10G noisy=0
Vy7 y7 0 {vdd}
Ry8 x1.xl12.xln.y y8 10G noisy=0
Vy8 y8 0 {vdd}
Ry9 x2.xb12.xlp.y y9 10G noisy=0
Vy9 y9 0 {vdd}
Ry10 x2.xb12.xln.y y10 10G noisy=0
Vy10 y10 0 {vdd}
Ry11 x2.xb32.xlp.y y11 10G noisy=0
Vy11 y11 0 {vdd}
Ry12 x2.xb32.xln.y y12 10G noisy=0
Vy12 y12 0 {vdd}
Ry13 x2.xl21.xlp.y y13 10G noisy=0
Vy13 y13 0 {vbh}
Ry14 x2.xl21.xln.y y14 10G noisy=0
Vy14 y14 0 {vbh}
Ry15 x2.xl23.xlp.y y15 10G noisy=0
Vy15 y15 0 {vbh}
Ry16 x2.xl23.xln.y y16 10G noisy=0
Vy16 y16 0 {vbh}
Ry17 x3.xb23.xlp.y y17 10G noisy=0
Vy17 y17 0 {vbh}
Ry18 x3.xb23.xln.y y18 10G noisy=0
Vy18 y18 0 {vbh}
Ry19 x3.xb43.xlp.y y19 10G noisy=0
Vy19 y19 0 {vbh}
Ry20 x3.xb43.xln.y y20 10G noisy=0
Vy20 y20 0 {vbh}
Ry21 x3.xl32.xlp.y y21 10G noisy=0
Vy21 y21 0 {vdd}
Ry22 x3.xl32.xln.y y22 10G noisy=0
Vy22 y22 0 {vdd}
Ry23 x3.xl34.xlp.y y23 10G noisy=0
Vy23 y23 0 {vdd}
Ry24 x3.xl34.xln.y y24 10G noisy=0
Vy24 y24 0 {vdd}
Ry25 x4.xb34.xlp.y y25 10G noisy=0
Vy25 y25 0 {vdd}
Ry26 x4.xb34.xln.y y26 10G noisy=0
Vy26 y26 0 {vdd}
Ry27 x4.xb54.xlp.y y27 10G noisy=0
Vy27 y27 0 {vdd}
Ry28 x4.xb54.xln.y y28 10G noisy=0
Vy28 y28 0 {vdd}
Ry29 x4.xl43.xlp.y y29 10G noisy=0
Vy29 y29 0 {vbh}
Ry30 x4.xl43.xln.y y30 10G noisy=0
Vy30 y30 0 {vbh}
Ry31 x4.xl45.xlp.y y31 10G noisy=0
Vy31 y31 0 {vbh}
Ry32 x4.xl45.xln.y y32 10G noisy=0
Vy32 y32 0 {vbh}
Ry33 x5.xb45.xlp.y y33 10G noisy=0
Vy33 y33 0 {vbh}
Ry34 x5.xb45.xln.y y34 10G noisy=0
Vy34 y34 0 {vbh}
Ry35 x5.xbd5.xlp.y y35 10G noisy=0
Vy35 y35 0 {vbh}
Ry36 x5.xbd5.xln.y y36 10G noisy=0
Vy36 y36 0 {vbh}
Ry37 x5.xadp.y y37 10G noisy=0
Vy37 y37 0 {vbh}
Ry38 x5.xadn.y y38 10G noisy=0
Vy38 y38 0 {vbh}
Ry39 x5.xl54.xlp.y y39 10G noisy=0
Vy39 y39 0 {vdd}
Ry40 x5.xl54.xln.y y40 10G noisy=0
Vy40 y40 0 {vdd}

* .noise needs an input source; this one drives nothing
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0

.control
set nets = ( x1 x2 x3 x4 x5 )
* bootstrap paths: 1 where the switch is closed in p1, 0 where in p2
set yclosed = ( 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 0 )
option rshunt=1e12

op
let vdd_v = v(vdd)
let vbh_v = vdd_v + 0.55
set vddv = "$&vdd_v"
set vbhv = "$&vbh_v"

foreach ph 1 2
  if $ph = 1
    alter vp1 dc = $vddv
    alter vp1e dc = $vddv
    alter vp2 dc = 0
    alter vp2e dc = 0
    alter vp1b dc = $vbhv
    alter vp1eb dc = $vbhv
    alter vp2b dc = 0
    alter vp2eb dc = 0
  else
    alter vp1 dc = 0
    alter vp1e dc = 0
    alter vp2 dc = $vddv
    alter vp2e dc = $vddv
    alter vp1b dc = 0
    alter vp1eb dc = 0
    alter vp2b dc = $vbhv
    alter vp2eb dc = $vbhv
  end
  let k = 1
  foreach c $yclosed
    if $c = 1
      if $ph = 1
        alter vy{$&k} dc = $vbhv
      else
        alter vy{$&k} dc = $vddv
      end
    else
      if $ph = 1
        alter vy{$&k} dc = $vddv
      else
        alter vy{$&k} dc = $vbhv
      end
    end
    let k = k + 1
  end

  * OPERATING POINT: outputs near vcmo, summing nodes near vcmi
  op
  foreach n $nets
    let vop = v({$n}.outp)
    let von = v({$n}.outn)
    let vsp = v({$n}.sp)
    let vsn = v({$n}.sn)
    echo "info: op_{$n}_p{$ph} outp $&vop outn $&von sump $&vsp sumn $&vsn"
    let dev = abs(vop - 0.55) + abs(von - 0.55)
    let devs = abs(vsp - 0.3) + abs(vsn - 0.3)
    echo "info: op_dev_{$n}_p{$ph} outputs $&dev V, summing nodes $&devs V from 0.55 and 0.30 V"
  end

  * NOISE ACROSS THE FEEDBACK CAPACITORS, differential, 1 kHz to 10 GHz, of each network in
  * its transfer phase (INT2 and INT4 in p1, INT1, INT3 and INT5 in p2)
  if $ph = 1
    set tnets = ( x2 x4 )
  else
    set tnets = ( x1 x3 x5 )
  end
  foreach n $tnets
    noise v({$n}.xamp.cfd) vnin dec 20 1k 10G
    setplot previous
    wrdata noise_{$n}_p{$ph}.txt onoise_spectrum
  end

  * NOISE ON THE ADC'S CAPACITORS, where the output is read at the end of p1
  if $ph = 1
    noise v(x5.adp, x5.adn) vnin dec 20 1k 10G
    setplot previous
    wrdata noise_adc_p1.txt onoise_spectrum
  end
  setplot const
end
.endc
.end
