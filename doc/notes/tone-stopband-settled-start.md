# Tone and stopband: a settled start

Both decks used to start every integrator output at 0.55 V with `uic` and wait for the filter to
settle: 7 us before the tone's single period and 8 us before the stopband's first window, since
the ringing of the Q = 4.9 poles set off by switching the tones on moved the 3 MHz fit by 8 dB
between records from 4 and 8 us. Those waits were 58 % of the tone record and 53 % of the
stopband record.

## The start
`tools/ladder.py --starts` reads benches/starts.toml (each deck's tones and the time of the first
input sample) and writes benches/tone_start.spice and benches/stopband_start.spice: the input
sources, and an .ic of every integrator output at the quantised ladder's steady state for those
tones at t = 0 (`steady_state()`, the phasor of the charge equations of `cycle_matrices()`). At
t = 0 the clock is low, so INT1, 3 and 5 hold their last p2 transfer and INT2 and 4 their last
p1 transfer; the first input sample is taken when p1e falls, 29.52 ns in (tone deck at tt).
tests/test_ladder.py steps the charge equations from rest for 3000 clocks and finds the
steady state there within 2 uV, and catches half a clock and a sign.

## What went wrong on the way
1. With `uic`, the outputs' .ic reached only the outer nodes. The bias and the OTAs' inner nodes
   started at 0 V (vbp = 0 turns every output PMOS fully on), and every cap_cmim starts with 0 V
   on its inner node behind its 55 mohm. In the first nanosecond the outputs went to 1.05 V
   and then to 0.1 V, the summing nodes below ground, and the states were lost: at the first
   sample of a 1 us run (tt) v5 read -6.5 mV against the ladder's -94.0 mV, v3 -4.8 against
   -69.2. An .ic of the bias and OTA inner nodes at their tt values still left v5 at -36.6 mV.
2. Without `uic` the operating point is solved with the .ic nodes held (gmin stepping converges
   at tt, ss_cold and ff_hot), and every capacitor and bias starts consistent. At tt and ss_cold
   every integrator then tracked the ladder from the first clock: at tt within 0.1 to 0.4 mV over
   the first 22 clocks (1 us run, `track` of the end-of-p1 samples against `steady_state()`).
3. At ff_hot it did not: v5 read -112.1 mV against -94.0 and v4 -37.3 against -53.4 at the
   first sample. The CMFB controls were held at 0.4 V while the corner's vbcm is 0.359 V, so
   in the held operating point each OTA's second-stage gate sat at 1.15 V; released, every
   output fell to 0.03 V in 1 ns, and the summing nodes to -0.14 V.

Fix: each deck solves the operating point once to read vbcm, then again with every cmc held at
that value (`alterparam cmc_start`, harness.spice), and runs from there. At ff_hot every
integrator then tracked the ladder within 0.3 mV from the first sample. The cost is one more
operating point, a few seconds.

## What the stopband still has to wait for
The start is the ideal ladder's steady state, and the circuit's own steady state departs from it.
For the passband tone that is small: the tone deck's gain read -6.1259 to -6.1260 dB at tt for
every 250-clock window from 0.5 us on, and each period within 0.0001 dB of the other (12.04 us
run, one thread, 18 min on a loaded machine). Near the band edge it is not: fitted from the
settled part of a 15.1 us stopband run at tt, the 1.25 MHz output lies 0.23 dB and 2.1 deg off
the ladder's (0.29 dB and 2.6 deg at ss_cold), a vector error of 1.1 mV (1.35 mV) against
2.125 MHz and 3 MHz outputs of 130 and 33 uV. What the fit leaves of the output rings near
1.25 MHz and decays with about 1.1 us at both corners: from 1.2 mV in the first ten clocks to
46 uV after 3.6 us and 1 uV after 8 us (tt). The window pairs of that run at tt:

| windows from (us) | 1, 2 | 2, 3 | 3, 4 | 4, 5 | 5, 6 | 8, 9 |
|---|---|---|---|---|---|---|
| largest change (dB) | 0.83 | 0.25 | 0.17 | 0.033 | 0.033 | 0.006 |

A `signoff sim` run at ss_cold with windows from 1 and 2 us read 0.98 dB and missed the
stopband_windows row. The windows start at 4 and 5 us. From the old cold start the same pair
from 8 and 9 us read 0.115 to 0.124 dB in the CI of 2e00dae, so the settled start also leaves
the later windows quieter.

## Records
| deck | before | after |
|---|---|---|
| tone | 12.04 us (301 clocks): 7 us to settle, one period (125 clocks) fitted | 11.04 us (276 clocks): 1 us, then two periods (250 clocks) fitted; each period alone gives period_shift_db |
| stopband | 15.1 us (377 clocks): windows of 150 clocks from 8 and 9 us | 11.1 us (277 clocks): windows of 150 clocks from 4 and 5 us |

The project rows tone_periods (at most 0.035 dB, a tenth of the gain row's smallest margin) and
stopband_windows (at most 0.2 dB) show at every corner that the records have settled.
