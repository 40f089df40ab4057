noise: .noise of every integrator's network in both held clock phases, an estimate
* The five networks and their bench-only DC paths are those of the stb bench
* (benches/networks.spice), built from the real cells after spice/int1.spice .. int5.spice.
* INT1's is built from its cells (stbnet1): with the int1 subcircuit in its place (stbnet1d,
* where signoff would put int1's extraction) the held operating point did not converge at
* ss_cold, on the extraction or the schematic (doc/notes/noise-estimate.md). The summing-node
* paths, the CMFB path and the bootstrap nodes take their ideal values (vcmi, zero output
* differential, cmc at its steady state, closed bootstraps at vdd + vcmo) in place of stb's
* transient values; stb reads the held point within 5 mV of its transient. Inductors and
* controlled sources add no noise, and the 10 Gohm bootstrap paths are made noiseless. Each
* island's noise is the charge through its branches in its transfer phase; tools/noise.py
* refers it to the filter output (doc/notes/noise-estimate.md). No KLU: it breaks .noise.

.include spice/ladder_caps.spice
.include spice/scbranch.spice
.include benches/networks.spice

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

* CHARGE THROUGH THE BRANCHES OF EACH SUMMING ISLAND IN ITS TRANSFER PHASE, in pC (1 V = 1 pC)
* Each branch's capacitance times its right plate's voltage against its left, the plates on sp
* less those on sn (the first branch of INT2 .. INT5 and INT1's input branch are crossed, their
* rp on sn), summed over every branch in the island by noiseless linear sources in series: with
* the island's charge fixed while the switches are closed, this is what its summing node keeps
* when they open (doc/notes/noise-estimate.md). The trim DAC at code 32 has bit 5's 32 half units
* and the reference's 32 on each of INT1's summing nodes. In fC (gains up to 1800) these outputs
* kept the operating point from converging at ss_cold; in pC their gains are 0.07 to 1.8.
.param cdac32={32*(1.5e-15*1.14*1.14 + 0.04e-15*4*1.14)}
Eq1_1 q1_1 0 x1.rn x1.ln {1e12*cin1}
Eq1_2 q1_2 q1_1 x1.rp x1.lp {-1e12*cin1}
Eq1_3 q1_3 q1_2 x1.xbd1.rp x1.xbd1.lp {1e12*cd1}
Eq1_4 q1_4 q1_3 x1.xbd1.rn x1.xbd1.ln {-1e12*cd1}
Eq1_5 q1_5 q1_4 x1.xb21.rp x1.xb21.lp {1e12*c21}
Eq1_6 q1_6 q1_5 x1.xb21.rn x1.xb21.ln {-1e12*c21}
Eq1_7 q1_7 q1_6 x1.xdac.tpy5 x1.xdac.y {1e12*cdac32}
Eq1_8 q1_8 q1_7 x1.xdac.tprx x1.xdac.x {1e12*cdac32}
Eq1_9 q1_9 q1_8 x1.xdac.tpx5 x1.xdac.x {-1e12*cdac32}
Eq1_10 q_x1 q1_9 x1.xdac.tpry x1.xdac.y {-1e12*cdac32}
Eq2_1 q2_1 0 x2.xb12.rn x2.xb12.ln {1e12*c12}
Eq2_2 q2_2 q2_1 x2.xb12.rp x2.xb12.lp {-1e12*c12}
Eq2_3 q2_3 q2_2 x2.xb32.rp x2.xb32.lp {1e12*c32}
Eq2_4 q_x2 q2_3 x2.xb32.rn x2.xb32.ln {-1e12*c32}
Eq3_1 q3_1 0 x3.xb23.rn x3.xb23.ln {1e12*c23}
Eq3_2 q3_2 q3_1 x3.xb23.rp x3.xb23.lp {-1e12*c23}
Eq3_3 q3_3 q3_2 x3.xb43.rp x3.xb43.lp {1e12*c43}
Eq3_4 q_x3 q3_3 x3.xb43.rn x3.xb43.ln {-1e12*c43}
Eq4_1 q4_1 0 x4.xb34.rn x4.xb34.ln {1e12*c34}
Eq4_2 q4_2 q4_1 x4.xb34.rp x4.xb34.lp {-1e12*c34}
Eq4_3 q4_3 q4_2 x4.xb54.rp x4.xb54.lp {1e12*c54}
Eq4_4 q_x4 q4_3 x4.xb54.rn x4.xb54.ln {-1e12*c54}
Eq5_1 q5_1 0 x5.xb45.rn x5.xb45.ln {1e12*c45}
Eq5_2 q5_2 q5_1 x5.xb45.rp x5.xb45.lp {-1e12*c45}
Eq5_3 q5_3 q5_2 x5.xbd5.rp x5.xbd5.lp {1e12*cd5}
Eq5_4 q_x5 q5_3 x5.xbd5.rn x5.xbd5.ln {-1e12*cd5}

* THE FORMER MEASURE, for comparison only: Cf times the voltage across the two feedback
* capacitors, in pC. It also counts the charge that the summing node's own capacitance, the
* bridges and the OTA's input take, (Cs + Cb + Cin + Cp) / Cs times the branches' charge for the
* OTA's noise.
Ecf1_1 qcf1_1 0 x1.outp x1.sn {1e12*cf1}
Ecf1_2 qcf_x1 qcf1_1 x1.sp x1.outn {1e12*cf1}
Ecf2_1 qcf2_1 0 x2.outp x2.sn {1e12*cf2}
Ecf2_2 qcf_x2 qcf2_1 x2.sp x2.outn {1e12*cf2}
Ecf3_1 qcf3_1 0 x3.outp x3.sn {1e12*cf3}
Ecf3_2 qcf_x3 qcf3_1 x3.sp x3.outn {1e12*cf3}
Ecf4_1 qcf4_1 0 x4.outp x4.sn {1e12*cf4}
Ecf4_2 qcf_x4 qcf4_1 x4.sp x4.outn {1e12*cf4}
Ecf5_1 qcf5_1 0 x5.outp x5.sn {1e12*cf5}
Ecf5_2 qcf_x5 qcf5_1 x5.sp x5.outn {1e12*cf5}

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

  * CHARGE THROUGH THE BRANCHES (and the former measure across Cf), differential, 1 kHz to
  * 10 GHz, of each network in its transfer phase (INT2 and INT4 in p1, INT1, INT3 and INT5 in p2)
  if $ph = 1
    set tnets = ( x2 x4 )
  else
    set tnets = ( x1 x3 x5 )
  end
  foreach n $tnets
    noise v(q_{$n}) vnin dec 20 1k 10G
    setplot previous
    wrdata noise_{$n}_p{$ph}.txt onoise_spectrum
    setplot const
    noise v(qcf_{$n}) vnin dec 20 1k 10G
    setplot previous
    wrdata noise_cf_{$n}_p{$ph}.txt onoise_spectrum
    setplot const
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
