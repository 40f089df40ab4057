otaos: input offset of one OTA with its CMFB and bias, as in INT1
* The differential output is held at zero by a bench-only DC loop through 1 GH from the
* outputs back to the inputs (the OTA's own gain closes it), so the inputs settle at the
* input offset. The CMFB's phases are frozen with p2b high, and its control node is held by
* a second 1 GH path at the level the running circuit gives it.

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb ibias 20u
Vcmo_src vcmo_s 0 0.55
Rcmo vcmo_s vcmo 50
Vcmi_src vcmi_s 0 0.3
Rcmi vcmi_s vcmi 50
Vp1b p1b 0 0
Vp2b p2b 0 {vdd+0.55}

* DEVICE UNDER TEST
Xbias vddb 0 ibias vbp vcasp vcasn vbn vbcm bias
Xota vdda 0 inp inn outp outn cmc vbp vcasp vcasn vbn ota
Xcmfb vdda 0 outp outn cmc vcmo vbcm p1b p2b cmfb
Cloadp outp 0 2p
Cloadn outn 0 2p

* BENCH-ONLY DC PATHS
Efbp fbp 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
Efbn fbn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
Lfbp fbp inp 1G
Lfbn fbn inn 1G
Ecmc cmcdc 0 vol='v(vbcm) + 0.5*(v(outp) + v(outn)) - v(vcmo)'
Lcmc cmcdc cmc 1G
.nodeset v(outp)=0.55 v(outn)=0.55 v(inp)=0.3 v(inn)=0.3 v(cmc)=0.42
.nodeset v(xota.x1)=0.42 v(xota.x2)=0.42 v(xota.f1)=0.18 v(xota.f2)=0.18 v(xota.cmg)=0.65

.control
option rshunt=1e12
op
let vos = 1000*(v(inp) - v(inn))
let vout = 1000*(v(outp) - v(outn))
let outcm = 0.5*(v(outp) + v(outn))
echo "ota_offset_mv = $&vos"
let vosabs = abs(vos)
echo "ota_abs_offset_mv = $&vosabs"
echo "out_dm_mv = $&vout"
echo "out_cm_v = $&outcm"
.endc
.end
