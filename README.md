# ullscf

ullscf is a fully differential fifth-order elliptic low-pass switched-capacitor channel filter
in IHP SG13G2, for the I or Q baseband of a direct-conversion receiver. It gives a 1.25 MHz
cutoff from a 25 MHz clock, runs on one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) with a
-6 dB passband, and trims its own output offset at enable with a 6-bit capacitor DAC and a
StrongARM comparator run by a SAR search in SystemVerilog.

Every integrator samples at the 0.55 V output common mode and moves both plates of its
sampling capacitor to 0.3 V for transfer, so that a PMOS input pair works at 1.2 V. Every
switch on a 0.55 V node is an NMOS whose gate is driven above the supply.

```
          clk 25 MHz --> phasegen --> p1 p1e p2 p2e, boosted p1b p1eb p2b p2eb --> switches
 inp/inn -> [short mux] -> INT1 -> INT2 -> INT3 -> INT4 -> INT5 -> outp/outn -> ADC
  (cm 0.55)     ^           ^ <------+------+------+------+  ladder feedback       |
                |           |  bridging caps INT1-INT3, INT3-INT5: elliptic zeros   v
          short_in       trimdac (6 b) <-- trim[5:0] <-- ullscf_cal (SV) <-- q <-- swap --> strongarm
                                                           +--> swap, comp_en, cal_done
 ibias 20 uA --> bias --> every OTA;   vcmo 0.55 V and vcmi 0.3 V --> switches, CMFB, trimdac
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions,
a Min/Typ/Max table of every row, the calibration sequence and the plots (response, output
spectrum, calibration trace, int1 layout). Every leaf cell and the core have xschem symbols
(cells/*.sym); the leaf schematics are drawn with wires and carry operating points at tt.

Figures on the transistor netlists (leaf cells from xschem with estimated wire loads, int1 from
its C-only extraction in every whole-core bench, SPICE levels above), at the specification's corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs
passives). Short benches also run each corner at -40 and 85 C; their column gives the worst.
"CI" is `signoff run signoff/ullscf.toml` in a clean-clone run of .ci/run (empty HOME) on
commit 15b3d2c, started 01:52 on 2026-12-25 (59.5 minutes on 8 cores; every whole-core deck at
reltol 1e-3; tone and stopband from the ladder's steady state). Later commits changed
documents, the plots, signoff/pending's wording and the way tools/ladder.py finds the prototype
(no capacitor changed); the clean-clone CI run of 22569a6 printed the same figures.

| row (figure) | limit | tt | ss_cold | ff_hot | bench, netlist, run |
|---|---|---|---|---|---|
| passband gain (tone.gain_db) | -6.5 to -5.5 dB | -6.132 | -6.159 | -6.115 | tone, extracted int1, CI; quantised ladder -6.08 |
| THD, 0.8 Vppd, 200 kHz, two periods (tone.thd_db) | <= -50 dBc | -88.1 | -88.6 | -78.8 | tone, CI |
| gain of the tone's two periods apart (tone.period_shift_db, project row) | <= 0.035 dB | 0.0000 | 0.0001 | 0.0002 | tone, CI |
| analog power (tone.power_mw) | <= 13 mW at tt | 7.87 | (3.81) | (12.69) | tone, CI |
| droop at 1.25 MHz (stopband.droop_db) | <= 1 dB | 0.22 | 0.25 | 0.22 | stopband, extracted int1, CI |
| rejection at 2.125 MHz (stopband.rej_2125k_db) | >= 40 dB | 58.4 | 58.2 | 58.5 | stopband, CI; quantised ladder 59.1 |
| rejection at 3 MHz (stopband.rej_3m_db) | >= 40 dB | 70.1 | 70.0 | 70.3 | stopband, CI; quantised ladder 71.4 |
| stopband windows from 4 and 5 us (stopband.window_shift_db, project row) | <= 0.2 dB | 0.019 | 0.038 | 0.032 | stopband, CI |
| model less transistors, rejection at 2.125 MHz (stopband.rej_agree_db) | <= 1.5 dB | 0.60 | 0.71 | 0.49 | stopband: transistors (extracted int1) and the model at the same corner, CI |
| output step after decision 2 (top.step2_mv) | 7.5 to 12.5 mV | 10.44 | 10.36 | 10.51 | top, CI |
| early comparator strobes (top.early_strobes, project row) | 0 | 0 | 0 | 0 | top, CI |
| common-mode start-up (startup.cm_settle_us) | <= 5 us | 0.13 | 0.09 | 0.13 | startup, CI |
| switch settling (switch.settle_pct) | <= 0.1 % | 0.034 | 0.039 | 0.029 | switch, schematic, CI |
| switch oxide (switch.vgs_peak_v, project row) | <= 1.55 V | 1.40 | 1.30 | 1.51 | as above |
| OTA open-loop phase margin, -40 and 85 C (ota.ota_pm_deg, project row) | >= 55 deg | 61.1 | 61.3 | 58.0 | ota, schematic, CI; the Miller fault's row |
| differential phase margin (stb.pm_diff_deg) | >= 55 deg | 81.8 | 81.3 | 80.9 | stb, schematic, CI |
| common-mode phase margin (stb.pm_cm_deg) | >= 45 deg | 60.7 | 61.7 | 58.1 | stb, CI |
| stb summing nodes from 0.30 V (stb.op_sum_dev_mv, project row) | <= 20 mV | 21.8 (missed) | 23.0 (missed) | 22.9 (missed) | stb, CI; right plates of INT2 to INT5 at 10 fF; on signoff/pending |
| stb outputs from 0.55 V (stb.op_out_dev_mv, project row) | <= 10 mV | 4.4 | 6.8 | 6.3 | stb, CI |
| stb held point against its transient (stb.op_tran_diff_mv, project row) | <= 2 mV | 4.00 (missed) | 4.59 (missed) | 3.21 (missed) | stb, CI; on signoff/pending (review X6) |
| comparator polarity, early strobes (comp, project rows) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | comp, schematic, CI |
| comparator threshold, 30 samples (compos.comp_offset_mv, project row) | <= 10 mV | | 5.19 | | compos, schematic, CI, seeds 1 to 30 |
| swap residual, 30 samples (compos.swap_residual_mv, project row) | <= 1.25 mV | | 0.38 | 0.50 | compos, CI (see below) |
| OTA input offset, 30 samples (otaos.ota_abs_offset_mv, project row) | <= 6 mV | | 3.00 | | otaos, CI; 300 samples outside CI: sigma 2.12 mV |
| trim DAC step (dac.step_min_mv, dac.step_max_mv, project rows) | 1.25 to 1.40 mV | 1.296 to 1.302 | 1.291 to 1.297 | 1.301 to 1.309 | dac, extracted int1, CI |
| INT1 summing-node cm, codes 0 and 63 (dac.cm_shift_mv, project row) | <= 5 mV | 0.42 | 0.40 | 0.33 | as above |
| INT1 summing-node cm from 0.30 V (dac.cm_abs_mv, project row) | <= 20 mV | 21.7 (missed) | 18.2 | 22.8 (missed) | as above; on signoff/pending (review D8) |
| INT1 DC gain (int1.int1_dc_gain, signoff/int1.toml) | 1.0931 to 1.1377 | 1.1106 | 1.1115 | 1.1092 | int1, extracted, CI: SIGNOFF PASS |
| calibration logic bench (logic.failures) | 0 failures | 0 | | | logic (Icarus, behavioural filter output and comparator, 27 cases, codes checked exactly), CI |
| outputs unknown after reset (logic.reset_unknown) | 0 | 0 | | | logic (Icarus), CI |
| ullscf_cal setup and hold slack, slow and fast, 5 % derate (flow.setup_slack_ns, flow.hold_slack_ns) | >= 0 ns | 7.512, 0.090 | | | flow (ORFS ihp-sg13g2, routed, extracted parasitics), CI |
| routing violations (flow.drc_violations) | 0 | 0 | | | flow, CI |
| output noise, 0 to 1.25 MHz, an estimate (noise.out_uvrms) | reported | 340.1 | 278.1 | 401.2 | noise (.noise of the charge through each island's branches plus kT/C, schematic, INT1 from its cells), CI; doc/notes/noise-estimate.md |
| offset after calibration (model.offset_after_mv) | <= 4 mV | 0.0003 | 0.0002 | 0.0002 | model (block runs at the corner), CI |
| offset after calibration, 30 samples (model.offset_after_mv) | <= 4 mV | | 1.318 | | model, CI, seeds 1 to 30; 0.047 to 1.318 |
| offset before trim, 30 samples (model.offset_before_mv) | reported | | -6.59 to 8.87 | | model, CI |
| cycles from en to cal_done (model.cal_cycles) | <= 1600 | 1317 | 1317 | 1317 | model with rtl/ullscf_cal.sv, CI |
| model THD (model.thd_db, stretch) | <= -60 dBc | -115.5 | -118.7 | -105.0 | model, CI: the OTAs' DC curves only |

Every planted fault was caught in that CI: the Miller cut on ota_phase_margin, the crossed DAC
references on offset_after_cal_mc (aimed there because the corners carry no offset for a crossed
DAC to leave, doc/notes/model-bench.md), search B unswapped on logic_bench, and the crossed input
finger on lvs (signoff/int1.toml).

Against the CI of e8a7f9f, int1 is redrawn (right-plate switches beside the array, right plates
and summing nodes on straps over it, doc/notes/int1-layout.md) and the right plates of INT2 to
INT5 carry 10 fF in place of 3 (doc/notes/int25-right-plate-estimate.md). Gain and rejection
moved by at most 0.1 dB and THD by up to 9 dB, all far inside their rows. Harmonics at -80 dBc
are 20 uV, near the 10 to 17 uV by which the sampled output moves with the simulator's
tolerance (doc/notes/core-time-points.md), so THD below that level is not resolved. The redrawn
leaf schematics write the same devices in another order, and the kit draws mismatch by instance
in netlist order, so the seeded samples of compos and otaos are other draws than before: the
swap residual reads 0.38 and 0.50 mV (1.06 and 0.81 before) and the OTA offset 3.00 mV (5.59
before) over the same seeds. The stb and noise benches build INT1 from its cells, not from the
extraction (int1_extracted_core on signoff/pending).

Power at ss_cold and ff_hot is printed by the same bench; its row holds at tt only. The OTA on
its own (benches/ota.sp, 2 pF a side, open loop; the margin is 180 deg plus the phase at the
unity-gain frequency, as with unity feedback). Its phase margin at -40 and 85 C is project row
ota_phase_margin (at least 55 deg, the plan's differential budget for the OTA). The -40 and 85 C
lines are the CI's figures (the same as `signoff sim signoff/ullscf.toml ota` gave before it);
the 27 C line is from `--corner tt --at temp=27`:

| ota bench | DC gain (dB) | GBW (MHz) | phase margin (deg) | current with its bias share (mA) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 65.2 | 232.5 | 65.7 | 1.25 |
| tt, -40 C | 67.9 | 269.8 | 61.1 | 1.01 |
| tt, 85 C | 62.4 | 204.5 | 67.3 | 1.43 |
| ss, 1.08 V, -40 C | 68.0 | 210.5 | 61.3 | 0.66 |
| ss, 1.08 V, 85 C | 62.5 | 167.7 | 68.4 | 1.01 |
| ff, 1.32 V, -40 C | 68.2 | 328.6 | 58.0 | 1.38 |
| ff, 1.32 V, 85 C | 61.7 | 243.2 | 63.9 | 1.85 |

The GBW at ss, 85 C (167.7 MHz) is under the plan's 200 MHz, and the current at ff, 85 C is
over its 1.6 mA, which the plan sets at tt. The comparator resolves a 2 mV input in 0.65 ns at
tt and 1.0 ns at ss_cold (comp bench).

INT1 is drawn (layout/int1.tcl, doc/notes/int1-layout.md), and `signoff/ullscf.toml` now
simulates its C-only extraction in every bench that holds it. `signoff run signoff/int1.toml` (SIGNOFF PASS in the CI run of 15b3d2c beside the other
configuration; alone it took 13.3 minutes on the redrawn int1) gives:

| row (figure) | limit | tt | ss_cold | ff_hot | bench, netlist |
|---|---|---|---|---|---|
| INT1 DC gain (int1.dc_gain, project row) | 1.0931 to 1.1377 | 1.1106 | 1.1115 | 1.1092 | int1, extracted int1 (redrawn), CI of 15b3d2c |
| DRC, kit's KLayout deck | 0 errors | 0 | | | layout/int1.tcl |
| LVS, Magic and netgen | match | match | | | layout/int1.tcl |

The row's centre is cin1/cd1 = 29/26 = 1.1154 from the ladder table; the output offset in
the same runs is -0.84 to -1.07 mV (+2.0 to +2.5 mV on the first drawing). The redrawn int1
(485 x 141 um) has 53 to 68 fF on each right plate (96 to 124 before), 145 to 146 fF on each
summing node (172 before) and 279 to 281 fF on each output (doc/notes/int1-layout.md, figures
from the helper runs named there). The planted crossed input-pair finger
(tests/faults/int1_crossed_finger.patch) fails lvs.

![int1 layout](doc/int1_layout.png)

Only `SIGNOFF PASS` from `signoff run` is signed off. The configuration ends SIGNOFF OPEN
while anything stands on [signoff/pending](signoff/pending), which lists every row not met
and every part of the specification not built yet.

## Getting started

The project needs, on the machine: `signoff` (the sign-off command, required), ngspice 45
with the XSPICE code models, xschem, Magic, KLayout, Icarus Verilog, OpenROAD and Yosys with
OpenROAD-flow-scripts (`$FLOW_HOME`, default /opt/orfs/flow, for the logic's flow bench), GNU make,
Python 3.11 with pip, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the Python packages of
`requirements.txt` (NumPy, SciPy, pytest, Matplotlib for the datasheet's plots) and checks the
rest; `make` and `make check` install them too (`make deps`).

```
make          # the filter at typical: netlists, logic, then the tone bench on the whole core
make check    # the tests, signoff run on every configuration, and signoff/pending
```

`make` installs the Python packages, writes the netlists, the logic and int1's layout, then prints the tone bench's gain, THD and power after about 20 to 45 minutes on one thread
(the 12.04 us record of the same deck took 18 minutes at tt by hand with four other runs on the
machine; the 11.04 us record took 25.2 minutes at tt in the clean-clone CI of 15b3d2c, nine runs
sharing eight cores); its
deck, log and figures are left in `build/signoff/ullscf.sim.tone/`. `make check` is what CI runs (`.ci/run`).

## Blocks

| block | kind | file | what it is |
|---|---|---|---|
| ota | xschem leaf | cells/ota.sch | two-stage Miller OTA, folded PMOS input pair (L = 0.5 um), input cm 0.3 V, output cm 0.55 V |
| cmfb | xschem leaf | cells/cmfb.sch | switched-capacitor common-mode feedback, on the boosted phases |
| bias | xschem leaf | cells/bias.sch | mirrors the 20 uA reference to every OTA and CMFB |
| sw_n | xschem leaf | cells/sw_n.sch | plain NMOS switch, for 0.3 V nodes and, on a boosted phase, for fixed 0.55 V nodes |
| sw_boot | xschem leaf | cells/sw_boot.sch | constant-VGS bootstrapped NMOS switch, where the signal passes; 14 um bootstrap cap for the wiring of a drawn integrator (doc/notes/sw-boot-node-wiring.md) |
| sw_swap | xschem leaf | cells/sw_swap.sch | the same switch with a 10 um bootstrap cap, for the comparator's input swap, where its boosted nodes stay local |
| phasegen | xschem leaf | cells/phasegen.sch | non-overlapping p1, p2, early p1e, p2e and their boosted copies |
| trimdac | xschem leaf | cells/trimdac.sch | 6-bit DAC into INT1 of opposite-swing 2.13 fF half units: INT1's summing-node common mode does not move with the code, 1.30 to 1.33 mV a code at the output, code 32 = 0 |
| strongarm | xschem leaf | cells/strongarm.sch | StrongARM latch with an output SR latch |
| scbranch | SPICE | spice/scbranch.spice | one switched-capacitor branch, both sides |
| int1..int5 | SPICE | spice/int1.spice .. int5.spice | one integrator each; int1 holds the input short mux and the DAC input |
| int1 layout | Magic Tcl | layout/int1.tcl | int1 drawn: OTA, CMFB, switches, logic, unit capacitor array in common centroid with a vss dummy ring; its column order from tools/int1_cap_order.py (doc/notes/int1-layout.md) |
| int1 dummies | SPICE | spice/int1_dummies.spice | the layout's dummy transistors and units, put into int1's LVS netlist by `make layout`, not simulated |
| compsel | SPICE | spice/compsel.spice | comparator section: input swap, strobe NOR3(p1e, comp_enn, clk), strongarm; used by the core and the comp benches |
| ullscf_core | SPICE | spice/ullscf_core.spice | phasegen, bias, five integrators, trimdac, comparator with its input swap, decoupling |
| ullscf_cal | SystemVerilog | rtl/ullscf_cal.sv | calibration sequencer: short, two SAR searches, average |
| ullscf_cal testbenches | SystemVerilog | tests/logic/cal_bench.sv, tests/logic/cal_reset.sv | self-checking bench (27 cases, behavioural filter output and comparator, the expected code from the bench's own two successive approximations, checked exactly) and reset test, run by tools/logic_bench.py as bench logic |
| model | SystemVerilog | model/ullscf_model.sv, model/ullscf_model_tb.sv | real-number model: each integrator's charge equation with its OTA's measured DC curve (finite gain, its fall with swing, offset), the measured capacitors, the DAC's six bit weights and the comparator's threshold and sign in each swap state; runs the calibration with rtl/ullscf_cal.sv (doc/notes/model-bench.md) |
| model bench | Python and SPICE | tools/model_bench.py | the model's block runs at the row's corner and sample, then the model (bench model) |
| ullscf_cal flow | ORFS script | flow/run.sh | ullscf_cal placed and routed on sg13g2_stdcell, timed at slow and fast with a 5 % derate (doc/notes/flow-ullscf-cal.md) |
| noise estimate | SPICE and Python | benches/noise.sp, tools/noise.py | .noise of the charge through each summing island's branches in its transfer phase plus kT/C, referred to the output, each spectrum sampled once a clock (doc/notes/noise-estimate.md) |
| bench networks | SPICE | benches/networks.spice | the five held integrator networks, shared by the stb and noise decks (doc/notes/stb-real-loop.md) |

### Ports of ullscf_core

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply for the core and the logic |
| inp, inn | in | differential input, common mode 0.55 V, 0.8 Vppd full scale |
| outp, outn | out | differential output, common mode 0.55 V, held through p1 |
| clk | in | 25 MHz, duty 50 +- 2 %; high is p1 |
| vcmo, vcmi | in | 0.55 V and 0.3 V references, decoupled on chip |
| ibias | in | 20 uA reference current, into the pin |
| t0..t5 | in | trim code from ullscf_cal |
| short_in | in | high: INT1 samples vcmo instead of the input |
| swap | in | high: the comparator's inputs are exchanged |
| comp_en | in | high for one cycle: the comparator is strobed when p1e falls |
| q | out | comparator decision, 1 when its inp (outp while swap is low) is above its inn |

### Ports of ullscf_cal

| port | direction | function |
|---|---|---|
| clk | in | the filter clock; every register on its rising edge |
| en | in | low holds the logic in reset with trim = 32; its rise starts calibration |
| q | in | comparator decision; the logic inverts it while swap is high |
| trim[5:0] | out | code in use (32 = no trim) |
| short_in, swap, comp_en | out | to the core, as above |
| cal_done | out | high once the averaged code is applied and the input released |

Parameters: W0 = 150 cycles of settling after enable, W = 96 cycles before each decision.

## The ladder

`tools/ladder.py` synthesises the doubly terminated RLC prototype by Darlington's method, with
no fit (5th-order elliptic, 0.2 dB ripple, 50 dB stopband, prewarped for the bilinear transform
at 25 MHz; doc/notes/ladder-host-digits.md) and writes its charge equations
as LDI integrators: INT1, 3 and 5 transfer in p2, INT2 and 4 in p1, with the bilinear
correction carried by the terminations and the bridging capacitors C2 + 1/(4 L2) and
C4 + 1/(4 L4) (the bilinear-LDI ladder of Lee and Chang, "Switched-capacitor filters using
the LDI and bilinear transforms", as used in "Design of a Switched-Capacitor Filter for a
Mobile Telephone Receiver", section III). The integrators' low-voltage sampling follows "A
1.2-V Wide-Band SC Filter for Wireless Communication Transceivers". It scales every
internal output to the input's peak swing, scales INT1's input to 100 trim DAC units (1.25 mV
a code at the output) and quantises each capacitor to whole 14 fF cap_cmim units, INT1's
input too (29 units, doc/notes/int1-input-cap-fringe.md). The capacitor table it writes,
`spice/ladder_caps.spice` and `spice/ladder_table.json`, is generated and committed; `make
ladder` writes it again. The single input branch samples once a clock, so the response is the
bilinear one divided by cos(pi f / fs): 0.3 dB less rejection at 2.125 MHz.

## Benches

| bench | file | what it runs |
|---|---|---|
| tone | benches/tone.sp | whole core, trim 32, 0.8 Vppd at 200 kHz from the ladder's steady state, 1 us to settle and two coherent periods (250 clocks), 11.04 us in all; each period alone for period_shift_db |
| stopband | benches/stopband.sp, tools/stopband_bench.py | whole core, 0.1 Vppd at 200 kHz and 1.25 MHz, 0.4 Vppd at 2.125 and 3 MHz from the ladder's steady state; windows of 150 clocks from 4 and 5 us, figures from the later, their change as window_shift_db; 11.1 us in all. A command bench: the deck written out as signoff writes a deck, then the model bench's block runs and the model with the same tones, for rej_agree_db |
| model | tools/model_bench.py | five OTAs with CMFB and bias (DC sweep), every ladder capacitor (AC), the core's trim DAC line with phasegen (charge a clock at 14 codes), comp.sp at +-20 mV and compos.sp through the core's swap network; then the model: calibration from en and a 0.8 Vppd 200 kHz record; about 35 s a sample |
| top | benches/top.sp | whole core and ullscf_cal (d_cosim, Icarus) from en rising, a 200 kHz tone on the inputs, to decision 3 |
| startup | benches/startup.sp | whole core, supply, references and bias ramped over 1 us, clock running |
| int1 | benches/int1.sp | int1 alone with its real phases and its next stage's load, +-0.2 V differential DC input, 64 clocks |
| switch | benches/switch.sp | the largest sampling branch with its real phases, 0.8 V differential step |
| stb | benches/stb.sp | Tian's loop gain of all five integrators in both phases, differential and common mode, each on its own network of real cells (branches, trim DAC, ADC on INT5 in p1), held at the operating point of a 14-clock transient of that network, which is checked (doc/notes/stb-real-loop.md) |
| comp | benches/comp.sp | compsel with phasegen and logic-timed comp_en and swap, +-2 mV at swap 0 and 1; strobes before p1e falls |
| compos | benches/compos.sp | compsel with comp_en as ullscf_cal drives it (one decision cycle after 3 idle ones) and the calibration's successive approximation in both swap states (8 to 0.0625 mV): comparator threshold and what the swap average leaves (30 mismatch samples at ss_cold; the residual also at ff_hot) |
| otaos | benches/otaos.sp | one OTA with CMFB and bias, differential output held at zero by a bench-only DC loop: input offset (30 mismatch samples at ss_cold) |
| dac | benches/dac.sp | INT1 with the trim DAC, codes 31, 32, 16, 15, 0, 1, 62, 63: steps at the output and the summing-node common mode |
| ota | benches/ota.sp | one OTA in open loop with its CMFB, 2 pF a side |

Every whole-core bench loads the output with a sampling ADC (benches/adc_load.spice: 0.5 pF a
side through bootstrapped switches, tracking while clk is high, reset to vcmo otherwise), so
each sample draws its charge at the start of p1. `make crossings` runs the short benches at
the corner crossings of sweep/crossings.toml; its record is doc/crossings.md.

Gains come from the output sampled once a clock at the end of p1, fitted by least squares at
the exact tone frequencies (`tools/spectrum.py`). top and startup start from .ic values with
`uic`, because the frozen core has no operating point of its own. tone and stopband start at the
quantised ladder's steady state for their tones: `tools/ladder.py --starts` writes their sources
and every integrator output at t = 0 (benches/tone_start.spice, benches/stopband_start.spice,
generated from benches/starts.toml), and the operating point is solved with those outputs, the
summing nodes and the CMFB controls held, the controls at the corner's vbcm
(doc/notes/tone-stopband-settled-start.md). Only the circuit's own departure from the ladder
then settles, and rows tone_periods and stopband_windows show that it has.

### Run cost

Each whole-core run is one ngspice thread. The decks run gear at reltol 1e-3 with KLU and a
2 ns step ceiling (benches/core_options.spice), and top with xtrtol = 7, which halved its time
points. Earlier cores stopped at reltol 1e-3 with "timestep too small" at vcmo and ran at 2e-4;
the present core ran every whole-core deck through at 1e-3 at every corner, with gain and
rejection within 0.03 dB, THD within 0.5 dB and top's samples within 1 uV of 2e-4 (doc/notes/core-run-cost.md, "reltol 1e-3
again"); the cause of the earlier stops was not found. The stopband deck once summed its tones
with SIN sources in series, which made each of its runs six times slower and kept the previous
submission's CI from ending in 120 minutes (doc/notes/stopband-source-stack.md); one B source a
side now sums them.

Every whole-core deck prints its accepted and rejected time points (`rusage all`, or `.options
acct` in top). The clean-clone CI run of 15b3d2c (8 cores, `signoff run -j 9`, empty HOME) took
59.5 minutes and 372 CPU-minutes (`/usr/bin/time -v bash .ci/run`: 22213 s user, 98 s system);
the host was quieter than in the CI of e8a7f9f (63.8 minutes, 383 CPU-minutes). The
clean-clone CI of 22569a6, with the same runs, took 86.2 minutes and 561 CPU-minutes (33497 s
user, 137 s system) on an 8-core AMD EPYC host: tone 33.0 to 34.3 min, stopband 32.5 to 35.3,
top 51.8 to 56.9, startup 16.0 to 16.6 a run (ngspice's elapsed time; stopband's analysis time).
The whole-core runs of the CI of 15b3d2c, one thread each, in ngspice's own analysis time (the
stopband line: the command's transistor run, before its model part of about 45 s):

| bench | record | points a clock tt / ss_cold / ff_hot (accepted) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| tone | 11.04 us, 276 clocks | 152 / 159 / 145 | 25.2 | 27.3 | 25.2 |
| stopband | 11.1 us, 277.5 clocks | 150 / 156 / 144 | 25.4 | 26.7 | 25.4 |
| top | 17.95 us, 449 clocks, with Icarus | 147 / 154 / 141 | 38.0 | 40.1 | 37.6 |
| startup | 6 us, 150 clocks | 140 / 141 / 135 | 11.6 | 11.9 | 11.6 |

The points a clock are within 7 of those of the CI of e8a7f9f; the minutes are shorter on this host. The
model adds 33 runs of its bench (three corners and 30 samples at ss_cold), each about 35 s of
block runs on an idle core and 45 s in CI, and its model runs of a second or two; the stopband
command runs the same block runs once more at each corner; the crossed-DAC fault reruns the 30
samples. Together that is about 50 CPU-minutes. signoff starts its runs in the order of the
rows, which the locked file sets: the tone and stopband runs and the first switch runs fill the
pool first, and with one slot over the cores (`-j 9`) the three top runs start a few minutes in;
top, the longest run, ended last but for the short benches and the faults behind it.

Each whole-core run is over the 15 minutes aimed at, the CI is over the 45 minutes on 8 cores,
and its 372 CPU-minutes are over the 300 that would let it survive a host twice as slow:
run_cost stays on signoff/pending (six attempts, doc/attempts/run_cost.md). Where the points go
was measured (doc/notes/core-time-points.md): phasegen alone takes 137 of the 152 points a
clock, half of them from the clock source's breakpoints, and neither realistic wire loads nor
any tolerance setting tried cut them to 0.7 with the samples within a few uV.

The dac bench (INT1 with the trim DAC, 138 clocks) takes about 7 minutes a corner. The stb
bench runs a 14-clock transient of its five networks and 24 AC sweeps, 5.5 to 6.5 CPU-minutes a
corner. The planted Miller fault (tests/faults/ota_miller_cut.patch) runs the ota bench at
every corner and temperature instead, in seconds, and fails ota_phase_margin at all six
points (0.9 to 11.0 deg). compos takes 17
CPU-seconds a mismatch sample at ss_cold and 18 at ff_hot (8.4 and 9.0 minutes for 30 on one
thread, the machine loaded), otaos a few seconds. signoff/int1.toml (drc, lvs, extraction, its
bench at three corners, the layout fault) took 10.9 minutes on two cores.

## Tests

`make test` runs `tests/test_ladder.py` (the capacitor table stepped phase by phase against
scipy.signal.ellip at 51 frequencies within 0.05 dB, a one-phase table that must fail, the
quantised table against the specification's masks, a stale or garbled input, the prototype's
higher zero on L2 on every host, the decks' settled starts against the charge equations stepped
from rest for 3000 clocks within 2 uV for the tone and the four stopband tones, half a clock and
a sign that must be caught, garbled or unequal start files that must fail),
`tests/test_spectrum.py` (four tones at N = 375 within 0.05 dB, tones in both orders, a known
THD, a factor of 2, the droop's sign, sampling in p1, bad waveforms that must fail, the change
of gain between a record's two periods for a start 0.5 dB high or low, the louder period first
or second, an odd count that must fail) and
`tests/test_int1_units.py` (int1's unit counts in its netlist and its layout script against the
ladder table, a changed count that must fail; from the layout script's column order, every
ladder capacitor half on the middle column, cin1 and cd1 within 0.05 unit pitch in height, a
moved column or a swapped side that must be caught, a garbled order that must fail, and that
order against the output of `tools/int1_cap_order.py`, which wrote it),
`tests/test_dac_bench.py` (the DAC bench's ladder DC gain against the table's charge
equations, its nearness to 0.5, a missing or repeated constant that must fail), the stopband's per-tone amplitudes and second window in
`tests/test_spectrum.py` (tones of unequal amplitude in both orders, a 2 dB shift between
windows read back, a second window past the record that must fail), and
`tests/test_compos_bench.py` (benches/compos.sp in ngspice on a behavioural comparator with
known offsets before and after the swap, tests/cases/compsel_ideal.spice: both thresholds and
the residual within the search's 0.0625 mV step, a factor of 2, either state the worst, both
offsets in both orders, a threshold off the search's grid, a dead comparator that reads at
the 15.9 mV rail, a missing or failed figure that must fail), and `tests/test_noise.py` (the
noise estimate's ladder transfer against the filter response and offset_gains, one branch into
an ideal integrator in ngspice, tests/cases/noise_branch.sp: 2kT Cs through the branch within
10 % and the former Cf measure (Cs + Cp) / Cs times high for an amplifier noise, a band of noise
at 100 kHz, at fs - 100 kHz and at 3 MHz through the ladder where it lands, the trim DAC's 190
units, the kit resistors' 4kTR, bad or missing spectra that must fail),
`tests/test_model_bench.py` (the model with ideal amplifiers against the ladder table at
200 kHz, 1.25, 2.125 and 3 MHz within 0.05 dB; its low-frequency gain with 80 and 40 dB
amplifiers against the DC charge balance within 0.01 dB; INT1's and INT5's offsets against the
ladder's offset gain and the charge balance, with their signs; a calibration with output offsets
and comparator offsets of both signs trimmed to under an LSB, a threshold the swap does not cross
left over, a comparator of one sign in both states and a DAC of the wrong sign that must spoil it;
a model that does not settle, which must stop; the OTA curve fit, the DAC's bit weights rising
and falling in both orders, the comparator's signs, garbled, short or latched sweeps and a
missing code that must fail; the stopband deck written out from its includes) and
`tests/test_plots.py` (the transistor points of the response plot, a missing run or row that
must fail). The logic's own cases are in tests/logic/cal_bench.sv (27 cases, each code checked
against the bench's own two successive approximations, ties in either search and odd sums).
