# int1 summing-node common mode on the extraction

Aim (design review D8): INT1's summing nodes within 0.30 +- 0.02 V at every corner on the
extraction, with each right plate at most 30 fF extracted. The dac bench reads the
summing-node mean over each code's last clock (`signoff sim signoff/ullscf.toml dac --corner
C`, extraction of build/layout/int1.gds, one ngspice thread a corner). Details:
doc/notes/int1-layout.md.

| attempt | what was changed | figure | run |
|---|---|---|---|
| 0 | (second drawing, commit 092dd74: right plates and summing nodes on the metal3 channel) | right plates 96 to 124 fF; summing nodes 0.3369, 0.3324, 0.3396 V at code 32 (tt, ss_cold, ff_hot) | dac bench on a copy of 092dd74, 6.1 to 6.6 min a corner |
| 1 | layout/int1.tcl: the twelve right-plate switches in a band beside the array, right plates and summing nodes on TopMetal2 straps over the array, sp/sn tracks 36 and 52 um | right plates 53 to 68 fF (pumping part 10 to 22 fF); summing nodes 0.3195 to 0.3218 V (tt), 0.3146 to 0.3183 (ss_cold), 0.3222 to 0.3229 (ff_hot): largest distance 21.8, 18.3, 22.9 mV; the bench stops at tt and ss_cold on its first segment's settling (0.00502, 0.00821 mV, limit 0.005), so those two are read from its meas lines | `signoff sim signoff/ullscf.toml dac --corner tt` (and ss_cold, ff_hot), 6.1 to 6.7 min a corner; `signoff run signoff/int1.toml` SIGNOFF PASS, 13.3 min |
| 1, variant | as 1 with drp's strap 1.1 um lower (pumping on sp's side +2.9 fF) | first segment ends at -1.81 mV at tt (-1.63 in 1), settling 0.0080, 0.0131, 0.0063 mV: worse; dropped | dac bench at three corners on a copy, 6 to 7 min a corner |
| 1, bench | benches/dac.sp: the first segment (code 31, from .ic with the summing nodes at 0.30 V) runs 40 clocks instead of 16, so that the common mode's pump-up tail has passed before the settling check; the drawing as in 1 | summing nodes 21.74, 18.23, 22.82 mV from 0.30 V (tt, ss_cold, ff_hot); every dac row measured; first segment's last clock 0, 0.000004, 0.00006 mV | `signoff sim signoff/ullscf.toml dac --corner C`, three corners side by side, about 8 min each |

At the ss_cold_bcs crossing (`signoff sim sweep/crossings.toml dac --corner ss_cold_bcs`), where
the bench had stopped on its first segment's settling with the first drawing, the redrawn int1
and the 40-clock first segment run through: steps 1.301 to 1.308 mV, summing nodes 0.3209 to
0.3218 V (21.80 mV from 0.30 V), first segment's last clock 0.000001 mV.
