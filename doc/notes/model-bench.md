# The real-number model and its bench

The model (model/ullscf_model.sv) runs the filter one half-step at a time: INT2 and INT4
transfer at the end of p1, INT1, INT3 and INT5 at the end of p2. Every voltage is
differential, and each integrator is its single-ended equivalent with summing node x, output
vo and feedback capacitor cf. Its amplifier holds x = g(vo), a fifth-order polynomial fitted to
the OTA's DC sweep, so g0 is the summing-node voltage at zero output (minus the input offset)
and g1 is 1/A at zero swing; the higher terms carry the fall of gain with swing. Charge on each
summing node is conserved across every half-step: a branch brings -c s u (source u, sign s) and
leaves with c x, a bridge carries c (x + s v) all the time, and the trim DAC adds its measured
charge to INT1's node in p2. INT1, INT3 and INT5 are joined by their bridges and solved together
by Gauss-Seidel to 1 pV. The comparator decides q = s (vout - th) > 0 with the threshold th and
sign s of the swap state. The real rtl/ullscf_cal.sv runs the calibration.

The model leaves out the switches' own nonlinearity and charge injection, the summing nodes'
parasitic capacitance, incomplete settling within a phase, and noise. Its THD is therefore the
OTAs' DC curves alone (-105 to -119 dBc) and says nothing about the transistor THD (-79 to
-89 dBc).

## Block runs

tools/model_bench.py runs four decks at the row's corner and sample, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, about 35 s in all on one thread:

| deck | what it measures | time at ss_cold |
|---|---|---|
| model_ota | five OTAs with their CMFBs and one bias, DC sweep of the output from -0.45 to 0.45 V | 1 s |
| model_caps | every ladder capacitor, both sides, each INT1 unit its own instance, AC at 1 MHz | 0.3 s |
| model_dac | the core's own `xdac`, `xphase` and decoupling lines, 14 codes, 3 clocks each | 15 s |
| model_comp_sign, model_comp_threshold | benches/comp.sp at +-20 mV and benches/compos.sp, both through the core's swap network | 18 s |

The DAC's bit weights are taken rising from code 0 and falling from 63 and averaged; they
differed by 0.3 to 5.8 % of an LSB over the 30 samples at ss_cold.

## Failures on the way

- **The DAC's charge read 0.9 fC apart between tolerances.** The first deck integrated the
  currents of the sources that hold INT1's summing nodes (.meas integ). Between reltol 1e-4
  and 1e-5 the charge a clock moved by 0.9 fC, an LSB, because the spikes of each switching
  edge fall between time points. The charge is now counted on a 10 pF bench capacitor by a
  current source that copies the two sources' currents, so that ngspice integrates it as it
  integrates the circuit's own charges. The charges then agreed within 0.001 fC between 1e-4
  and 1e-5, and within 0.002 fC at 1e-3, where the deck runs in 13 s instead of 35 s.
- **One OTA sweep started latched.** At ss_cold sample 10 the sweep's first point, at
  -0.45 V, found every output at a rail (x near 56 mV), and the fit's residual reached 1.5 mV
  and the model's THD -54 dBc. Each half of the sweep now starts from zero output, where the
  nodesets hold, and an output more than 20 mV from its target stops the bench.
- **Operating points that did not converge.** With mismatch at ss_cold the operating point of
  the comparator deck failed at vcmo (3 of 30 samples), and so did the DAC deck's once vcmo and
  vcmi were crossed (2 of 30). Both decks place the phase generator. The sign deck now takes p1e
  from a kit buffer, as compos.sp does, and both transient decks add rshunt = 1e12 ohm, which
  let the failing samples run. The whole-core decks have no mismatch and have not shown it.
  This is the same node at which the points study saw every deck stop with a clock that has no
  breakpoints (core-time-points.md).

## Checks against other sources

- tests/test_model_bench.py holds the ideal model (g1 = 1e-9) to the ladder table's response
  within 0.05 dB at 200 kHz, 1.25, 2.125 and 3 MHz, its low-frequency gain with 40 dB
  amplifiers to the DC charge balance within 0.01 dB, and the output offsets of INT1 and INT5
  to the ladder's offset gain and the charge balance.
- At ss_cold the model's output moved from -20.98 to -10.40 mV between decisions 2 and 3, a
  step of 10.58 mV against the transistors' 10.33 mV (top.step2_mv in the CI of e8a7f9f).
- The model's passband gain at tt is -6.111 dB against the transistors' -6.132 dB, and its
  rejection at 2.125 MHz is 0.49 to 0.71 dB above theirs (stopband.rej_agree_db, CI of 15b3d2c).
- The OTA offsets over the 30 samples at ss_cold spread with sigma 1.5 to 2.3 mV, against
  2.12 mV from otaos' 300 samples; the comparator's thresholds with sigma 2.3 to 2.4 mV.

The DAC deck loads the phase generator with comp.sp's fixed capacitors, not with the filter's
own switch gates, and the sign deck takes p1e from a kit buffer; the charge a clock and the
decision's sign do not depend on the edges' speed, but the timing is not the core's.
- The DAC's LSB reads 1.07 fC at tt and 1.13 to 1.23 fC at ss_cold (wcs capacitors), against
  1.02 fC from the plan's 1.25 mV step.

tools/ladder.py prints an offset gain of 0.054 for INT5, while the charge balance and the model
give 1.054. The script adds the offset to INT5's output once, but the damping branch samples
that output with the offset in it. The printed table is not used by any bench.

## The crossed-DAC fault

With vcmo and vcmi crossed on the DAC every weight changes sign, and each search runs away from
the code that would cancel the offset. At zero offset search A runs to 63 and search B to 0, and
their mean is 32. At the corners without mismatch the offset is near zero (0.001 mV at tt), and
offset_after_cal passes with the fault in place. The fault is therefore aimed at
offset_after_cal_mc, where the offset before trim spans -6.6 to 8.9 mV over the 30 samples: in
the clean-clone CI of 15b3d2c the fault left 20 of them over 4 mV, up to 47 mV. The sequencer has no check that both searches ended at
opposite rails, so a crossed DAC is not flagged on silicon either (review D14).
