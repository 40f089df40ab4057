dac: trim DAC code steps at the filter output and INT1's summing-node common mode

* INT1 (OTA, CMFB, input branch, ladder branches) with the trim DAC, wired as in ullscf_core,
* on its own phase generator and bias cell. What stands in for the rest of the filter:
* - INT2's output is INT1's own output, so the c21 branch adds to INT1's damping: INT1 settles
*   as a lossy integrator with a pole near 0.5 a clock, DC gain cin1/(cd1+c21) from its input;
* - INT3's output is a 0.55 V source through 100 ohm (cb31 sees a fixed node);
* - INT1's output drives INT2's c12 branch and INT3's cb13 bridge into stand-in summing nodes
*   (1 pF and 100 ohm to 0.3 V each), the load it has in the filter;
* - the input is 0.55 V through 200 ohm a side with short_in low; one segment adds 10 mV
*   differential to read INT1's gain from its input;
* - the phase lines carry the rest of the filter's switch gates as fixed capacitors.
*
* One transient runs nine segments: code 31 (start, 40 clocks), code 32 with 10 mV in, then
* codes 32, 16, 15, 0, 1, 62, 63, each 10 to 16 clocks as its jump needs, codes changing early
* in p1. The first segment starts from .ic with the summing nodes at 0.30 V; on a drawn int1
* their common mode pumps up to 0.32 V through the right plates' wiring, and after 16 clocks that
* tail still moved the output by 0.005 to 0.008 mV a clock, so the first segment runs 40.
* The summing-node common mode settles more slowly than the difference (at tt it was 2 mV low
* after 16 clocks and within 0.01 mV of its final value after 28), so code 32 is read in the
* third segment, not the first.
* INT1's differential output is read late in p1 of each segment's last clock, and the run
* fails unless that clock moved it by less than 0.4 % of a step.
*
* A code moves the filter output as an input of dq / cin1 would, dq being the DAC's
* differential charge, so a step at the output is h0 * dv1(code) / dv1(input) * 10 mV, with h0
* the ladder's DC gain from its quantised capacitors (0.49976, tools/ladder.py's table; the
* doubly terminated prototype gives 0.5). The input segment must read within 3 % of
* cin1/(cd1+c21), or the run fails. By hand, one code is 2.132 fF x 0.5 V / cin1 x h0 = 1.314 mV.

.include spice/ladder_caps.spice
.include spice/scbranch.spice
.include spice/int1.spice

* SUPPLY, CLOCK AND REFERENCES
Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Vclk clks 0 pulse(0 {vdd} 10n 0.2n 0.2n 19n 40n)
Rclk clks clk 50
Vcmo vcmos 0 0.55
Rcmo vcmos vcmo 50
Vcmi vcmis 0 0.3
Rcmi vcmis vcmi 50

* ON-CHIP REFERENCE DECOUPLING, AS IN ULLSCF_CORE
xrdo vcmo vcmo_d 0 rsil w=10u l=5u
xdco vcmo_d 0 cap_cmim w=80u l=80u
xrdi vcmi vcmi_d 0 rsil w=10u l=5u
xdci vcmi_d 0 cap_cmim w=80u l=80u

* PHASES AND BIAS
xpg vdd 0 clk vcmo p1 p1e p2 p2e p1b p1eb p2b p2eb phasegen
Cl1 p1 0 0.45p
Cl2 p1e 0 0.45p
Cl3 p2 0 0.45p
Cl4 p2e 0 0.45p
Cl5 p1b 0 0.27p
Cl6 p1eb 0 0.27p
Cl7 p2b 0 0.27p
Cl8 p2eb 0 0.27p
xbias vdd 0 ibias vbp vcasp vcasn vbn vbcm bias

* INPUT: 0.55 V, 200 ohm a side; 10 mV differential from clock 40 to 52
Vinp inps 0 pwl(0 0.55 1611n 0.55 1611.2n 0.555 2091n 0.555 2091.2n 0.55)
Vinn inns 0 pwl(0 0.55 1611n 0.55 1611.2n 0.545 2091n 0.545 2091.2n 0.55)
Rinp inps inp 200
Rinn inns inn 200

* TRIM CODE THROUGH KIT BUFFERS
* from clock 0: 31, 40: 32 (with 10 mV in), 52: 32, 64: 16, 78: 15, 88: 0, 102: 1, 112: 62, 128: 63;
* clock n rises at 10 + 40n ns
Vb0 b0 0 pwl(0 {vdd} 1611n {vdd} 1611.2n 0 3131n 0 3131.2n {vdd} 3531n {vdd} 3531.2n 0 4091n 0
+ 4091.2n {vdd} 4491n {vdd} 4491.2n 0 5131n 0 5131.2n {vdd})
Vb1 b1 0 pwl(0 {vdd} 1611n {vdd} 1611.2n 0 3131n 0 3131.2n {vdd} 3531n {vdd} 3531.2n 0 4491n 0
+ 4491.2n {vdd})
Vb2 b2 0 pwl(0 {vdd} 1611n {vdd} 1611.2n 0 3131n 0 3131.2n {vdd} 3531n {vdd} 3531.2n 0 4491n 0
+ 4491.2n {vdd})
Vb3 b3 0 pwl(0 {vdd} 1611n {vdd} 1611.2n 0 3131n 0 3131.2n {vdd} 3531n {vdd} 3531.2n 0 4491n 0
+ 4491.2n {vdd})
Vb4 b4 0 pwl(0 {vdd} 1611n {vdd} 1611.2n 0 2571n 0 2571.2n {vdd} 3131n {vdd} 3131.2n 0 4491n 0
+ 4491.2n {vdd})
Vb5 b5 0 pwl(0 0 1611n 0 1611.2n {vdd} 2571n {vdd} 2571.2n 0 4491n 0 4491.2n {vdd})
xbt0 t0 b0 vdd 0 sg13g2_buf_1
xbt1 t1 b1 vdd 0 sg13g2_buf_1
xbt2 t2 b2 vdd 0 sg13g2_buf_1
xbt3 t3 b3 vdd 0 sg13g2_buf_1
xbt4 t4 b4 vdd 0 sg13g2_buf_1
xbt5 t5 b5 vdd 0 sg13g2_buf_1
Vlo lo 0 0
xbsh short_in lo vdd 0 sg13g2_buf_1

* INT1 AND THE TRIM DAC, WIRED AS IN ULLSCF_CORE
xint1 vdd 0 inp inn short_in v1p v1n v1p v1n v3p v3n s1p s1n vcmo vcmi
+ p1 p1e p2 p2e p1b p1eb p2b p2eb vbp vcasp vcasn vbn vbcm int1
xdac vdd 0 t0 t1 t2 t3 t4 t5 s1n s1p vcmo vcmi p1 p1e p2 p2e p1b p2b trimdac

* STAND-INS FOR INT2 AND INT3
Vv3 v3s 0 0.55
Rv3p v3s v3p 100
Rv3n v3s v3n 100
Vsum sums 0 0.3
xb12 vdd 0 v1p v1n s2n s2p vcmo vcmi p2 p2eb p1 scbranch w={c12_w} l={c12_l}
xbb13p s3p v1p cap_cmim w={cb13_w} l={cb13_l}
xbb13n s3n v1n cap_cmim w={cb13_w} l={cb13_l}
Cs2p s2p 0 1p
Cs2n s2n 0 1p
Cs3p s3p 0 1p
Cs3n s3n 0 1p
Rs2p s2p sums 100
Rs2n s2n sums 100
Rs3p s3p sums 100
Rs3n s3n sums 100

* HAND FIGURE FOR THE INPUT SEGMENT: INT1's DC gain from its input
Vkin kin_hand 0 {cin1/(cd1+c21)}

.ic v(s1p)=0.3 v(s1n)=0.3 v(v1p)=0.55 v(v1n)=0.55 v(xint1.cmc)=0.4
+ v(s2p)=0.3 v(s2n)=0.3 v(s3p)=0.3 v(s3n)=0.3 v(vcmo)=0.55 v(vcmi)=0.3
* reltol 2e-4 (the whole-core decks run at 1e-3). 1e-3 here took 2.5 min at tt against 4 and moved the steps
* by under 0.0005 mV, but stopped with "timestep too small" at ibias in one mismatch sample of six.
.options reltol=2e-4
.tran 0.5n 5530n uic
.save v(v1p) v(v1n) v(s1p) v(s1n) v(kin_hand) v(vcmo) v(p1b) v(p2b) v(xdac.x) v(xdac.y)

.control
run
let h0 = 0.49976
let vin_step = 10e-3
let dv = v(v1p) - v(v1n)
let cm = 0.5*(v(s1p) + v(s1n))

* READ EACH SEGMENT: output late in p1 of its last two clocks, summing-node cm over its last clock
compose last values 39 51 63 77 87 101 111 127 137
let vend = 0*last
let vbefore = 0*last
let cmend = 0*last
let i = 0
repeat 9
  let n = last[i]
  let ta = 10e-9 + 40e-9*n + 17e-9
  let tb = ta - 40e-9
  let tc = 10e-9 + 40e-9*n
  let td = tc + 40e-9
  meas tran va find dv at=ta
  meas tran vb find dv at=tb
  meas tran cma avg cm from=tc to=td
  let vend[i] = va
  let vbefore[i] = vb
  let cmend[i] = cma
  let i = i + 1
end

* INPUT SEGMENT AGAINST ITS HAND FIGURE
let gain_in = (vend[1] - vend[2])/vin_step
let gain_hand = v(kin_hand)[0]
let kin_ratio = gain_in/gain_hand
echo "info: INT1 gain from its input $&gain_in, by hand $&gain_hand, ratio $&kin_ratio"
if abs(kin_ratio - 1) > 0.03
  echo "error: INT1's gain from its input is off its hand figure by more than 3 %"
  quit 1
end

* CODE STEPS AT THE FILTER OUTPUT, IN MV
let mv = 1000*h0*vin_step/(vend[1] - vend[2])
let s01 = (vend[6] - vend[5])*mv
let s1516 = (vend[3] - vend[4])*mv
let s3132 = (vend[2] - vend[0])*mv
let s6263 = (vend[8] - vend[7])*mv
let span_lo = (vend[5] - vend[2])*mv
let span_hi = (vend[8] - vend[2])*mv
let mean_step = (vend[8] - vend[5])*mv/63
echo "info: steps 0-1 $&s01, 15-16 $&s1516, 31-32 $&s3132, 62-63 $&s6263 mV"
echo "info: code 0 at $&span_lo mV and code 63 at $&span_hi mV from code 32; mean step $&mean_step mV"

* SETTLING: the last clock of each segment moves the output by under 0.4 % of a step
let i = 0
repeat 9
  let creep = abs(vend[i] - vbefore[i])*mv
  echo "info: segment $&i last clock moved $&creep mV"
  if creep > 0.005
    echo "error: segment $&i has not settled"
    quit 1
  end
  let i = i + 1
end

let smin = s01
let smax = s01
foreach s s1516 s3132 s6263
  let smin = (smin + $s - abs(smin - $s))/2
  let smax = (smax + $s + abs(smax - $s))/2
end
echo "step_min_mv = $&smin"
echo "step_max_mv = $&smax"

* SUMMING-NODE COMMON MODE AT CODES 0 AND 63 AGAINST CODE 32
let cm32 = cmend[2]
let cm32b = cmend[1]
let cm0 = cmend[5]
let cm63 = cmend[8]
echo "info: summing-node cm $&cm32 V at code 32 ($&cm32b V in the input segment), $&cm0 V at 0, $&cm63 V at 63"
let d0 = 1000*abs(cm0 - cm32)
let d63 = 1000*abs(cm63 - cm32)
let shift = (d0 + d63 + abs(d0 - d63))/2
echo "cm_shift_mv = $&shift"

* SUMMING-NODE COMMON MODE AGAINST 0.30 V, LARGEST OVER THE CODES
let cmabs = 0
let i = 0
repeat 9
  let dist = 1000*abs(cmend[i] - 0.3)
  let cmabs = (cmabs + dist + abs(cmabs - dist))/2
  let i = i + 1
end
echo "cm_abs_mv = $&cmabs"

* GATE VOLTAGES OF THE BOOSTED BOTTOM-PLATE SWITCHES
let g1 = abs(v(p1b) - v(xdac.x))
let g2 = abs(v(p2b) - v(xdac.y))
let g3 = abs(v(p1b) - v(vcmo))
let g4 = abs(v(p2b) - v(vcmo))
meas tran gp1 max g1 from=50n to=5530n
meas tran gp2 max g2 from=50n to=5530n
meas tran gp3 max g3 from=50n to=5530n
meas tran gp4 max g4 from=50n to=5530n
echo "info: peak gate voltage of xox $&gp1 V (x), $&gp3 V (vcmo); of xoy $&gp2 V (y), $&gp4 V (vcmo)"
.endc
.end
