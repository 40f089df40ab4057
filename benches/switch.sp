Sampling branch: settling at the end of p1 and the peak gate voltage of its switches

* Two copies of the largest input branch, each with its own phase generator: copy f carries the
* filter's remaining switch-gate load on every phase line, copy b none (its boosted phases run
* highest, which sets the peak oxide voltage). The run starts from zero with the supply ramped,
* because the phase generator's operating point does not converge at -40 C.

* SUPPLY, CLOCK AND REFERENCES
Vdd vdd 0 pwl(0 0 2n {vdd})
Vclk clks 0 pulse(0 {vdd} 10n 0.2n 0.2n 19n 40n)
Rclk clks clk 50
Vcmo vcmos 0 0.55
Rcmo vcmos vcmo 50
Ccmo vcmo 0 20p
Vcmi vcmis 0 0.3
Rcmi vcmis vcmi 50
Ccmi vcmi 0 20p
Vsum vsum 0 0.3

* INPUT: 0.8 V DIFFERENTIAL STEP AT THE START OF P1, UP AT 170 NS AND DOWN AT 330 NS
Vinp inps 0 pwl(0 0.35 170n 0.35 170.2n 0.75 330n 0.75 330.2n 0.35)
Vinn inns 0 pwl(0 0.75 170n 0.75 170.2n 0.35 330n 0.35 330.2n 0.75)

* COPY F: PHASE LINES LOADED AS IN THE FILTER
xpgf vdd 0 clk vcmo p1f p1ef p2f p2ef p1bf p1ebf p2bf p2ebf phasegen
Cl1f p1f 0 0.45p
Cl2f p1ef 0 0.45p
Cl3f p2f 0 0.45p
Cl4f p2ef 0 0.45p
Cl5f p1bf 0 0.27p
Cl6f p1ebf 0 0.27p
Cl7f p2bf 0 0.27p
Cl8f p2ebf 0 0.27p
Rinpf inps ipf 200
Rinnf inns inf 200
xsbpf vdd 0 p1f ipf lppf sw_boot
xsbnf vdd 0 p1f inf lpnf sw_boot
Xcspf rppf lppf cap_cmim w=18.2e-6 l=18.2e-6 m=1
Xcsnf rpnf lpnf cap_cmim w=18.2e-6 l=18.2e-6 m=1
xrcpf rppf vcmo p1ebf 0 sw_n
xrcnf rpnf vcmo p1ebf 0 sw_n
xlcpf lppf vcmi p2f 0 sw_n
xlcnf lpnf vcmi p2f 0 sw_n
xrspf rppf sumpf p2f 0 sw_n
xrsnf rpnf sumnf p2f 0 sw_n
Csumpf sumpf 0 1p
Csumnf sumnf 0 1p
Rsumpf sumpf vsum 100
Rsumnf sumnf vsum 100

* COPY B: NO EXTRA LOAD ON THE PHASE LINES
xpgb vdd 0 clk vcmo p1b p1eb p2b p2eb p1bb p1ebb p2bb p2ebb phasegen
Rinpb inps ipb 200
Rinnb inns inb 200
xsbpb vdd 0 p1b ipb lppb sw_boot
xsbnb vdd 0 p1b inb lpnb sw_boot
Xcspb rppb lppb cap_cmim w=18.2e-6 l=18.2e-6 m=1
Xcsnb rpnb lpnb cap_cmim w=18.2e-6 l=18.2e-6 m=1
xrcpb rppb vcmo p1ebb 0 sw_n
xrcnb rpnb vcmo p1ebb 0 sw_n
xlcpb lppb vcmi p2b 0 sw_n
xlcnb lpnb vcmi p2b 0 sw_n
xrspb rppb sumpb p2b 0 sw_n
xrsnb rpnb sumnb p2b 0 sw_n
Csumpb sumpb 0 1p
Csumnb sumnb 0 1p
Rsumpb sumpb vsum 100
Rsumnb sumnb vsum 100

.ic v(vcmo)=0.55 v(vcmi)=0.3 v(sumpf)=0.3 v(sumnf)=0.3 v(sumpb)=0.3 v(sumnb)=0.3

.control
tran 20p 480n uic
let vfinal = v(vdd)[length(v(vdd))-1]
let th = 0.5*vfinal

* SAMPLED DIFFERENTIAL VOLTAGE WHEN P1 FALLS, AGAINST THE SOURCE IT TRACKS
* first and fourth sample after each step (0.8 V step, +-0.4 V differential); the source voltage
* is what the sample settles to
let vsrc = v(inps)-v(inns)
let worst = 0
foreach k f b
  let vs = (v(lpp{$k})-v(rpp{$k}))-(v(lpn{$k})-v(rpn{$k}))
  foreach w 180n 300n 340n 460n
    let t_s = 0
    meas tran t_s when v(p1{$k})=th fall=1 td=$w
    let t_min = $w
    if t_s < t_min
      echo "error: copy $k: no falling edge of p1 after $w"
      quit 1
    end
    meas tran v_s find vs at=t_s
    meas tran v_in find vsrc at=t_s
    if abs(v_in) < 0.399
      echo "error: copy $k, sample after $w: source at $&v_in V, not on its step"
      quit 1
    end
    let e = 100*abs(v_s - v_in)/0.8
    echo "info: copy $k sample after $w: $&v_s V against $&v_in V differential, error $&e %"
    let worst = (worst+e+abs(worst-e))/2
  end
end
echo "settle_pct = $&worst"

* PEAK GATE-SOURCE AND GATE-DRAIN VOLTAGE OF EVERY SWITCH TRANSISTOR, AFTER THE FIRST CLOCK
* sw_boot's internal nodes are read by name (g, x, y, p, phb); every pair is counted
* so that a renamed node fails the run instead of dropping out of the peak
let pk = 0
let npair = 0
foreach k f b
  foreach sd p n
    set u = xsb{$sd}{$k}
    set a = i{$sd}{$k}
    set b = lp{$sd}{$k}
    set ph = p1{$k}
    unlet dv
    let dv = abs(v({$u}.g)-v({$a}))
    let npair = npair + 1 + 0*length(dv)
    unlet t
    let t = abs(v({$u}.g)-v({$b}))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$u}.g)-v({$u}.x))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$u}.phb)-v({$u}.x))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$u}.phb))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$u}.g)-v(vdd))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$u}.g)-v({$u}.y))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$u}.p)-v({$u}.g))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$u}.p)-v({$u}.y))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$ph})-v({$u}.p))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$ph})-v({$u}.x))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v({$ph})-v(vdd))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v(rp{$sd}{$k})-v(p1eb{$k}))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v(vcmo)-v(p1eb{$k}))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v(lp{$sd}{$k})-v(p2{$k}))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v(vcmi)-v(p2{$k}))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v(rp{$sd}{$k})-v(p2{$k}))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    unlet t
    let t = abs(v(sum{$sd}{$k})-v(p2{$k}))
    let npair = npair + 1 + 0*length(t)
    let dv = (dv+t+abs(dv-t))/2
    meas tran peak max dv from=40n to=480n
    echo "info: copy $k side $sd peak $&peak V"
    let pk = (pk+peak+abs(pk-peak))/2
  end
end
if npair <> 72
  echo "error: $&npair of 72 gate voltage pairs were read"
  quit 1
end
echo "vgs_peak_v = $&pk"
.endc
.end
