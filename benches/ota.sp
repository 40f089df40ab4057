ota open loop: one OTA with its SC CMFB and the bias cell, 2 pF per side
* Phases are frozen with p2b high (CMFB sample caps across the sense caps).
* The OTA inputs and the CMFB control node touch only caps and gates here, so each gets a
* bench-only DC path through 1 GH that holds the running circuit's steady state:
* inputs at vcmi with the differential output forced to vset, cmc at vbcm + outcm - vcmo.

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb ibias 20u
Vcmo_src vcmo_s 0 0.55
Rcmo vcmo_s vcmo 50
Ccmo vcmo 0 100p
Vcmi_src vcmi_s 0 0.3
Rcmi vcmi_s vcmi 50
Ccmi vcmi 0 100p
Vp1b p1b 0 0
Vp2b p2b 0 {vdd+0.55}

* DEVICE UNDER TEST
Xbias vddb 0 ibias vbp vcasp vcasn vbn vbcm bias
Xota vdda 0 inp inn outp outn cmc vbp vcasp vcasn vbn ota
Xcmfb vdda 0 outp outn cmc vcmo vbcm p1b p2b cmfb
Cloadp outp 0 2p
Cloadn outn 0 2p

* BENCH-ONLY DC PATHS
Vset vset 0 0
Efbp fbp 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn) - v(vset))'
Efbn fbn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn) - v(vset))'
Lfbp fbp inp 1G
Lfbn fbn inn 1G
Ecmc cmcdc 0 vol='v(vbcm) + 0.5*(v(outp) + v(outn)) - v(vcmo)'
Lcmc cmcdc cmc 1G
.nodeset v(outp)=0.55 v(outn)=0.55 v(inp)=0.3 v(inn)=0.3 v(cmc)=0.42
.nodeset v(xota.x1)=0.42 v(xota.x2)=0.42 v(xota.f1)=0.18 v(xota.f2)=0.18 v(xota.cmg)=0.65

* AC DRIVE
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cacp acp inp 1
Cacn acn inn 1

.control
* A 1 Tohm shunt on every node lets the operating point converge at ff_hot; its conductance
* is far below every one that matters here
option rshunt=1e12
* gain at 1 kHz over the output swing, +-0.2 V per side
set gain_min = 1000
foreach vd 0.4 -0.2 0 0.2 -0.4
  alter Vset dc = $vd
  ac lin 1 1k 1k
  let g = db(v(outp) - v(outn))
  echo "gain at $vd V differential: $&g dB"
  if g < $gain_min
    set gain_min = "$&g"
  end
  destroy
end
echo "ota_gain_min_db = $gain_min"

alter Vset dc = 0
op
let outcm = 0.5*(v(outp) + v(outn))
let incm = 0.5*(v(inp) + v(inn))
let idd = (-i(Vdda) - i(Vddb)/5)*1000
echo "ota_outcm_v = $&outcm"
echo "ota_incm_v = $&incm"
echo "ota_idd_ma = $&idd"
echo "ota_cmc_v = $&v(cmc)"
echo "ota_vbcm_v = $&v(vbcm)"
echo "ota_vbp_v = $&v(vbp)"
echo "ota_vcasp_v = $&v(vcasp)"
echo "ota_vcasn_v = $&v(vcasn)"
echo "ota_vbn_v = $&v(vbn)"

ac dec 50 1k 10G
let a = v(outp) - v(outn)
let adb = db(a)
let aph = 180/PI*cph(a)
meas ac ota_gain_db find adb at=1k
meas ac gbw when adb=0
meas ac phase_at_gbw find aph at=gbw
let ota_gbw_mhz = gbw/1e6
* the margin is 180 deg plus the phase at the crossover, taken into [-180, 180): the unwrapped
* phase can pass through +180 instead of -180 (where it rises through a resonance before the
* crossover, as under the planted Miller fault), which would otherwise read 360 deg too high
let pm_raw = 180 + phase_at_gbw
let ota_pm_deg = pm_raw - 360*floor((pm_raw + 180)/360)
echo "ota_gbw_mhz = $&ota_gbw_mhz"
echo "ota_pm_deg = $&ota_pm_deg"
.endc
.end
