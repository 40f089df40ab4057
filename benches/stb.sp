stb: Tian loop gain of every integrator in both clock phases, differential and common mode
* Each configuration is one OTA with its CMFB and the capacitor network its integrator has in
* that phase, the loop broken at the OTA outputs by a series voltage probe and a shunt current
* probe on each side (Tian et al., "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001): one AC run with voltage and one with current injection, antisymmetric
* for the differential loop and symmetric for the common-mode loop; T = (Tv*Ti - 1)/(Tv + Ti + 2).
* The summing nodes and cmc touch only caps and gates with the phases frozen, so each gets a
* bench-only DC path through 1 GH to its running value: summing nodes at vcmi with the
* differential output held at zero, cmc at vbcm + outcm - vcmo as the SC CMFB settles it.
* The deck prints failing figures unless every OTA output sits at 0.55 +- 0.01 V and every
* summing node at 0.30 +- 0.02 V in the operating point.

.include spice/ladder_caps.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref1 vdd ibias1 20u
Iref2 vdd ibias2 20u
Vcmo_src vcmo_s 0 0.55
Rcmo vcmo_s vcmo 50
Ccmo vcmo 0 100p
Vcmi_src vcmi_s 0 0.3
Rcmi vcmi_s vcmi 50
Ccmi vcmi 0 100p
Vhi hi 0 {vdd+0.55}
Vlo lo 0 0

* ONE CONFIGURATION
* csum: capacitance from each summing node to AC ground (branches transferring in this
* phase, bridging caps); cload: load on each output in this phase plus the output wiring.
.subckt stbcfg vdd vbp vcasp vcasn vbn vbcm vcmo vcmi p1b p2b cf=1p csum=1a cload=1p
Xota vdd 0 sp sn oap oan cmc vbp vcasp vcasn vbn ota
Xcmfb vdd 0 op on cmc vcmo vbcm p1b p2b cmfb
Vtp op oap dc 0 ac 0
Vtn on oan dc 0 ac 0
Itp 0 op dc 0 ac 0
Itn 0 on dc 0 ac 0
Cfp sn op {cf}
Cfn sp on {cf}
Csp sp vcmi {csum}
Csn sn vcmi {csum}
Cwsp sp 0 5f
Cwsn sn 0 5f
Clp op 0 {cload}
Cln on 0 {cload}
Efp fp 0 vol='v(vcmi) - 0.5*(v(op) - v(on))'
Efn fn 0 vol='v(vcmi) + 0.5*(v(op) - v(on))'
Lfp fp sp 1G
Lfn fn sn 1G
Ecm cmd 0 vol='v(vbcm) + 0.5*(v(op) + v(on)) - v(vcmo)'
Lcm cmd cmc 1G
* Without these the operating point can fail (gmin and source stepping both stall at some corners)
.nodeset v(op)=0.55 v(on)=0.55 v(oap)=0.55 v(oan)=0.55 v(sp)=0.3 v(sn)=0.3 v(cmc)=0.42
.nodeset v(xota.x1)=0.42 v(xota.x2)=0.42 v(xota.f1)=0.18 v(xota.f2)=0.18 v(xota.cmg)=0.65
.ends stbcfg

* PHASE P1: INT2 and INT4 transfer, INT1, INT3 and INT5 hold
Xbias1 vdd 0 ibias1 vbp1 vcasp1 vcasn1 vbn1 vbcm1 bias
X1p1 vdd vbp1 vcasp1 vcasn1 vbn1 vbcm1 vcmo vcmi hi lo stbcfg cf={cf1} csum={cb31} cload={cl_p1_1+20f}
X2p1 vdd vbp1 vcasp1 vcasn1 vbn1 vbcm1 vcmo vcmi hi lo stbcfg cf={cf2} csum={c12+c32} cload={cl_p1_2+20f}
X3p1 vdd vbp1 vcasp1 vcasn1 vbn1 vbcm1 vcmo vcmi hi lo stbcfg cf={cf3} csum={cb13+cb53} cload={cl_p1_3+20f}
X4p1 vdd vbp1 vcasp1 vcasn1 vbn1 vbcm1 vcmo vcmi hi lo stbcfg cf={cf4} csum={c34+c54} cload={cl_p1_4+20f}
X5p1 vdd vbp1 vcasp1 vcasn1 vbn1 vbcm1 vcmo vcmi hi lo stbcfg cf={cf5} csum={cb35} cload={cl_p1_5+40f}

* PHASE P2: INT1, INT3 and INT5 transfer, INT2 and INT4 hold
Xbias2 vdd 0 ibias2 vbp2 vcasp2 vcasn2 vbn2 vbcm2 bias
X1p2 vdd vbp2 vcasp2 vcasn2 vbn2 vbcm2 vcmo vcmi lo hi stbcfg cf={cf1} csum={cin1+cd1+c21+cb31} cload={cl_p2_1+20f}
X2p2 vdd vbp2 vcasp2 vcasn2 vbn2 vbcm2 vcmo vcmi lo hi stbcfg cf={cf2} csum=1a cload={cl_p2_2+20f}
X3p2 vdd vbp2 vcasp2 vcasn2 vbn2 vbcm2 vcmo vcmi lo hi stbcfg cf={cf3} csum={c23+c43+cb13+cb53} cload={cl_p2_3+20f}
X4p2 vdd vbp2 vcasp2 vcasn2 vbn2 vbcm2 vcmo vcmi lo hi stbcfg cf={cf4} csum=1a cload={cl_p2_4+20f}
X5p2 vdd vbp2 vcasp2 vcasn2 vbn2 vbcm2 vcmo vcmi lo hi stbcfg cf={cf5} csum={c45+cd5+cb35} cload={cl_p2_5+40f}

.control
* A 1 Tohm shunt on every node lets the operating point converge at ff_hot; its conductance
* is far below every one that matters here
option rshunt=1e12
set configs = ( x1p1 x2p1 x3p1 x4p1 x5p1 x1p2 x2p2 x3p2 x4p2 x5p2 )

* OPERATING POINT CHECK
op
set op_bad = 0
foreach c $configs
  let outp = v({$c}.op)
  let outn = v({$c}.on)
  let sump = v({$c}.sp)
  let sumn = v({$c}.sn)
  echo "op_{$c}_outp_v = $&outp"
  echo "op_{$c}_outn_v = $&outn"
  echo "op_{$c}_sump_v = $&sump"
  echo "op_{$c}_sumn_v = $&sumn"
  if abs(outp - 0.55) > 0.01 or abs(outn - 0.55) > 0.01
    set op_bad = 1
  end
  if abs(sump - 0.3) > 0.02 or abs(sumn - 0.3) > 0.02
    set op_bad = 1
  end
end
let cmc_v = v(x1p1.cmc)
echo "stb_cmc_v = $&cmc_v"
echo "stb_op_bad = $op_bad"

* DIFFERENTIAL: every configuration at once (differential signals cancel on the shared bias lines)
foreach c $configs
  alter @v.{$c}.vtp[acmag] = 1
  alter @v.{$c}.vtn[acmag] = 1
  alter @v.{$c}.vtn[acphase] = 180
end
ac dec 20 10k 3G
set plot_dv = $curplot
foreach c $configs
  alter @v.{$c}.vtp[acmag] = 0
  alter @v.{$c}.vtn[acmag] = 0
  alter @i.{$c}.itp[acmag] = 1
  alter @i.{$c}.itn[acmag] = 1
  alter @i.{$c}.itn[acphase] = 180
end
ac dec 20 10k 3G
set plot_di = $curplot

let pm_diff_worst = 1000
foreach c $configs
  let tv = -({$plot_dv}.v({$c}.oap) - {$plot_dv}.v({$c}.oan))/({$plot_dv}.v({$c}.op) - {$plot_dv}.v({$c}.on))
  let iy = {$plot_di}.i(v.{$c}.vtp) - {$plot_di}.i(v.{$c}.vtn)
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
  echo "pm_diff_{$c}_deg = $&pm"
  echo "fc_diff_{$c}_hz = $&fc"
  echo "t10k_diff_{$c}_db = $&t0"
  if pm < pm_diff_worst
    let pm_diff_worst = pm
  end
end
set pm_diff_out = "$&pm_diff_worst"

* COMMON MODE: one configuration at a time, because the five OTAs on one bias cell couple
* through the bias lines in common mode and injecting all at once reads a lower margin
foreach c $configs
  alter @i.{$c}.itp[acmag] = 0
  alter @i.{$c}.itn[acmag] = 0
  alter @v.{$c}.vtn[acphase] = 0
  alter @i.{$c}.itn[acphase] = 0
end
set pm_cm_out = 1000
foreach c $configs
  alter @v.{$c}.vtp[acmag] = 1
  alter @v.{$c}.vtn[acmag] = 1
  ac dec 20 10k 3G
  set plot_cv = $curplot
  alter @v.{$c}.vtp[acmag] = 0
  alter @v.{$c}.vtn[acmag] = 0
  alter @i.{$c}.itp[acmag] = 1
  alter @i.{$c}.itn[acmag] = 1
  ac dec 20 10k 3G
  set plot_ci = $curplot
  alter @i.{$c}.itp[acmag] = 0
  alter @i.{$c}.itn[acmag] = 0
  let tv = -({$plot_cv}.v({$c}.oap) + {$plot_cv}.v({$c}.oan))/({$plot_cv}.v({$c}.op) + {$plot_cv}.v({$c}.on))
  let iy = {$plot_ci}.i(v.{$c}.vtp) + {$plot_ci}.i(v.{$c}.vtn)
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
  echo "pm_cm_{$c}_deg = $&pm"
  echo "fc_cm_{$c}_hz = $&fc"
  echo "t10k_cm_{$c}_db = $&t0"
  if pm < $pm_cm_out
    set pm_cm_out = "$&pm"
  end
end

* A wrong operating point voids every margin
if $op_bad > 0
  set pm_diff_out = -1
  set pm_cm_out = -1
end
echo "pm_diff_deg = $pm_diff_out"
echo "pm_cm_deg = $pm_cm_out"
.endc
.end
