# ullscf datasheet

ullscf is a fully differential fifth-order elliptic low-pass switched-capacitor channel filter
in IHP SG13G2, for the I or Q baseband of a direct-conversion receiver. A 25 MHz clock gives a
1.25 MHz cutoff. The filter runs from one 1.2 V supply, has a -6 dB passband, and trims its own
output offset after enable with a 6-bit capacitor DAC, a StrongARM comparator and a
calibration sequencer in SystemVerilog (ullscf_cal). Every integrator samples at the 0.55 V
output common mode and moves both plates of its sampling capacitor to 0.3 V for transfer, so
that its PMOS input pair has headroom at 1.08 V.

```
          clk 25 MHz --> phasegen --> p1 p1e p2 p2e, boosted p1b p1eb p2b p2eb --> switches
 inp/inn -> [short mux] -> INT1 -> INT2 -> INT3 -> INT4 -> INT5 -> outp/outn -> ADC
  (cm 0.55)     ^           ^ <------+------+------+------+  ladder feedback       |
                |           |  bridging caps INT1-INT3, INT3-INT5: elliptic zeros   v
          short_in       trimdac (6 b) <-- trim[5:0] <-- ullscf_cal (SV) <-- q <-- swap --> strongarm
                                                           +--> swap, comp_en, cal_done
 ibias 20 uA --> bias --> every OTA;   vcmo 0.55 V and vcmi 0.3 V --> switches, CMFB, trimdac
```

The IP is two parts: the analog core `ullscf_core` (spice/ullscf_core.spice, with the xschem
symbol cells/ullscf_core.sym) and the sequencer `ullscf_cal` (rtl/ullscf_cal.sv). The user
connects the core's t0..t5, short_in, swap, comp_en and q to the sequencer's ports of the same
names.

## Pins

| pin | part | direction | function |
|---|---|---|---|
| vdd, vss | both | supply | 1.2 V supply |
| inp, inn | core | in | differential input, common mode 0.55 V, 0.8 Vppd full scale |
| outp, outn | core | out | differential output, common mode 0.55 V, held through p1 (clk high); sample it at the end of p1 |
| clk | both | in | 25 MHz, duty 50 +- 2 %; high is p1 |
| vcmo, vcmi | core | in | 0.55 V and 0.3 V references; decoupled on chip with 10 pF each |
| ibias | core | in | 20 uA reference current into the pin |
| en | ullscf_cal | in | low holds the sequencer in reset with trim = 32; its rise starts calibration |
| cal_done | ullscf_cal | out | high once the averaged code is applied and the input released |
| trim[5:0] / t0..t5 | both | out / in | the code in use (32: no trim) |
| short_in, swap, comp_en, q | both | | between the core and the sequencer |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| supply vdd | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| clock | | 25 MHz, 48 to 52 % duty | |
| input, differential | | | 0.8 Vppd |
| output load (benches) | | 0.5 pF a side, sampled in p1 | |
| vcmo, vcmi source (benches) | | 0.55 V and 0.3 V, each driven through 50 ohm; both pins carry a DC current, so a resistor divider will not hold them | |
| ibias | | 20 uA | |

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff,
1.32 V, 85 C, bcs passives). Short benches also run each corner at -40 and 85 C.

## Characteristics

Min, Typ and Max are taken over tt, ss_cold and ff_hot; Typ is tt. A short bench's figure at a
corner is the worse of its -40 and 85 C runs, as in the README. "Extracted" means the
whole core with int1's C-only extraction and the other blocks from their xschem netlists with
estimated wire loads; "schematic" means the block's xschem netlists; "model" means
model/ullscf_model.sv with block parameters that its bench measured at that corner. Every
figure is from `signoff run signoff/ullscf.toml` in the clean-clone CI run named at the end.

| characteristic (figure) | limit | min | typ | max | source |
|---|---|---|---|---|---|
| passband gain at 200 kHz (tone.gain_db) | -6.5 to -5.5 dB | -6.159 | -6.132 | -6.115 | tone, extracted |
| droop at 1.25 MHz (stopband.droop_db) | <= 1 dB | 0.217 | 0.217 | 0.246 | stopband, extracted |
| rejection at 2.125 MHz (stopband.rej_2125k_db) | >= 40 dB | 58.24 | 58.39 | 58.53 | stopband, extracted |
| rejection at 3 MHz (stopband.rej_3m_db) | >= 40 dB | 69.95 | 70.15 | 70.31 | stopband, extracted |
| THD, 0.8 Vppd, 200 kHz, two periods (tone.thd_db) | <= -50 dBc | -88.6 | -88.1 | -78.8 | tone, extracted |
| analog power at tt (tone.power_mw) | <= 13 mW | | 7.87 | | tone, extracted |
| offset after calibration (model.offset_after_mv) | <= 4 mV | 0.0002 | 0.0003 | 0.0003 | model |
| offset after calibration, 30 samples at ss_cold | <= 4 mV | 0.047 | | 1.318 | model |
| offset before trim, 30 samples at ss_cold (model.offset_before_mv) | reported | -6.59 | | 8.87 | model |
| cycles from en to cal_done (model.cal_cycles) | <= 1600 | 1317 | 1317 | 1317 | model (the RTL's fixed schedule) |
| model THD (model.thd_db, stretch) | <= -60 dBc | -118.7 | -115.5 | -105.0 | model: the OTAs' DC curves only |
| model less transistors, rejection at 2.125 MHz (stopband.rej_agree_db) | <= 1.5 dB | 0.49 | 0.60 | 0.71 | stopband and model |
| output step after decision 2 (top.step2_mv) | 7.5 to 12.5 mV | 10.36 | 10.44 | 10.51 | top, extracted, with ullscf_cal in Icarus |
| common-mode start-up (startup.cm_settle_us) | <= 5 us | 0.09 | 0.13 | 0.13 | startup, extracted |
| switch settling (switch.settle_pct) | <= 0.1 % | 0.029 | 0.034 | 0.039 | switch, schematic |
| switch oxide (switch.vgs_peak_v) | <= 1.55 V | 1.30 | 1.40 | 1.51 | switch, schematic |
| differential phase margin (stb.pm_diff_deg) | >= 55 deg | 80.9 | 81.8 | 81.8 | stb, schematic |
| common-mode phase margin (stb.pm_cm_deg) | >= 45 deg | 58.1 | 60.7 | 61.7 | stb, schematic |
| OTA open-loop phase margin (ota.ota_pm_deg) | >= 55 deg | 58.0 | 61.1 | 61.3 | ota, schematic |
| trim DAC step (dac.step_min_mv to step_max_mv) | 1.25 to 1.40 mV | 1.291 | 1.296 | 1.309 | dac, extracted int1 |
| INT1 summing-node cm from 0.30 V (dac.cm_abs_mv, project row) | <= 20 mV | 18.2 | 21.7 | 22.8 | dac, extracted int1: missed at tt and ff_hot |
| comparator threshold, 30 samples at ss_cold (compos.comp_offset_mv) | <= 10 mV | | | 5.19 | compos, schematic |
| swap residual, 30 samples at ss_cold and ff_hot (compos.swap_residual_mv) | <= 1.25 mV | | | 0.50 | compos, schematic |
| output noise 0 to 1.25 MHz, an estimate (noise.out_uvrms) | reported | 278.1 | 340.1 | 401.2 | noise, schematic, INT1 from its cells |
| dynamic range at 0.8 Vppd, from that estimate (noise.dr_db) | reported | 56.96 | 58.40 | 60.15 | noise, schematic, INT1 from its cells |
| sequencer setup, hold slack, slow and fast, 5 % derate | >= 0 ns | | 7.512, 0.090 | | flow (ORFS ihp-sg13g2) |

The droop, rejection and gain of the transistors sit within 0.9 dB of the quantised ladder
table (-6.08 dB, 59.1 and 71.4 dB). The model's transistor parameters come from its own block
runs: at tt its gain reads -6.111 dB and its rejection at 2.125 MHz 58.99 dB.

![response](plots/response.png)

The model's THD holds only the fall of the OTAs' gain with swing. The transistor THD, with the
switches and the sampling in it, is 26 to 30 dB higher at each corner. Harmonics at -80 dBc are 20 uV, near the
10 to 17 uV by which the sampled output moves with the simulator's tolerance, so the
transistor THD below that level is not resolved. The spectrum below also shows the circuit's
own departure from the ladder ringing down near 1.25 MHz at -91 dBc.

![spectrum](plots/spectrum.png)

## Calibration

1. en rises. After two clock edges (the enable synchroniser) short_in rises: INT1 samples vcmo
   in place of the input, and trim is 32.
2. W0 = 150 cycles later, search A (swap low) takes six decisions from code 32, each after
   W = 96 idle cycles with one comp_en strobe; the comparator decides at the fall of p1e.
3. swap rises, and search B takes six decisions in the same way with the comparator's inputs
   exchanged.
4. The code becomes round((A + B) / 2), a half rounded up, short_in falls with swap, and
   cal_done rises 1317 cycles after en (52.7 us).

A comparator offset c reads as a threshold -c on the output in search A and +c in search B,
so the mean of the two codes cancels it. What it leaves is the swap residual (compos bench),
under 1.25 mV. The DAC spans -40 to +38.75 mV at the output in 1.25 to 1.40 mV steps. An output
offset beyond that span saturates the code at 0 or 63, and cal_done still rises.

![calibration](plots/calibration.png)

## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate: a .noise run of
each integrator's network held in each phase, plus kT/C of every sampling capacitor, referred
to the output and integrated from 0 to 1.25 MHz (doc/notes/noise-estimate.md). Each
integrator's noise is the charge through its branches in its transfer phase (design review D9),
and each spectrum goes through the ladder at the frequency where it lands once sampled. A
one-branch case of known answer holds the method (2kT Cs within 1 %). Below 1 kHz nothing is
simulated; flicker noise continued there as 1/f to 1 Hz would add about 12 % at typical.

## Layout

int1 (OTA, CMFB, switches, short mux and capacitor array) is drawn by layout/int1.tcl: 485 by
141 um, 0.068 mm^2 (int1.area_um2 = 68137 in the CI run). The right-plate switches stand in a band
beside the capacitor array, with the right plates and summing nodes on straps over it. The input
pair is a common-centroid cross-coupled quad, the mirrors interdigitated, the capacitor array in common
centroid with a dummy ring. DRC (the kit's KLayout deck) is clean and LVS (Magic and netgen)
matches (signoff/int1.toml, SIGNOFF PASS). The other blocks are schematic with estimated wire
loads.

![int1 layout](int1_layout.png)

## Not met or not built

signoff/pending lists each item with its figures. In short:
- Run cost: the CI takes longer and more CPU-minutes than the plan's budget.
- stb_op_agreement: stb's held operating point lies 2.5 to 4.6 mV from its transient, against a
  2 mV project row.
- int1's drawn summing nodes sit 18 to 23 mV above 0.30 V on the redrawn extraction (28 to
  44 mV on the first drawing, review D8), against 20 mV (row dac_summing_cm), and its right
  plates carry 53 to 68 fF against 30; stb and noise do not yet place the extraction (stb's
  loop probes sit inside int1; doc/notes/stb-real-loop.md, doc/notes/noise-estimate.md).
- stb_op_inputs: with the right plates of INT2 to INT5 at the plan's 10 fF, stb's summing nodes
  sit 21.8 to 23.0 mV from 0.30 V, against 20 mV.
- The comparator's swap residual has little margin at some crossings, the DAC's step spread
  over mismatch has no row yet, int1's bootstrap nodes run in its shared wiring channel, and the
  whole-core benches were not run at the corner crossings.
- The sequencer does not flag a calibration whose two searches end at opposite rails (review
  D14).

The plots are generated by tools/plots.py from the CI run's folders; the figures above name
their bench. Figures: the clean-clone CI run of commit 15b3d2c (README, Results); the clean-clone CI run of
commit 22569a6, after the ladder's prototype was synthesised in place of fitted (no capacitor
changed), printed the same figures.
