Design review table
===================

The plan was reviewed by reading before any circuit was drawn (R1 to R8, then C1 from its second
round). The first whole circuit was reviewed from its netlists and CI records (D1 to D7), the
plan's revision for run cost and the DAC before it was filed (P1 to P5), and the common-mode-free
trim DAC's scheme before the cell changed (F1 to F4). Later rows are faults found by running:
L1 and L2 while drawing int1, L4 while mending L3 (found by reading the first drawing against
the specification's part "int1 drawn"), X1 and X2 in the crossing and mismatch runs, X3 to X7
in the whole-core runs and the CI's schedule, G1 in the logic testbench. D8 to D13 come from the
review of the drawn INT1, the logic, the flow and the noise estimate; D10 and D13 are answered
here, D11 with the model, D9 with the noise bench's branch charge, D12 in part (one
networks file); D8 and the rest of D12 are not yet. X8 to X10 were found while answering D13.
D14, M1 and M2 were found while building the model and its bench, X11 in a clean-clone CI on
another host, and S1 by reading the datasheet against the benches. Each row gives the failing
case, its severity, what the design does about it, and the bench, test or run that answers it.
A row whose answer is not built yet says so and stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - case
     - failing case
     - severity
     - fix
     - answered by
   * - R1
     - A transmission gate on a 0.55 V node is off at 1.08 V, slow and cold
     - high
     - NMOS switches with gates above the supply: sw_boot where the signal passes, boosted
       phases from phasegen for fixed 0.55 V nodes, plain NMOS on 0.3 V nodes
     - switch bench (row switch_settling; project row switch_vgs), every corner at -40 and 85 C
   * - R2
     - Same-phase integrators put two delays in each ladder loop, and the ladder oscillates
     - high
     - INT1, 3, 5 transfer in p2 and INT2, 4 in p1; bilinear terminations and bridging
       capacitors C2 + 1/(4 L2), C4 + 1/(4 L4)
     - tests/test_ladder.py (charge equations stepped phase by phase against
       scipy.signal.ellip; one-phase table must fail); tone and stopband benches
   * - R3
     - The stability bench frozen in one phase has no valid operating point and skips the hold
       phase
     - high
     - bench-only DC paths; operating point checked; Tian's method in both phases of all five
       integrators (rebuilt on the real loop, see D3)
     - stb bench (rows stability_diff, stability_cm)
   * - R4
     - A plain DFT of a non-coherent stopband record reads leakage
     - high
     - least-squares fit of DC and each tone at its exact frequency; decks start from .ic
       values
     - tests/test_spectrum.py
   * - R5
     - The CI time budget was off by 2 to 7 times
     - medium
     - whole-core decks at the default tolerance with KLU and a 2 ns step ceiling, xtrtol in
       top, records only as long as settling needs
     - run times in the README (Run cost); what is still over budget stands on
       signoff/pending (run_cost)
   * - R6
     - A planted DAC fault would not move the model's figure
     - medium
     - plant vcmo and vcmi crossed on the DAC; the model bench extracts six signed bit weights
     - not built yet (the model), on signoff/pending
   * - R7
     - A 45 % duty clock leaves too little phase time
     - medium
     - clock port 50 +- 2 %; benches run a 48 % duty clock
     - benches/harness.spice clock, switch and tone benches
   * - R8
     - Headroom of the input pair, DAC common-mode charge, DAC unit size, strobe time
     - low
     - input pair L >= 0.5 um and input cm 0.25 to 0.35 V; the DAC's common-mode charge is
       answered by D1; strobe after p1e falls (D5)
     - ota bench; dac bench; comp bench
   * - C1
     - The comparator's swapped state never runs on transistors, and no block re-inverts its
       decision, so search B may run to a rail
     - high
     - q = 1 when the strongarm's inp is above its inn; the core exchanges the inputs with
       four sw_boot switches while swap is high; ullscf_cal alone inverts q then
     - comp bench (project row comparator_polarity); compos bench (threshold in both swap
       states by the calibration's search, comp_en as ullscf_cal drives it, 30 samples); the
       model bench must take both signs from this network (not built yet, on signoff/pending)
   * - D1
     - The trim DAC's common-mode charge moves INT1's summing nodes with the code (10.9 mV at
       code 0, 21.8 mV at code 32, tt); the step reads 9.46 and 8.83 mV for 10 mV and the span
       about -38/+34 mV
     - high
     - opposite-swing half units (doc/notes/trimdac-scheme.md), reviewed by reading first
       (F1 to F4)
     - dac bench (project rows dac_step, dac_step_max: 1.302 to 1.331 mV; dac_cm: 0.03 to
       0.39 mV; tt, ss_cold, ff_hot by `signoff sim`); the first DAC on the same bench read
       21.9 mV at code 32 and -38.7/+34.1 mV at codes 0/63
   * - D2
     - The stopband record starts before the filter has settled: 62.8, 70.1 and 70.8 dB at
       3 MHz from 4, 6 and 8 us
     - high
     - records from 8 and 9 us, 150 clocks each; stopband tones of 0.4 Vppd, passband tones of
       0.1 Vppd; figures from the later window
     - stopband bench (project row stopband_windows: at most 0.2 dB between the windows):
       0.12 dB at tt and 0.11 at ff_hot, but 1.12 dB at ss_cold in the clean-clone CI run, so
       not yet answered there (signoff/pending); tests of the second window in
       tests/test_spectrum.py
   * - D3
     - The stability bench is not the real loop (ideal C for the branches, no DAC, forced
       summing nodes), so its operating-point check cannot fail
     - high
     - each configuration from the real scbranch, sw_n, trimdac and cap_cmim with the phases
       held as DC levels; summing-node common mode from a short transient in the bench. Its
       start then kicked INT4's outputs 15 mV apart (1 GH DC paths at the first time points
       of about 1e-18 s; INT2 to INT4 are lossless there) and, at ss_cold, -40 C, fell back
       to ngspice's transient op: the paths are 1 MH and the 1 Tohm shunt is set before the
       transient (doc/notes/stb-first-step-kick.md)
     - stb bench: project rows stb_op_outputs, stb_op_inputs, stb_op_agreement at every
       corner, -40 and 85 C; with the first DAC stb_op_inputs read 23.9 to 26.1 mV against
       20 and failed, with the new one 14.5 (ss_cold) and 15.4 mV (ff_hot); a wrong vcmo in a
       scratch copy failed all three (doc/notes/stb-real-loop.md). stb_op_outputs read
       11.24 mV at tt, -40 C in the clean-clone CI run; after the start-up fix `signoff sim
       ... stb` at the three corners, -40 and 85 C read 3.46 to 6.18 mV, op_sum_dev_mv 8.0 to
       15.3 mV and the margins at least 79.8 and 59.1 deg (doc/attempts/stb_op_outputs.md);
       not yet in a CI run
   * - D4
     - The ADC load differs between harness, ladder script and stb
     - medium
     - a sampled ADC (benches/adc_load.spice: 0.5 pF a side, bootstrapped switches, tracks
       while clk is high, reset to vcmo otherwise) in every whole-core bench; ladder.py and stb
       load INT5 with it in p1 only
     - tone, stopband, top, startup; stb
   * - D5
     - The comparator bench selects and strobes differently from the core; comp_en arrives
       about 1.25 ns after the clock edge while p1e is still low, so the core's strobe fired
       on stale inputs
     - high
     - the comparator section is one subcircuit (spice/compsel.spice) used by the core and the
       benches; the strobe is NOR3(p1e, comp_enn, clk), held low through the first half of
       the cycle
     - comp bench (project row strobe_order: 0 early strobes in five comp_en cycles; the
       former NOR2 strobe read 5); top bench (project row strobe_order_core)
   * - D6
     - The specification's corner crossings were never run
     - medium
     - sweep/crossings.toml adds slow-hot, fast-cold, fast-hot at 1.08 V and the two passive
       crossings; `make crossings` runs each block's short bench there
     - doc/crossings.md, the recorded results
   * - D7
     - The OTA's open-loop phase margin is 54.6 deg at ff, -40 C (budget 55); the table
       pointed at README figures that were not there
     - low
     - CC 16 x 16 um (was 15.5) and RZ l = 4.6 um (was 4.2): 58.0 deg at ff, -40 C; the
       README carries the OTA bench's figures at every corner and temperature
     - benches/ota.sp (outside signoff), README
   * - P1
     - A common-mode-free DAC of whole 4 fF units cannot step 1.25 mV
     - high
     - half units (see D1)
     - dac bench
   * - P2
     - A DAC span row of +-40 mV fails on a perfect DAC
     - medium
     - the step row is 1.25 to 1.40 mV, which gives -40/+38.75 mV
     - dac bench (row dac_step)
   * - P3
     - A shared boosted phase on the signal switches breaks the 1 kohm budget
     - medium
     - signal switches stay bootstrapped
     - switch bench
   * - P4
     - The run-cost budget is tight
     - medium
     - the levers of R5, in order; the CPU-minute total is reported
     - README (Run cost), signoff/pending (run_cost)
   * - P5
     - A core transient inside stb would rerun at every corner under the Miller fault and may
       void the run
     - medium
     - stb takes its common mode from its own integrator network's short transient, and prints
       its margins whatever the operating-point check reads
     - the Miller-cut fault failed stability_diff at every corner (4.4 to 14.6 deg), no run
       voided; the fault now aims at the ota bench's row ota_phase_margin (D13)
   * - F1
     - With half units of cin1/200 the 31 to 32 carry step reads 1.233 mV at tt, under 1.25
     - high
     - half unit at the kit's smallest cap_cmim, 1.14 x 1.14 um (2.13 fF)
     - dac bench (row dac_step)
   * - F2
     - A 2.048 fF half unit cannot be drawn (MIM.a)
     - medium
     - as F1
     - dac bench; trimdac cell
   * - F3
     - The scheme note claimed x and y draw opposite charges from the references; both move
       charge from vcmo to vcmi
     - low
     - note corrected
     - doc/notes/trimdac-scheme.md
   * - F4
     - 88 MOS against 50, on a core already over its run budget
     - medium
     - sw_n on p1b and p2b for the vcmo bottom-plate switches: 70 MOS; the hold switches stay,
       since without them clear groups leaked into the summing node at 85 C
     - dac bench; whole-core run times
   * - L1
     - int1's input capacitor in 1.6 um DAC units picked up 9 % from its extraction against
       2.6 % for the 3 um ladder units: +5.8 % INT1 gain, about +0.5 dB of passband gain
     - high
     - cin1 as 29 ladder units (tools/ladder.py)
     - int1 bench on the extraction (signoff/int1.toml, row int1_dc_gain: 1.108 to 1.110
       against 1.1154 from the ladder, +-2 %); tests/test_int1_units.py
   * - L2
     - p1eb and p2 wiring beside one side of rp and rn gave int1 a 55 mV output offset
     - high
     - wiring order set by the script, grounded shields on both sides of every differential pair
     - int1 bench on the extraction: 2.2 mV
   * - L3
     - int1's first drawing fell short of the specification's matching: field poly lines, not
       dummy transistors, at the ends of the pairs; no dummy row along the bottom of the
       capacitor array; halves of a ladder capacitor one column apart, P N or N P by turns,
       so not on one centroid; and 293 to 301 fF of wiring on each summing node and 487 to
       519 fF on each output
     - medium
     - OTA pairs with the source on both ends, finger pairs A B B A, a dummy transistor at each
       end tied to the source, drains strapped; a mirror-symmetric column order that puts
       every half of every ladder capacitor on the middle column (cin1 and cd1 0.13 um apart
       in height); a vss ring of units with the bottom row crossed on TopMetal2; sources
       joined to the body taps, spaced tracks for sp, sn, outp, outn, summing-node switches
       with one stub on the node: 172 fF on each summing node, 286 to 288 fF on each output
       (doc/notes/int1-layout.md)
     - signoff/int1.toml (drc, lvs with the dummies in its netlist, row int1_dc_gain:
       1.1114, 1.1114, 1.1100 at tt, ss_cold, ff_hot, the crossed-finger fault caught by
       lvs); tests/test_int1_units.py (centroids from the script's column order, a moved
       column and a swapped side caught)
   * - L4
     - While mending L3, the P side's summing-node switch had its plate's riser 0.5 um from the
       N side's p2 gate pad: 2.9 fF from p2 onto rp, drp and erp against 0.1 fF on rn, drn
       and ern, and an output offset of +10.5 to +13.8 mV (the gain row still passed)
     - high
     - the N side's switch mirrored, gate pads outside, plate risers 2 um apart
     - int1 bench on the extraction: +2.0 to +2.5 mV (first cut -2.2 to -2.5 mV); each net of
       a pair against its mate in the extraction (doc/notes/int1-layout.md, Symmetry)
   * - X1
     - At ff_hot and ff with wcs passives the comparator's thresholds in the two swap states
       leave 1.1 to 2.6 mV after the average, in every mismatch sample
     - medium
     - the bench's measure, not the circuit: q dips towards 0 for up to 150 ps early in a slow
       decision and settles right; the old compos read the dip, ullscf_cal registers q 20 ns
       later. compos now drives comp_en as ullscf_cal does (one decision after 3 idle cycles;
       96 read the same at ff_hot), reads q in the idle cycle after, and runs the
       calibration's successive approximation in each swap state. What is left under mismatch
       comes from the swap switch pairs; the row now runs at ss_cold and ff_hot
       (doc/notes/strongarm-swap-residual.md, doc/attempts/comparator_swap_residual.md)
     - compos (project row comparator_swap_residual_mc, 30 samples, schematic, by signoff
       sim before CI: 0.56 mV at ss_cold, 0.69 at ff_hot; at the crossings 0.50 to 0.94,
       the most at ff_hot_lowv); tests/test_compos_bench.py; doc/crossings.md predates this
       bench
   * - X2
     - Under mismatch the trim DAC's carry steps leave 1.25 to 1.40 mV (two of five samples at
       tt, outside CI)
     - medium
     - not fixed; the half unit is the kit's smallest capacitor
     - on signoff/pending (dac_step_mc)
   * - X3
     - tone.thd_db read -50.4 dBc at ss_cold with int1 extracted (-76.9 on the schematic,
       same commit): 30 to 74 fF of wiring on each sw_boot's boosted cap node and 40 to 50 fF
       on its gate node, where the schematic had none, left the input switches short of gate
       drive at 1.08 V, slow and cold
     - high
     - sw_boot C1 14 um (was 10) and M2 3 um (was 1), with estimated wire loads of 60 fF on y
       and 50 fF on g in the schematic, in every integrator; layout/int1.tcl draws the same
       (doc/notes/sw-boot-node-wiring.md). The boosted nodes still run in int1's channel.
       The comparator's swap keeps the first sizes as cell sw_swap: with the larger ones its
       swap residual read 2.0 to 2.6 mV at three crossings
     - switch bench with the estimates (rows switch_settling and switch_vgs at every corner,
       -40 and 85 C: 0.039 % at ss_cold, 1.508 V at ff_hot, -40 C, by `signoff sim`); tone at
       ss_cold on the extraction (row thd): -82.7 dBc by `signoff sim`, M2 at 2 um
   * - X4
     - In the clean-clone CI the third top run waited about an hour for a free slot: signoff
       hands runs to a pool as wide as -j in the order of the rows, and the six tone and
       stopband runs and the switch runs filled it first
     - medium
     - `make check` runs signoff with -j one over the machine's cores (Makefile, JOBS)
     - the whole CI's wall time (README, Run cost)
   * - X5
     - At ff_hot the output held through p1 settles 1.7 % below its value at the end of p2 (a
       schematic tone run: 172.1 against 175.0 mV near the peak), after the kick of the ADC
       and the damping branch at the start of p1; the passband gain reads -6.42 dB there
       (limit -6.5)
     - medium
     - gone with the sw_boot change of X3 (C1 14 um, M2 from 1 to 2 um, then 3): the output
       no longer moves through p1 (0.001 dB between the ends of p2 and p1) and the gain reads
       -6.11 dB at ff_hot on the extraction. Whether the ADC's switches or the filter's carried
       it was not separated; the bottom plate charged through the 1 um M2 is the likely path
     - tone at ff_hot on the extraction, M2 2 um (`signoff sim`): -6.115 dB, THD -85.2 dBc
   * - X6
     - With the larger sw_boot, stb's held operating point puts every output 1.3 to 1.8 mV
       above the running network's at the end of p1 (tt): stb_op_agreement reads 2.62 and
       3.69 mV against 2
     - low
     - not fixed: an average load current of 8 uA on each output in the held point changed
       nothing and a cycle-average CMFB state made it worse (three attempts); the cause is not
       found; the margins come from the held point
     - on signoff/pending (ullscf:spec:stb_op_agreement), doc/attempts/stb_op_agreement.md
   * - X7
     - The stopband runs took more than 116 CPU-minutes each in the clean-clone CI run of
       d39238e, against 50 for the tone runs on the same core, and that CI would not land in
       120 minutes: the deck summed its tones with four SIN sources in series a side
     - high (CI)
     - one B source a side sums the four tones; a 0.8 us probe at tt went from 20.9 to 3.2
       minutes, the same waveform to 3e-15 V (doc/notes/stopband-source-stack.md)
     - stopband in the clean-clone CI run of 2e00dae: 36 to 38 minutes a run; README, Run cost
   * - G1
     - The calibration logic left swap high after cal_done, so the idle comparator stayed
       crossed and a later read of its decision was inverted
     - low
     - the last decision clears swap with short_in, in the edge that raises cal_done; timing
       unchanged (doc/notes/cal-swap-after-done.md)
     - logic bench (row logic_bench: swap high exactly from the sixth to the twelfth decision
       in every case); planted fault cal_search_b_unswapped
   * - D10
     - THD was read over one period of the tone (125 clocks), where the specification's row
       says two coherent periods after settling
     - medium
     - the tone record starts at the ladder's steady state and fits two periods (250 clocks)
       from 1 us; the record went from 12.04 to 11.04 us
       (doc/notes/tone-stopband-settled-start.md)
     - tone bench, thd over 250 clocks at every corner; project row tone_periods (each period
       alone, at most 0.035 dB apart)
   * - D13
     - CI lands or not by its host: 59 minutes and 407 CPU-minutes on one 8-core host, 2 h 42 min
       and 927 on another, against a 120-minute limit
     - high (CI)
     - tone and stopband start from the ladder's steady state (stopband record 15.1 to 8.1 us);
       the Miller fault aims at the ota bench's open-loop phase margin (row ota_phase_margin)
       instead of rerunning stb; the time points were studied (doc/notes/core-time-points.md)
       and no lever kept the samples within a few uV
     - README, Run cost; run_cost on signoff/pending while the CI is over its budget
   * - X8
     - The settled start was lost under uic: the bias and every cap_cmim's inner node started at
       0 V, the outputs went to 1.05 V and then 0.1 V in the first nanosecond, and at the first
       sample v5 read -6.5 mV against the ladder's -94.0 mV (tt)
     - high (the settled start)
     - no uic: the operating point is solved with the .ic nodes held; at ff_hot the CMFB
       controls held at 0.4 V (vbcm 0.359 V) still dropped every output to ground, so each deck
       solves it again with cmc held at the corner's vbcm
       (doc/notes/tone-stopband-settled-start.md)
     - 1 us runs at tt, ss_cold and ff_hot tracking the ladder within 0.4 mV from the first
       clock; rows tone_periods and stopband_windows at every corner
   * - X9
     - tools/ladder.py wrote another capacitor table on another host: the prototype's mirror twin
       (C1 and C5, L2 and L4 exchanged) fits to the same 1.85e-9 dB, and the choice fell to the
       BLAS's last bits; the twin's table reads 83.5 and 74.3 dB of rejection and -6.29 dB of gain
     - high (test_generated_files_are_current fails there; make ladder changes the filter)
     - the higher zero goes to L2, the twin is tried only if that fails; the json is written to
       ten digits (doc/notes/ladder-mirror-twin.md); the fit is replaced by synthesis in X11
     - tests/test_ladder.py (test_prototype_puts_the_higher_zero_on_l2, the generated files
       compared within 1e-9)
   * - X10
     - Under the Miller fault the ota bench's phase passed through +180 deg before the crossover
       at -40 C and read 365 deg of margin, which meets a 55 deg minimum
     - medium (the fault would be missed at three of six points)
     - the margin is taken into [-180, 180) in benches/ota.sp
     - the Miller fault fails ota_phase_margin at all six points (0.9 to 11.0 deg)

   * - D8
     - INT1's drawn right plates carry 96 to 124 fF of channel wiring, so the summing nodes sit
       at 0.328 to 0.344 V on the extraction (dac bench), 6 mV from the OTA's 0.35 V input limit
       at ff_cold, while stb, built from the cells, reads 0.300 V
     - high
     - in part: INT1's right-plate switches stand in a band beside the array and the right
       plates and summing nodes run on TopMetal2 straps over it, off the wiring channel
       (doc/notes/int1-layout.md): right plates 53 to 68 fF, of it 10 to 22 fF to nets that
       pump; the summing nodes read 0.320 to 0.323 V (tt, ff_hot) and 0.315 to 0.318 V
       (ss_cold) on the dac bench, aim 0.30 +- 0.02 V; not yet: right plates at most 30 fF,
       the common mode within 20 mV at tt and ff_hot, stb on the extraction
     - open; the dac bench on the extraction (doc/attempts/int1_summing_node_cm.md), which stops
       at tt and ss_cold on its first segment's settling; int1_right_plates,
       int1_extracted_core and dac_crossing_ss_cold_bcs on signoff/pending
   * - D9
     - The noise estimate takes each state's noise as Cf times the voltage across Cf, which counts
       the OTA's noise (Cs + Cin + Cp) / Cs times too high (about 1.9 in amplitude on INT2, 4
       and 5)
     - medium (the figure is an estimate with no limit)
     - each island's noise is the charge through its branches in the transfer phase (each
       branch's Cs times its right plate's voltage against its left, summed); the spectra go
       through the ladder at the frequency where they land once sampled, not folded as white;
       the trim DAC's kT/C bound takes its 95 half units a side, not 102
       (doc/notes/noise-estimate.md)
     - tests/test_noise.py: tests/cases/noise_branch.sp, one branch into an ideal integrator,
       reads 2kT Cs within 0.1 % and the former measure 1.89 times the branch charge for an
       amplifier input noise ((Cs + Cp) / Cs = 1.9); noise bench at tt, ss_cold and ff_hot by
       hand: 341.4, 279.0 and 402.5 uVrms (488.7, 374.6 and 657.6 before)
   * - D11
     - The logic bench checks the final code to within one code, so a rounding slip in the mean
       or a tie taken the other way in search B would pass
     - medium
     - the bench runs its own two plain successive approximations on the behavioural comparator
       and checks search A's code and the final code exactly; five cases with exact ties in
       either search or both and with odd sums of the two codes
     - logic bench (row logic_bench); the mean rounded down in a scratch copy of the RTL failed
       11 of 27 cases, where the earlier check failed 1 of 22
   * - D12
     - stb and noise hold two copies of the five networks (268 lines); the layout note does not
       say which figures come from which layout; the stb stand-in's common-mode error
     - low
     - the five networks are in benches/networks.spice, which both decks include; it also
       builds INT1's as the int1 subcircuit (stbnet1d), but neither deck places it yet: stb's
       loop probes sit inside int1, and the noise deck lost its operating point at ss_cold with
       it (doc/notes/stb-real-loop.md, doc/notes/noise-estimate.md). The layout note and the
       stand-in's common-mode error are not answered
     - the copies: stb at tt before and after prints the same 387 figures at each temperature;
       the rest open (stb_op_agreement and int1_extracted_core on signoff/pending)
   * - D14
     - With vcmo and vcmi crossed on the trim DAC every weight changes sign, search A runs to 63
       and search B to 0, and their mean is 32: the output keeps its offset before trim, and the
       sequencer does not flag that both searches ended at opposite rails
     - medium (a wiring slip passes every corner without mismatch)
     - none in the sequencer yet; the planted fault dac_refs_crossed aims at the 30-sample row,
       where the untrimmed offset reaches 6 to 9 mV (doc/notes/model-bench.md)
     - model bench; row offset_after_cal_mc fails under the fault
   * - M1
     - The model bench's first cut read the DAC's charge 0.9 fC (an LSB) apart between
       tolerances, latched one OTA sweep at its first point (fit residual 1.5 mV, model THD
       -54 dBc at ss_cold sample 10), and failed the operating point at vcmo in 3 of 30 samples
     - high (the model's parameters)
     - the charge counted on a bench capacitor, each sweep half started from zero output with a
       20 mV follow check, rshunt and a kit-buffer p1e in the sign deck
       (doc/notes/model-bench.md)
     - tests/test_model_bench.py; the model bench at ss_cold, 30 samples, every run through
   * - M2
     - tools/ladder.py prints INT5's offset gain as 0.054, the charge balance gives 1.054: the
       damping branch samples INT5's output with the offset in it
     - low (the printed table only)
     - not mended; the model's offset is tested against the charge balance
     - tests/test_model_bench.py (test_int5_offset_reaches_the_output_by_the_charge_balance)
   * - X11
     - On another host the regenerated ladder_table.json moved C1 by 3.3e-6 and failed the 1e-9
       comparison: the least-squares fit stops anywhere along a valley 4e-6 wide, because at the
       reflection zeros the response does not move with the elements to first order
     - high (test_generated_files_are_current fails on a clean clone)
     - Darlington synthesis in place of the fit, the double reflection zeros read from the
       Feldtkeller product's coefficients; the quantised table is unchanged to the byte
       (doc/notes/ladder-host-digits.md)
     - tests/test_ladder.py (test_prototype_does_not_depend_on_the_host, with numpy on its
       baseline paths and OpenBLAS's Prescott kernel; it fails on the old fit)
   * - S1
     - vcmo and vcmi carry a DC current; driven from a divider, vcmo sags by that current times
       its resistance
     - medium
     - datasheet Operating conditions: each driven through 50 ohm, as in every bench using them
     - datasheet only
