stb: Tian loop gain of every integrator in both clock phases, differential and common mode
* Each integrator's own network (its OTA, CMFB, feedback and bridging capacitors, every
* switched branch it owns, the branches and the ADC that sample its output, and the trim DAC
* on INT1) is built from the real cells and copies spice/int1.spice .. int5.spice; the other
* integrators' outputs are held at vcmo and their summing nodes at vcmi. A short transient of
* these networks with the phases running gives each floating node's voltage at the end of each
* phase; the phases are then held as DC levels and 1 MH paths take those nodes to the
* transient's values for the operating point. The loop is broken at the OTA outputs by a series
* voltage probe and a shunt current probe on each side (Tian et al., "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001): T = (Tv*Ti - 1)/(Tv + Ti + 2).
* The networks are in benches/networks.spice, shared with the noise bench. INT1's is built from
* its cells (stbnet1), not from the int1 subcircuit (stbnet1d): the probes go between the OTA's
* outputs and the rest, and int1 keeps both inside, so int1's extraction is not simulated here.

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
Ry1 x1.xlp.y y1 10G
Vy1 y1 0 {vbh}
Ry2 x1.xln.y y2 10G
Vy2 y2 0 {vbh}
Ry3 x1.xbd1.xlp.y y3 10G
Vy3 y3 0 {vbh}
Ry4 x1.xbd1.xln.y y4 10G
Vy4 y4 0 {vbh}
Ry5 x1.xb21.xlp.y y5 10G
Vy5 y5 0 {vbh}
Ry6 x1.xb21.xln.y y6 10G
Vy6 y6 0 {vbh}
Ry7 x1.xl12.xlp.y y7 10G
Vy7 y7 0 {vdd}
Ry8 x1.xl12.xln.y y8 10G
Vy8 y8 0 {vdd}
Ry9 x2.xb12.xlp.y y9 10G
Vy9 y9 0 {vdd}
Ry10 x2.xb12.xln.y y10 10G
Vy10 y10 0 {vdd}
Ry11 x2.xb32.xlp.y y11 10G
Vy11 y11 0 {vdd}
Ry12 x2.xb32.xln.y y12 10G
Vy12 y12 0 {vdd}
Ry13 x2.xl21.xlp.y y13 10G
Vy13 y13 0 {vbh}
Ry14 x2.xl21.xln.y y14 10G
Vy14 y14 0 {vbh}
Ry15 x2.xl23.xlp.y y15 10G
Vy15 y15 0 {vbh}
Ry16 x2.xl23.xln.y y16 10G
Vy16 y16 0 {vbh}
Ry17 x3.xb23.xlp.y y17 10G
Vy17 y17 0 {vbh}
Ry18 x3.xb23.xln.y y18 10G
Vy18 y18 0 {vbh}
Ry19 x3.xb43.xlp.y y19 10G
Vy19 y19 0 {vbh}
Ry20 x3.xb43.xln.y y20 10G
Vy20 y20 0 {vbh}
Ry21 x3.xl32.xlp.y y21 10G
Vy21 y21 0 {vdd}
Ry22 x3.xl32.xln.y y22 10G
Vy22 y22 0 {vdd}
Ry23 x3.xl34.xlp.y y23 10G
Vy23 y23 0 {vdd}
Ry24 x3.xl34.xln.y y24 10G
Vy24 y24 0 {vdd}
Ry25 x4.xb34.xlp.y y25 10G
Vy25 y25 0 {vdd}
Ry26 x4.xb34.xln.y y26 10G
Vy26 y26 0 {vdd}
Ry27 x4.xb54.xlp.y y27 10G
Vy27 y27 0 {vdd}
Ry28 x4.xb54.xln.y y28 10G
Vy28 y28 0 {vdd}
Ry29 x4.xl43.xlp.y y29 10G
Vy29 y29 0 {vbh}
Ry30 x4.xl43.xln.y y30 10G
Vy30 y30 0 {vbh}
Ry31 x4.xl45.xlp.y y31 10G
Vy31 y31 0 {vbh}
Ry32 x4.xl45.xln.y y32 10G
Vy32 y32 0 {vbh}
Ry33 x5.xb45.xlp.y y33 10G
Vy33 y33 0 {vbh}
Ry34 x5.xb45.xln.y y34 10G
Vy34 y34 0 {vbh}
Ry35 x5.xbd5.xlp.y y35 10G
Vy35 y35 0 {vbh}
Ry36 x5.xbd5.xln.y y36 10G
Vy36 y36 0 {vbh}
Ry37 x5.xadp.y y37 10G
Vy37 y37 0 {vbh}
Ry38 x5.xadn.y y38 10G
Vy38 y38 0 {vbh}
Ry39 x5.xl54.xlp.y y39 10G
Vy39 y39 0 {vdd}
Ry40 x5.xl54.xln.y y40 10G
Vy40 y40 0 {vdd}

.control
set nets = ( x1 x2 x3 x4 x5 )
set ynodes = ( x1.xlp.y x1.xln.y x1.xbd1.xlp.y x1.xbd1.xln.y x1.xb21.xlp.y x1.xb21.xln.y
+ x1.xl12.xlp.y x1.xl12.xln.y x2.xb12.xlp.y x2.xb12.xln.y x2.xb32.xlp.y
+ x2.xb32.xln.y x2.xl21.xlp.y x2.xl21.xln.y x2.xl23.xlp.y x2.xl23.xln.y x3.xb23.xlp.y
+ x3.xb23.xln.y x3.xb43.xlp.y x3.xb43.xln.y x3.xl32.xlp.y x3.xl32.xln.y x3.xl34.xlp.y
+ x3.xl34.xln.y x4.xb34.xlp.y x4.xb34.xln.y x4.xb54.xlp.y x4.xb54.xln.y x4.xl43.xlp.y
+ x4.xl43.xln.y x4.xl45.xlp.y x4.xl45.xln.y x5.xb45.xlp.y x5.xb45.xln.y x5.xbd5.xlp.y
+ x5.xbd5.xln.y x5.xadp.y x5.xadn.y x5.xl54.xlp.y x5.xl54.xln.y )

* TRANSIENT WITH THE PHASES RUNNING
* Values at the end of each phase of the last cycle, 0.5 ns before the early phase falls, and
* the same four cycles earlier to show that the network has settled.
* reltol 2e-4 (the whole-core decks run at 1e-3): the values taken below move by well under 1 mV
option reltol=2e-4
* A 1 Tohm shunt on every node lets the operating points converge by gmin stepping at every
* corner; without it the transient's starting point at ss_cold, -40 C fell back to ngspice's
* transient op, which left the summing nodes at 0.47 to 0.57 V. It moves a node by under
* 10 uV over the transient. (With the 1 GH paths the first step stopped with "timestep
* too small" at ff, -40 C with it; doc/notes/stb-first-step-kick.md.)
option rshunt=1e12
let tend = 14*40n
set tstop = "$&tend"
tran 0.5n $tstop
set plot_tr = $curplot

let vdd_v = v(vdd)[0]
let vbh_v = vdd_v + 0.55
set vddv = "$&vdd_v"
set vbhv = "$&vbh_v"
let t_p1 = tend - 40n + 17.8n
let t_p2 = tend - 40n + 37.8n

set out_dev = 0
set sum_dev = 0
set drift = 0
set tran_diff = 0
foreach ph 1 2
  let tm = t_p{$ph}
  let tlo = tm - 1n
  let to = tm - 160n
  let tol = to - 1n
  foreach n $nets
    meas tran sp_{$n}_{$ph} avg v({$n}.sp) from=$&tlo to=$&tm
    meas tran sn_{$n}_{$ph} avg v({$n}.sn) from=$&tlo to=$&tm
    meas tran op_{$n}_{$ph} avg v({$n}.outp) from=$&tlo to=$&tm
    meas tran on_{$n}_{$ph} avg v({$n}.outn) from=$&tlo to=$&tm
    meas tran cmc_{$n}_{$ph} avg v({$n}.cmc) from=$&tlo to=$&tm
    meas tran spo avg v({$n}.sp) from=$&tol to=$&to
    meas tran sno avg v({$n}.sn) from=$&tol to=$&to
    meas tran opo avg v({$n}.outp) from=$&tol to=$&to
    meas tran ono avg v({$n}.outn) from=$&tol to=$&to
    let vsp = sp_{$n}_{$ph}
    let vsn = sn_{$n}_{$ph}
    let vop = op_{$n}_{$ph}
    let von = on_{$n}_{$ph}
    echo "tran_{$n}_p{$ph}_outp_v = $&vop"
    echo "tran_{$n}_p{$ph}_outn_v = $&von"
    echo "tran_{$n}_p{$ph}_sump_v = $&vsp"
    echo "tran_{$n}_p{$ph}_sumn_v = $&vsn"
    let dev = abs(vop - 0.55)
    if dev > $out_dev
      set out_dev = "$&dev"
    end
    let dev = abs(von - 0.55)
    if dev > $out_dev
      set out_dev = "$&dev"
    end
    let dev = abs(vsp - 0.3)
    if dev > $sum_dev
      set sum_dev = "$&dev"
    end
    let dev = abs(vsn - 0.3)
    if dev > $sum_dev
      set sum_dev = "$&dev"
    end
    let dev = abs(vsp - spo) + abs(vsn - sno) + abs(vop - opo) + abs(von - ono)
    if dev > $drift
      set drift = "$&dev"
    end
  end
  meas tran vbcm_{$ph} avg v(vbcm) from=$&tlo to=$&tm
  meas tran vcmo_{$ph} avg v(vcmo) from=$&tlo to=$&tm
  let k = 1
  foreach yn $ynodes
    meas tran y{$&k}_{$ph} avg v($yn) from=$&tlo to=$&tm
    let k = k + 1
  end
end

* HELD PHASES
set pm_diff_out = 1000
set pm_cm_out = 1000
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
  let j = 1
  foreach n $nets
    let scm = 0.5*({$plot_tr}.sp_{$n}_{$ph} + {$plot_tr}.sn_{$n}_{$ph})
    let ods = {$plot_tr}.op_{$n}_{$ph} - {$plot_tr}.on_{$n}_{$ph}
    let ocm = 0.5*({$plot_tr}.op_{$n}_{$ph} + {$plot_tr}.on_{$n}_{$ph})
    let cmcd = {$plot_tr}.cmc_{$n}_{$ph} - ocm - {$plot_tr}.vbcm_{$ph} + {$plot_tr}.vcmo_{$ph}
    alter vscm{$&j} dc = $&scm
    alter vods{$&j} dc = $&ods
    alter vcmcd{$&j} dc = $&cmcd
    let j = j + 1
  end
  let k = 1
  foreach yn $ynodes
    let yv = {$plot_tr}.y{$&k}_{$ph}
    alter vy{$&k} dc = $&yv
    let k = k + 1
  end

  * OPERATING POINT CHECK: the held network must sit where the running one did
  op
  foreach n $nets
    let vsp = v({$n}.sp)
    let vsn = v({$n}.sn)
    let vop = v({$n}.outp)
    let von = v({$n}.outn)
    echo "op_{$n}_p{$ph}_outp_v = $&vop"
    echo "op_{$n}_p{$ph}_outn_v = $&von"
    echo "op_{$n}_p{$ph}_sump_v = $&vsp"
    echo "op_{$n}_p{$ph}_sumn_v = $&vsn"
    let dev = abs(vop - 0.55)
    if dev > $out_dev
      set out_dev = "$&dev"
    end
    let dev = abs(von - 0.55)
    if dev > $out_dev
      set out_dev = "$&dev"
    end
    let dev = abs(vsp - 0.3)
    if dev > $sum_dev
      set sum_dev = "$&dev"
    end
    let dev = abs(vsn - 0.3)
    if dev > $sum_dev
      set sum_dev = "$&dev"
    end
    let dev = abs(vop - {$plot_tr}.op_{$n}_{$ph}) + abs(von - {$plot_tr}.on_{$n}_{$ph})
    let dev = dev + abs(vsp - {$plot_tr}.sp_{$n}_{$ph}) + abs(vsn - {$plot_tr}.sn_{$n}_{$ph})
    if dev > $tran_diff
      set tran_diff = "$&dev"
    end
  end

  * DIFFERENTIAL: every network at once (differential signals cancel on the shared lines)
  foreach n $nets
    alter @v.{$n}.xamp.vtp[acmag] = 1
    alter @v.{$n}.xamp.vtn[acmag] = 1
    alter @v.{$n}.xamp.vtn[acphase] = 180
  end
  ac dec 20 10k 3G
  set plot_dv = $curplot
  foreach n $nets
    alter @v.{$n}.xamp.vtp[acmag] = 0
    alter @v.{$n}.xamp.vtn[acmag] = 0
    alter @i.{$n}.xamp.itp[acmag] = 1
    alter @i.{$n}.xamp.itn[acmag] = 1
    alter @i.{$n}.xamp.itn[acphase] = 180
  end
  ac dec 20 10k 3G
  set plot_di = $curplot
  foreach n $nets
    alter @i.{$n}.xamp.itp[acmag] = 0
    alter @i.{$n}.xamp.itn[acmag] = 0
    alter @v.{$n}.xamp.vtn[acphase] = 0
    alter @i.{$n}.xamp.itn[acphase] = 0
  end
  foreach n $nets
    let tv = -({$plot_dv}.v({$n}.xamp.oap) - {$plot_dv}.v({$n}.xamp.oan))/({$plot_dv}.v({$n}.outp) - {$plot_dv}.v({$n}.outn))
    let iy = {$plot_di}.i(v.{$n}.xamp.vtp) - {$plot_di}.i(v.{$n}.xamp.vtn)
    let ti = iy/(2 - iy)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fc = -1
    meas ac fc when tdb=0
    let pm = -1000
    if fc > 0
      meas ac phc find tph at=fc
      let phc = phc - 360*floor((phc + 180)/360)
      let pm = 180 - abs(phc)
    end
    let t0 = tdb[0]
    echo "pm_diff_{$n}_p{$ph}_deg = $&pm"
    echo "fc_diff_{$n}_p{$ph}_hz = $&fc"
    echo "t10k_diff_{$n}_p{$ph}_db = $&t0"
    if pm < $pm_diff_out
      set pm_diff_out = "$&pm"
    end
  end

  * COMMON MODE: one network at a time, because the five OTAs on one bias cell couple
  * through the bias lines in common mode
  foreach n $nets
    alter @v.{$n}.xamp.vtp[acmag] = 1
    alter @v.{$n}.xamp.vtn[acmag] = 1
    ac dec 20 10k 3G
    set plot_cv = $curplot
    alter @v.{$n}.xamp.vtp[acmag] = 0
    alter @v.{$n}.xamp.vtn[acmag] = 0
    alter @i.{$n}.xamp.itp[acmag] = 1
    alter @i.{$n}.xamp.itn[acmag] = 1
    ac dec 20 10k 3G
    set plot_ci = $curplot
    alter @i.{$n}.xamp.itp[acmag] = 0
    alter @i.{$n}.xamp.itn[acmag] = 0
    let tv = -({$plot_cv}.v({$n}.xamp.oap) + {$plot_cv}.v({$n}.xamp.oan))/({$plot_cv}.v({$n}.outp) + {$plot_cv}.v({$n}.outn))
    let iy = {$plot_ci}.i(v.{$n}.xamp.vtp) + {$plot_ci}.i(v.{$n}.xamp.vtn)
    let ti = iy/(2 - iy)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fc = -1
    meas ac fc when tdb=0
    let pm = -1000
    if fc > 0
      meas ac phc find tph at=fc
      let phc = phc - 360*floor((phc + 180)/360)
      let pm = 180 - abs(phc)
    end
    let t0 = tdb[0]
    echo "pm_cm_{$n}_p{$ph}_deg = $&pm"
    echo "fc_cm_{$n}_p{$ph}_hz = $&fc"
    echo "t10k_cm_{$n}_p{$ph}_db = $&t0"
    if pm < $pm_cm_out
      set pm_cm_out = "$&pm"
    end
  end
end

let out_dev_mv = 1000*$out_dev
let sum_dev_mv = 1000*$sum_dev
let drift_mv = 1000*$drift
let tran_diff_mv = 1000*$tran_diff
echo "op_out_dev_mv = $&out_dev_mv"
echo "op_sum_dev_mv = $&sum_dev_mv"
echo "op_tran_diff_mv = $&tran_diff_mv"
echo "op_drift_mv = $&drift_mv"
echo "pm_diff_deg = $pm_diff_out"
echo "pm_cm_deg = $pm_cm_out"
.endc
.end
