# Output noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
of the clocked filter is an estimate from .noise on networks held in one phase, plus kT/C by
hand. The figure is noise.out_uvrms, the differential output noise from 0 to 1.25 MHz, with
the dynamic range it gives against a 0.8 Vppd sine (0.283 Vrms) as noise.dr_db. The bench is
benches/noise.sp with tools/noise.py as its post script.

## Method

Every integrator's state is the charge on its feedback capacitors. We treat each noise source
as a charge put on one integrator's summing node at the end of that integrator's transfer
phase, once a clock. A sampled source is white from 0 to fs/2 (everything above folds), so a
source of charge variance s^2 gives the output an in-band variance

    s^2 * (2 / fs) * integral from 0 to 1.25 MHz of |H(f)|^2 df

where H is the ladder's own discrete-time transfer from that summing node to v5 as read at the
end of p1. tools/noise.py builds H from spice/ladder_table.json (the quantised capacitors) with
the charge equations and phase steps of tools/ladder.py: at DC it equals offset_gains divided
by the integrator's switched capacitance, and for INT1's input branch it equals the filter's
signal response (both are tests).

The sources:

- **OTA and switch noise in the transfer phase.** The integrator's network is held in its
  transfer phase (INT2 and INT4 in p1, INT1, INT3 and INT5 in p2) and .noise gives the
  differential noise across its two feedback capacitors, (outp - sn) - (outn - sp). Integrated
  over 1 kHz to 10 GHz, the network's whole bandwidth, that variance times cf^2 is the charge
  left on cf when the phase ends. It holds every noisy device in the network: the OTA, the CMFB,
  the closed switches and the kit resistors.
- **kT/C of sampling.** Each switched capacitor samples twice a clock. In its sampling phase
  both plates are switched (source and vcmo), and the bottom-plate switch opens first, so each
  side keeps kT/C, 2kT/C differential, a charge variance of 2kT*C, which the next phase puts on
  the integrator's summing node. In its transfer phase its switches are part of the held
  network above, so that part is in the .noise figure, and what is left on the capacitor when
  it opens is cleared by the next sampling.
- **Trim DAC.** Its 102 units a side (1.14 um cap_cmim, 217 fF) are taken as all switched each
  clock into INT1, a bound.
- **Reading the output.** INT5 holds through p1, when the ADC samples it. The noise on the ADC's
  capacitors in p1 (INT5's network held in p1, through the ADC's switch) goes to the output with
  gain 1 and the same folding. It includes the ADC switch's own kT/C on 0.5 pF (41 uVrms in
  band), which strictly belongs to the ADC.
- The other integrators' noise in their hold phase reaches no summing node that is closed, so
  it is not counted. The bridging capacitors are not switched and add no kT/C.

The networks are those of the stb bench (benches/stb.sp, doc/notes/stb-real-loop.md), copied
into the noise deck: the real cells, each integrator's own branches and loads, and 1 MH
bench-only paths for the floating nodes. In place of stb's transient, the paths take their
ideal values (summing nodes at vcmi, no output differential, cmc at the CMFB's steady state,
closed bootstraps at vdd + vcmo); the held outputs sit 0.2 to 3.4 mV a side from 0.55 V and
the summing nodes on vcmi, and tools/noise.py stops when a network is held more than 20 mV
(outputs, two sides) or 40 mV (summing nodes) away. Inductors and controlled sources are
noiseless in ngspice and the 10 Gohm bootstrap paths are set noisy=0. The deck does not use
KLU, which breaks .noise.

## Hand figure for kT/C

With H at DC (offset_gains over each integrator's switched capacitance) and flat through the
band, the kT/C sources give at 27 C:

| integrator | switched C a side | V/C at DC | in band (uVrms) |
|---|---|---|---|
| INT1 (input, damping, INT2, DAC) | 1504 fF | 1.23e12 | 43.5 |
| INT2 | 224 fF | 4.01e12 | 54.5 |
| INT3 | 629 fF | 1.90e12 | 43.4 |
| INT4 | 238 fF | 4.01e12 | 56.2 |
| INT5 | 238 fF | 4.43e12 | 62.2 |
| sum | | | 117 |

So kT/C alone allows 0.283 Vrms / 117 uVrms = 67.7 dB. The input branch alone is
2kT/cin1 * (2 * 1.25 / 25) * 0.5^2, 22.6 uVrms. tools/noise.py reads 22.58 for it and 138 uVrms
for all kT/C at tt: INT1's sum agrees (43.5), and the rest is higher because the inner
integrators' transfers rise toward the band edge, as the ladder's node responses do.

## Results

`signoff sim signoff/ullscf.toml noise --corner C -j 1`, schematic netlists, an estimate:

| corner | out_uvrms | dr_db | kT/C part | OTA networks | run time |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 488.7 | 55.2 | 138.1 | 468.8 | 66 s |
| ss_cold, 1.08 V, -40 C | 374.6 | 57.6 | 121.8 | 354.3 | 44 s |
| ff_hot, 1.32 V, 85 C | 657.6 | 52.7 | 150.9 | 640.0 | 29 s |

The OTA networks set the figure, each integrator's between 9 and 24 % of the variance over
the three corners. Their noise across the feedback capacitors at tt is 189 to 266 uVrms, 5 to
10 % of its variance below 1 MHz and 59 to 70 % above 100 MHz, past the closed loop's
crossover. From ss_cold to ff_hot the OTA part's variance grows 3.3 times where kT alone gives
1.5, so it follows the networks' bandwidth more than kT/C would.

Below about 100 kHz the density falls as 1/f (the power as 1/f^2): a white current into the
summing nodes, which are held only by capacitors there. Folded as white, that part depends on
where the spectrum starts (1 kHz). At ff_hot it is 33 to 40 % of the variance of INT2, INT4
and INT5. The same spectra cut at 1 MHz give 471.1 (tt), 366.3 (ss_cold) and 559.7 uVrms
(ff_hot), so the low-frequency treatment moves the figure by 4, 2 and 15 %.

## Limits of the estimate

- A held network stands for a switched one. Above the closed loop's bandwidth the integral
  still collects noise up to 10 GHz (switch resistances against the capacitors), which the
  real phase, 18 ns long, also sees, but a held .noise does not weigh the way a periodic
  analysis would.
- Low-frequency noise (flicker, and the 1/f^2 part above) is folded as if it were white,
  where it should pass through H at its own frequency like a slow offset. Its source in the
  held networks (leakage into the floating summing nodes, or the bench-only 1 MH paths against
  the node capacitance) is not yet pinned down.
- Noise injected across a feedback capacitor is taken as the integrator's state. Part of the
  summing node's noise when the switches open is also frozen, and it is not counted apart.
- The switches of a branch that samples an integrator's output are in that integrator's held
  network and also in the branch's own kT/C, so they are counted twice (small against the OTA).
- The trim DAC's kT/C is a bound, and the CMFB's switched capacitors are common mode only and
  not counted. The references' noise (50 ohm sources and 100 pF in the bench) is common mode.

## Kit resistors in .noise

The OTA's Miller-zero resistors are rppd (1 x 4.6 um) and the core's reference decoupling is
in series with rsil (10 x 5 um). Both are the kit's r3_cmc model through OSDI. A tiny deck
(tests/cases/resistor_noise.sp, run by tests/test_noise.py) reads 1251.8 ohm and
4.555e-9 V/sqrt(Hz) for the rppd, and 4.393 ohm and 2.698e-10 V/sqrt(Hz) for the rsil, at
27 C: 4kTR gives 4.555e-9 and 2.698e-10. The kit's resistors make their thermal noise in
.noise. No rhigh is used in cells/ or spice/.
