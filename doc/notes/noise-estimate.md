# Output noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
of the clocked filter is an estimate from .noise on networks held in one phase, plus kT/C by
hand. The figure is noise.out_uvrms, the differential output noise from 0 to 1.25 MHz, with
the dynamic range it gives against a 0.8 Vppd sine (0.283 Vrms) as noise.dr_db. The bench is
benches/noise.sp with tools/noise.py as its post script. It is an estimate, not a periodic
noise analysis, and carries no limit.

## Method

Every integrator's state is the charge on its summing island (its feedback capacitors, the
bridges, the OTA's input and the node's own capacitance). We treat each noise source as a
charge put on one integrator's summing node at the end of that integrator's transfer phase,
once a clock. The output variance in band is

    integral from 0 to 1.25 MHz of |H(f)|^2 * Ss(f) df

where H is the ladder's own discrete-time transfer from that summing node to v5 as read at the
end of p1, and Ss is the one-sided spectrum of the charge sampled once a clock. tools/noise.py
builds H from spice/ladder_table.json (the quantised capacitors) with the charge equations and
phase steps of tools/ladder.py: at DC it equals offset_gains divided by the integrator's
switched capacitance, and for INT1's input branch it equals the filter's signal response (both
are tests). A white source gives Ss = s^2 * 2 / fs, its variance spread from 0 to fs/2.

### The charge of an island (review D9)

While an integrator's transfer switches are closed, its island (summing node and the right
plates of the branches in transfer) holds a fixed charge:

    Cf (vs - vo) + (Cb + Cin + Cp) vs + sum over branches of Cs (v_right - v_left) = const

When the switches open, the part on the summing node keeps what the branches do not hold, so
the state's noise is the charge through the branches, the sum of Cs (v_right - v_left) at that
instant. The deck takes it with a chain of noiseless linear sources per island (q_x1 .. q_x5, in
pC): each branch's capacitance times its right plate's voltage against its left, the plates on
sp less those on sn, summed coherently over the island's branches (on INT1 the input, damping
and INT2 branches and the trim DAC's 32 + 32 half units set at code 32). .noise of that sum in
the transfer phase, integrated from 1 kHz to 10 GHz, is the charge variance. In fC, with gains
up to 1800, these outputs kept the operating point from converging at ss_cold (gmin and source
stepping failed on their nodes, and every summing node came out 0.35 to 0.56 V from 0.30 V,
which tools/noise.py refused); in pC (gains 0.07 to 1.8) it converges at every corner.

The former measure took Cf times the voltage across Cf. For the OTA's noise, which moves vs,
Cf d(vo - vs) = (Cs + Cb + Cin + Cp) d vs while the branches move Cs d vs, so it counted the
OTA's noise (Cs + Cb + Cin + Cp) / Cs times too high in amplitude. The deck still writes that
measure (qcf_x1 .. qcf_x5) and tools/noise.py prints the ratio of the two over the whole
spectrum, tt, schematic:

| island | INT1 | INT2 | INT3 | INT4 | INT5 |
|---|---|---|---|---|---|
| branches (fC rms) | 0.306 | 0.068 | 0.158 | 0.068 | 0.067 |
| Cf x its voltage / branches | 1.31 | 1.92 | 2.01 | 1.85 | 2.21 |

By hand, taking the OTA's input capacitance as about 150 fF (2/3 W L Cox of its 48 um / 0.5 um
PMOS pair with Cox assumed near 9 fF/um^2, not read from the kit) and 5 to 20 fF of wiring:
INT2 (224 fF switched, no bridge) 1.7 to 1.8, INT3 (629 fF, 434 fF of bridges) 1.96, INT1
(1421 fF with the DAC, 168 fF bridge) 1.23 to 1.25. The ratios read are 0.05 to 0.2 higher,
though the switch noise (ratio 1) in both pulls them down: the hand count leaves out part of
the summing node (the switches' junctions, the OTA's gate overlap), and is only a check of
size.

**Anchor (tests/cases/noise_branch.sp, run by tests/test_noise.py in under a second).** One
differential branch (Cs 100 fF, two 500 ohm switches a side) into an integrator (Cf 200 fF,
90 fF on the summing node) whose amplifier is a noiseless voltage-controlled source of gain 1e5;
ideal sources are fine in a test input. Two copies, apart:

| case | expected | branch charge | Cf x its voltage |
|---|---|---|---|
| a: the switches' noise alone | 2kT Cs = 8.29e-34 C^2 | 0.999 of it | 0.999 of it (the amplifier holds vs) |
| b: a kT/Cn input noise on the amplifier, switches quiet | 2kT Cs^2 / Cn | 0.995 in amplitude | 1.893 in amplitude, (Cs + Cp) / Cs = 1.9 |

The test holds a and b within 10 % and the ratio of b within 3 %.

### Low frequencies: at their own frequency, not folded as white

A sampled source's spectrum below fs/2 keeps its frequency; only what lies above folds. So
tools/noise.py samples each .noise spectrum exactly, Ss(f) = S(f) + sum over k >= 1 of
S(k fs - f) + S(k fs + f) (S taken flat below 1 kHz, where .noise starts, and zero above
10 GHz), and passes it through |H|^2 at the frequency where it lands, as a slow offset goes
through the ladder. The former code spread every spectrum's whole variance, from 1 kHz, white
over 0 to fs/2. With the branch charge, the spectra below about 100 kHz fall as 1/f in power
(the OTA's flicker noise); the 1/f^2 part that the former measure saw (a current into the held
summing node, integrated on the island's capacitance) does not move the branches and is gone.
The read spectrum on the ADC's capacitors still falls as about 1/f^1.45 from 1 to 10 kHz.

At tt, schematic (run noise_tt below):

| treatment | out_uvrms |
|---|---|
| each spectrum at its own frequency (the figure) | 341.4 |
| every spectrum folded as white from 1 kHz | 307.5 |
| only the spectra below 1 MHz, own frequency / white | 211.9 / 146.7 |
| only the spectra from 1 MHz up, own frequency / white | 301.2 / 303.4 |
| own frequency, the spectra continued below 1 kHz as 1/f down to 1 Hz | 381.7 |
| the same, but each continued at its first decade's slope (the read path's 1/f^1.45) | 530.2 |

Above 1 MHz the two treatments agree within 1 %, as they must for a broad spectrum. Below it,
the own-frequency treatment counts the flicker noise in band at full weight where white folding
spread it over 12.5 MHz. What lies below 1 kHz is not simulated; the last two rows show how much
it could add (see Limits).

## The sources

- **OTA and switch noise in the transfer phase.** The integrator's network is held in its
  transfer phase (INT2 and INT4 in p1, INT1, INT3 and INT5 in p2) and .noise gives the charge
  through its branches, above. It holds every noisy device in the network: the OTA, the CMFB,
  the closed switches (their 2kT Cs of the anchor) and the kit resistors.
- **kT/C of sampling.** Each switched capacitor samples twice a clock. In its sampling phase
  both plates are switched (source and vcmo), and the bottom-plate switch opens first, so each
  side keeps kT/C, 2kT/C differential, a charge variance of 2kT*C, which the next phase puts on
  the integrator's summing node. Its transfer phase is in the charge above.
- **Trim DAC.** 95 half units a side (cap_cmim of 1.14 um, 202.5 fF: 1 + 2 + 4 + 8 + 16 + 32
  on the bits and 32 on the reference, the 190 units of build/trimdac.spice, a test), taken as
  all switched each clock into INT1, a bound. The former code took 102 units a side (217 fF),
  which was wrong; at 95 its part is 15.96 uVrms at tt, 0.2 % of the variance.
- **Reading the output.** INT5 holds through p1, when the ADC samples it. The voltage on the
  ADC's capacitors in p1 (INT5's network held in p1, through the ADC's switch) goes to the output
  with gain 1, sampled the same way. It includes the ADC switch's own kT/C on 0.5 pF (41 uVrms
  in band), which strictly belongs to the ADC.
- The other integrators' noise in their hold phase reaches no summing node that is closed, so
  it is not counted. The bridging capacitors are not switched and add no kT/C.

The networks are those of the stb bench, in one file, benches/networks.spice, which both decks
include (doc/notes/stb-real-loop.md): the real cells, each integrator's own branches and loads,
and 1 MH bench-only paths for the floating nodes. In place of stb's transient, the paths take
their ideal values (summing nodes at vcmi, no output differential, cmc at the CMFB's steady
state, closed bootstraps at vdd + vcmo); tools/noise.py stops when a network is held more than
20 mV (outputs, two sides) or 40 mV (summing nodes) away. Inductors and controlled sources are
noiseless in ngspice and the 10 Gohm bootstrap paths are set noisy=0. The deck does not use KLU,
which breaks .noise.

INT1's network is built from its cells (stbnet1). benches/networks.spice also holds it as the
int1 subcircuit (stbnet1d), where signoff puts int1's extraction. With it the held operating
point converges at every corner on int1's schematic (--schematic) and at tt and ff_hot on its
extraction, but at ss_cold on the extraction the operating point in p2 does not: gmin and
source stepping fail and every summing node comes out 0.37 to 0.57 V from 0.30 V, which
tools/noise.py refuses, with the charge outputs in pC or in nC, and with nodesets on int1's
OTA (0.42 V on x1 and x2, as stbamp has). So the deck keeps INT1 built from its cells; the runs
with stbnet1d are below.

## Hand figure for kT/C

With H at DC (offset_gains over each integrator's switched capacitance) and flat through the
band, the kT/C sources give at 27 C:

| integrator | switched C a side | V/C at DC | in band (uVrms) |
|---|---|---|---|
| INT1 (input, damping, INT2, DAC) | 1489 fF | 1.23e12 | 43.3 |
| INT2 | 224 fF | 4.01e12 | 54.5 |
| INT3 | 629 fF | 1.90e12 | 43.4 |
| INT4 | 238 fF | 4.01e12 | 56.2 |
| INT5 | 238 fF | 4.43e12 | 62.2 |
| sum | | | 117 |

So kT/C alone allows 0.283 Vrms / 117 uVrms = 67.7 dB. The input branch alone is
2kT/cin1 * (2 * 1.25 / 25) * 0.5^2, 22.6 uVrms. tools/noise.py reads 22.58 for it and 138 uVrms
for all kT/C at tt: INT1's sum agrees (43.3), and the rest is higher because the inner
integrators' transfers rise toward the band edge, as the ladder's node responses do.

## Results

`signoff sim signoff/ullscf.toml noise --corner C -j 1`, INT1 from its cells, schematic
netlists (no cell of this bench is drawn), an estimate:

| corner | out_uvrms | dr_db | kT/C part | OTA networks | read (ADC) | before: out_uvrms, dr_db | run time |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 341.4 | 58.37 | 138.1 | 312.2 | 151.7 | 488.7, 55.25 | 41 s |
| ss_cold, 1.08 V, -40 C | 279.0 | 60.12 | 121.7 | 251.1 | 122.0 | 374.6, 57.56 | 53 s |
| ff_hot, 1.32 V, 85 C | 402.5 | 56.94 | 150.8 | 373.2 | 203.6 | 657.6, 52.67 | 59 s |

"Before" is the former measure and treatment (Cf times its voltage, folded as white, 102 DAC
units), runs noise_before_C of the same day. Folded as white, the new spectra give 307.5, 250.5 and
353.1 uVrms at tt, ss_cold and ff_hot. The new bench also prints the former measure on its
own spectra: 488.73 (tt), 374.61 (ss_cold) and 657.55 uVrms (ff_hot), within 0.02 uVrms of
the before runs (the DAC's 95 units account for that), so the deck's networks did not move.
The figure falls by 30 % at tt, 26 % at ss_cold and 39 % at ff_hot: the OTA part by the
(Cs + Cb + Cin + Cp) / Cs of D9, less the flicker noise now counted at its own frequency. The
OTA networks are 9 to 17 % of the variance each; the read path is 19 to 26 %, the largest
single part. The ratio of the former measure to the branch charge is 1.30 to 1.39 on INT1 and
1.71 to 2.70 on INT2 to INT5 over the three corners (highest at ff_hot).

With INT1 as the int1 subcircuit (the same deck with stbnet1d, its names and both spellings of
its bootstrap nodes, run by hand outside CI):

| run | out_uvrms | dr_db | INT1's part | INT1: Cf x voltage / branches |
|---|---|---|---|---|
| tt, int1 extracted | 337.9 | 58.45 | 133.5 | 1.66 |
| tt, int1 schematic (--schematic) | 341.5 | 58.36 | 142.3 | 1.31 |
| ff_hot, int1 extracted | 397.6 | 57.04 | 152.6 | 1.76 |
| ss_cold, int1 schematic (--schematic) | 279.1 | 60.12 | 112.4 | 1.29 |
| ss_cold, int1 extracted | no operating point in p2 | | | |

The extraction's wiring on INT1's summing nodes (review D8) shows in the ratio, 1.31 to 1.66;
its branch charge falls by 9 % and the total by 1 %.

## Limits of the estimate

- A held network stands for a switched one. Above the closed loop's bandwidth the integral
  still collects noise up to 10 GHz (switch resistances against the capacitors), which the
  real phase, 18 ns long, also sees, but a held .noise does not weigh the way a periodic
  analysis would. 59 to 77 % of each island's charge variance lies above 100 MHz (tt).
- Below 1 kHz nothing is simulated: the spectra are taken flat there. Continued as 1/f to 1 Hz
  they add 12 % (381.7 uVrms at tt); the read path, continued at its 1/f^1.45, would take the
  figure to 530 uVrms. That steeper part is charge drifting on INT5's isolated island in the
  held p1 network, where the filter's own feedback would hold it; it is not pinned down.
- The island's charge is taken as fixed in the transfer phase, so a current into the island
  itself (gate or junction leakage, the bench's 1 MH paths) is not in the branch charge. The
  former measure's 1/f^2 part below 100 kHz was of that kind; the kit's leakage shot noise on
  fA to pA is far below the OTA's flicker.
- The switches of a branch that samples an integrator's output are in that integrator's held
  network and also in the branch's own kT/C, so they are counted twice (small against the OTA).
- The trim DAC's kT/C is a bound, and the CMFB's switched capacitors are common mode only and
  not counted. The references' noise (50 ohm sources and 100 pF in the bench) is common mode.
- INT1 is built from its cells with the schematic's wire estimates, not from int1's extraction
  (above).

## Kit resistors in .noise

The OTA's Miller-zero resistors are rppd (1 x 4.6 um) and the core's reference decoupling is
in series with rsil (10 x 5 um). Both are the kit's r3_cmc model through OSDI. A tiny deck
(tests/cases/resistor_noise.sp, run by tests/test_noise.py) reads 1251.8 ohm and
4.555e-9 V/sqrt(Hz) for the rppd, and 4.393 ohm and 2.698e-10 V/sqrt(Hz) for the rsil, at
27 C: 4kTR gives 4.555e-9 and 2.698e-10. The kit's resistors make their thermal noise in
.noise. No rhigh is used in cells/ or spice/.
