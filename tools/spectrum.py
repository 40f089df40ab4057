#!/usr/bin/env python3
"""Gain, THD and stopband figures from the filter output, sampled once a clock at the end of p1."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_wave(path):
    """Time and differential output from an ngspice wrdata file.

    Two columns are time and value; four are time, outp, time, outn; three (wr_singlescale)
    are time, outp, outn.
    """
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as err:
        raise WaveError(f"{path}: cannot read the waveform ({err.strerror})")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}")
    if len(rows) < 4:
        raise WaveError(f"{path}: holds {len(rows)} rows, too few for a waveform")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise WaveError(f"{path}: rows have different numbers of columns")
    data = np.array(rows)
    if width == 2:
        t, v = data[:, 0], data[:, 1]
    elif width == 3:
        t, v = data[:, 0], data[:, 1] - data[:, 2]
    elif width == 4:
        t, v = data[:, 0], data[:, 1] - data[:, 3]
    else:
        raise WaveError(f"{path}: expected 2, 3 or 4 columns, found {width}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise WaveError(f"{path}: time does not increase")
    return t, v


def sample(t, v, first, clock_hz, count):
    """The output at the end of p1 of `count` clocks, the first at time `first`."""
    times = first + np.arange(count) / clock_hz
    if times[0] < t[0] or times[-1] > t[-1]:
        raise WaveError(f"samples from {times[0]:.4g} s to {times[-1]:.4g} s lie outside "
                        f"the waveform ({t[0]:.4g} s to {t[-1]:.4g} s)")
    return np.interp(times, t, v)


def fit(samples, clock_hz, freqs):
    """Least-squares amplitude of each tone, with DC, at its exact frequency."""
    if len(samples) < 2 * len(freqs) + 1:
        raise WaveError("too few samples for the tones to fit")
    n = np.arange(len(samples))
    columns = [np.ones(len(samples))]
    for f in freqs:
        w = 2 * math.pi * f / clock_hz
        columns += [np.cos(w * n), np.sin(w * n)]
    basis = np.array(columns).T
    coef, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return [math.hypot(coef[1 + 2 * i], coef[2 + 2 * i]) for i in range(len(freqs))]


def thd_db(samples, clock_hz, f0, harmonics=9):
    """THD over a coherent record, harmonics folded back into the first Nyquist zone."""
    freqs = [f0]
    for h in range(2, harmonics + 1):
        f = (h * f0) % clock_hz
        f = min(f, clock_hz - f)
        if 0 < f < clock_hz / 2 and all(abs(f - g) > 1 for g in freqs):
            freqs.append(f)
    amps = fit(samples, clock_hz, freqs)
    if amps[0] <= 0:
        raise WaveError("the fundamental is absent")
    return 10 * math.log10(max(sum(a * a for a in amps[1:]), 1e-30) / amps[0] ** 2)


def db(x):
    if x <= 0:
        raise WaveError("a tone has no amplitude")
    return 20 * math.log10(x)


def tone_figures(samples, clock_hz, f0, amplitude):
    gain = db(fit(samples, clock_hz, [f0])[0] / amplitude)
    return {"gain_db": gain, "thd_db": thd_db(samples, clock_hz, f0)}


def period_shift(samples, clock_hz, f0):
    """Gain of the record's second half less its first, magnitude, in dB."""
    if len(samples) % 2:
        raise WaveError("a record split in halves needs an even count")
    half = len(samples) // 2
    first, second = (fit(part, clock_hz, [f0])[0] for part in (samples[:half], samples[half:]))
    return abs(db(second) - db(first))


def stopband_figures(samples, clock_hz, freqs, amplitudes):
    """freqs: passband tone, cutoff tone, then the two stopband tones, in any order given,
    each with its own input amplitude."""
    if np.ndim(amplitudes) == 0:
        amplitudes = [amplitudes]
    if len(amplitudes) == 1:
        amplitudes = list(amplitudes) * len(freqs)
    if len(amplitudes) != len(freqs):
        raise WaveError("give one amplitude, or one for each tone")
    order = sorted(freqs)
    amps = dict(zip(freqs, fit(samples, clock_hz, freqs)))
    g = {f: db(amps[f] / a) for f, a in zip(freqs, amplitudes)}
    passband, cutoff, stop1, stop2 = order
    return {
        "droop_db": g[passband] - g[cutoff],
        "rej_2125k_db": g[passband] - g[stop1],
        "rej_3m_db": g[passband] - g[stop2],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["tone", "stopband"])
    parser.add_argument("wave", help="ngspice wrdata file of the output")
    parser.add_argument("--clock", type=float, default=25e6)
    parser.add_argument("--first", type=float, required=True,
                        help="time of the first sample, at the end of p1")
    parser.add_argument("--count", type=int, required=True, help="samples, one a clock")
    parser.add_argument("--freq", type=float, nargs="+", required=True)
    parser.add_argument("--amplitude", type=float, nargs="+", required=True,
                        help="differential input amplitude of the tones, V: one for all, or one each")
    parser.add_argument("--second", type=float,
                        help="stopband: time of the first sample of a second window of the same "
                             "count; its figures are printed, with the largest change from the "
                             "first window as window_shift_db")
    parser.add_argument("--halves", action="store_true",
                        help="tone: the record holds two coherent periods; the change of gain "
                             "from the first to the second is printed as period_shift_db")
    args = parser.parse_args(argv)
    try:
        t, v = read_wave(args.wave)
        samples = sample(t, v, args.first, args.clock, args.count)
        if args.mode == "tone":
            if len(args.freq) != 1 or len(args.amplitude) != 1:
                raise WaveError("tone takes one frequency and one amplitude")
            figures = tone_figures(samples, args.clock, args.freq[0], args.amplitude[0])
            if args.halves:
                figures["period_shift_db"] = period_shift(samples, args.clock, args.freq[0])
        else:
            if len(args.freq) != 4:
                raise WaveError("stopband takes four frequencies")
            figures = stopband_figures(samples, args.clock, args.freq, args.amplitude)
            if args.second is not None:
                later = sample(t, v, args.second, args.clock, args.count)
                second = stopband_figures(later, args.clock, args.freq, args.amplitude)
                shift = max(abs(second[k] - figures[k]) for k in figures)
                figures = dict(second, window_shift_db=shift)
    except WaveError as err:
        print(f"spectrum: {err}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
