import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402

CLOCK = 25e6
TONES = [200e3, 1.25e6, 2.125e6, 3e6]


def tones(levels_db, freqs, count=375, amplitude=0.05, phases=(0.3, 1.1, 2.0, 0.7)):
    n = np.arange(count)
    x = 0.013 * np.ones(count)
    for level, f, ph in zip(levels_db, freqs, phases):
        x += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * f / CLOCK * n + ph)
    return x


def held_wave(samples, path, first=10e-9, p2_value=None):
    """A waveform held through each p1 and ending there, with something else in p2."""
    t, v = [], []
    period = 1 / CLOCK
    for k, s in enumerate(samples):
        end_p1 = first + k * period
        t += [end_p1 - 9e-9, end_p1 - 0.2e-9, end_p1, end_p1 + 0.1e-9, end_p1 + 19e-9]
        other = s if p2_value is None else p2_value[k]
        v += [s, s, s, other, other]
    np.savetxt(path, np.column_stack([t, v]))
    return first


# ---- four tones on a record of 375 samples, not coherent ----

def test_four_tones_read_within_005_db():
    levels = [0, -6, -60, -90]
    amps = spectrum.fit(tones(levels, TONES), CLOCK, TONES)
    got = [20 * math.log10(a / 0.05) for a in amps]
    assert np.max(np.abs(np.array(got) - levels)) < 0.05


def test_tones_in_both_orders():
    levels = [0, -6, -60, -90]
    x = tones(levels, TONES)
    forward = spectrum.stopband_figures(x, CLOCK, TONES, 0.05)
    backward = spectrum.stopband_figures(x, CLOCK, TONES[::-1], 0.05)
    for key in forward:
        assert forward[key] == pytest.approx(backward[key], abs=1e-9)
    assert forward["droop_db"] == pytest.approx(6, abs=0.05)
    assert forward["rej_2125k_db"] == pytest.approx(60, abs=0.05)
    assert forward["rej_3m_db"] == pytest.approx(90, abs=0.05)


def test_unequal_stopband_tones_in_both_orders():
    # the two stopband tones differ: each figure must follow its own frequency
    for levels in ([0, -1, -45, -70], [0, -1, -70, -45]):
        x = tones(levels, TONES)
        fig = spectrum.stopband_figures(x, CLOCK, [3e6, 200e3, 2.125e6, 1.25e6], 0.05)
        assert fig["rej_2125k_db"] == pytest.approx(-levels[2], abs=0.05)
        assert fig["rej_3m_db"] == pytest.approx(-levels[3], abs=0.05)


def test_droop_sign():
    # the cutoff tone lies 1 dB under the passband tone: droop is +1 dB, not -1
    fig = spectrum.stopband_figures(tones([0, -1, -60, -80], TONES), CLOCK, TONES, 0.05)
    assert fig["droop_db"] == pytest.approx(1.0, abs=0.02)


def test_factor_of_two_in_gain():
    x = tones([0], [200e3], count=250)
    assert spectrum.tone_figures(x, CLOCK, 200e3, 0.05)["gain_db"] == pytest.approx(0, abs=0.01)
    half = spectrum.tone_figures(x / 2, CLOCK, 200e3, 0.05)["gain_db"]
    assert half == pytest.approx(-6.02, abs=0.05)


def test_known_thd():
    # 200 kHz over two coherent periods, with -50 dBc at 2 f0 and -56 dBc at 3 f0: -49.03 dBc
    n = np.arange(250)
    w = 2 * np.pi * 200e3 / CLOCK
    x = 0.4 * np.cos(w * n) + 0.4 * 10 ** (-50 / 20) * np.cos(2 * w * n + 0.4) \
        + 0.4 * 10 ** (-56 / 20) * np.sin(3 * w * n)
    expected = 10 * math.log10(10 ** (-5) + 10 ** (-5.6))
    assert spectrum.thd_db(x, CLOCK, 200e3) == pytest.approx(expected, abs=0.5)
    assert spectrum.thd_db(0.4 * np.cos(w * n), CLOCK, 200e3) < -150


def test_samples_taken_in_p1(tmp_path):
    # p2 holds a different tone; the figures must come from what p1 holds
    x = tones([0], [200e3], count=250)
    y = tones([0], [200e3], count=250, amplitude=0.2)
    path = tmp_path / "wave.txt"
    first = held_wave(x, path, p2_value=y)
    t, v = spectrum.read_wave(path)
    s = spectrum.sample(t, v, first, CLOCK, 250)
    assert spectrum.tone_figures(s, CLOCK, 200e3, 0.05)["gain_db"] == pytest.approx(0, abs=0.01)


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "spectrum.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    x = tones([0], [200e3], count=250)
    path = tmp_path / "wave.txt"
    first = held_wave(x, path)
    run = run_cli("tone", path, "--first", first, "--count", 250, "--freq", 200e3,
                  "--amplitude", 0.05)
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.strip().split("\n"))
    assert float(lines["gain_db"]) == pytest.approx(0, abs=0.01)
    assert float(lines["thd_db"]) < -100


@pytest.mark.parametrize("case", ["spectrum_garbled.txt", "spectrum_empty.txt",
                                  "spectrum_ragged.txt", "spectrum_missing.txt"])
def test_bad_waveform_fails(case):
    run = run_cli("tone", ROOT / "tests" / "cases" / case, "--first", 1e-8, "--count", 250,
                  "--freq", 200e3, "--amplitude", 0.4)
    assert run.returncode == 2
    assert run.stderr.startswith("spectrum: ")
    assert run.stdout == ""


def test_record_shorter_than_asked_fails(tmp_path):
    path = tmp_path / "wave.txt"
    first = held_wave(tones([0], [200e3], count=100), path)
    run = run_cli("tone", path, "--first", first, "--count", 250, "--freq", 200e3,
                  "--amplitude", 0.05)
    assert run.returncode == 2


# ---- stopband tones of unequal input amplitudes, and a second window ----

def test_each_tone_divided_by_its_own_amplitude():
    # 0.05 V at 200 kHz and 1.25 MHz, 0.2 V at the stopband tones, all read back at 0 dB gain
    n = np.arange(375)
    inputs = dict(zip(TONES, [0.05, 0.05, 0.2, 0.2]))
    x = sum(a * np.cos(2 * np.pi * f / CLOCK * n + 0.3) for f, a in inputs.items())
    for order in (TONES, TONES[::-1]):
        fig = spectrum.stopband_figures(x, CLOCK, order, [inputs[f] for f in order])
        assert fig["droop_db"] == pytest.approx(0, abs=0.05)
        assert fig["rej_2125k_db"] == pytest.approx(0, abs=0.05)
        assert fig["rej_3m_db"] == pytest.approx(0, abs=0.05)
    # a single amplitude for all would read the stopband tones 12 dB high
    fig = spectrum.stopband_figures(x, CLOCK, TONES, 0.05)
    assert fig["rej_3m_db"] == pytest.approx(-12.04, abs=0.05)


def test_amplitudes_must_match_tones():
    with pytest.raises(spectrum.WaveError):
        spectrum.stopband_figures(tones([0, 0, 0, 0], TONES), CLOCK, TONES, [0.05, 0.05])


def test_second_window_shift(tmp_path):
    # the 3 MHz tone is 2 dB lower in the second half of the record: the later window is
    # printed and the shift between windows reads 2 dB
    n = np.arange(400)
    x = tones([0, -1, -50, -60], TONES, count=400)
    late = n >= 200
    x[late] += 0.05 * (10 ** (-62 / 20) - 10 ** (-60 / 20)) * np.cos(
        2 * np.pi * 3e6 / CLOCK * n[late] + 0.7)
    path = tmp_path / "wave.txt"
    first = held_wave(x, path)
    run = run_cli("stopband", path, "--first", first, "--count", 200, "--second",
                  first + 200 / CLOCK, "--freq", *TONES, "--amplitude", 0.05)
    assert run.returncode == 0, run.stderr
    lines = {k: float(v) for k, v in (line.split(" = ") for line in run.stdout.strip().split("\n"))}
    assert lines["rej_3m_db"] == pytest.approx(62, abs=0.05)
    assert lines["window_shift_db"] == pytest.approx(2, abs=0.05)
    assert lines["rej_2125k_db"] == pytest.approx(50, abs=0.05)


def test_second_window_past_the_record_fails(tmp_path):
    path = tmp_path / "wave.txt"
    first = held_wave(tones([0, -1, -50, -60], TONES, count=250), path)
    run = run_cli("stopband", path, "--first", first, "--count", 200, "--second",
                  first + 100 / CLOCK, "--freq", *TONES, "--amplitude", 0.05)
    assert run.returncode == 2


# ---- two periods of the tone and the change of gain between them ----

def settling(count, start_db, tau):
    """A 200 kHz tone whose amplitude error starts at start_db and decays with tau clocks."""
    n = np.arange(count)
    scale = 10 ** (start_db * np.exp(-n / tau) / 20)
    return 0.013 + 0.05 * scale * np.sin(2 * np.pi * 200e3 / CLOCK * n + 0.4)


@pytest.mark.parametrize("start_db", [0.5, -0.5])
def test_period_shift_reads_a_settling_start(start_db):
    # an error that starts at +-0.5 dB and decays with 40 clocks: about 0.5 x 40 / 125 = 0.16 dB
    # over the first 125-clock period, 0.008 dB over the second
    x = settling(250, start_db, 40)
    shift = spectrum.period_shift(x, CLOCK, 200e3)
    first, second = (20 * np.log10(spectrum.fit(part, CLOCK, [200e3])[0] / 0.05)
                     for part in (x[:125], x[125:]))
    assert np.sign(first) == np.sign(start_db)
    assert shift == pytest.approx(abs(first - second), abs=1e-9)
    assert 0.14 < shift < 0.19


def test_period_shift_in_both_orders():
    # the louder period first or second gives the same magnitude
    x = settling(250, 0.0, 40)
    loud = np.concatenate([x[:125] * 1.1, x[125:]])
    late = np.concatenate([x[:125], x[125:] * 1.1])
    assert spectrum.period_shift(loud, CLOCK, 200e3) == pytest.approx(20 * np.log10(1.1), abs=1e-3)
    assert spectrum.period_shift(late, CLOCK, 200e3) == pytest.approx(20 * np.log10(1.1), abs=1e-3)
    assert spectrum.period_shift(x, CLOCK, 200e3) < 1e-6


def test_period_shift_needs_an_even_record():
    with pytest.raises(spectrum.WaveError):
        spectrum.period_shift(settling(251, 0.0, 40), CLOCK, 200e3)


def test_cli_prints_period_shift(tmp_path):
    path = tmp_path / "wave.txt"
    first = held_wave(tones([0], [200e3], count=250) * np.r_[np.full(125, 0.5), np.ones(125)], path)
    run = run_cli("tone", path, "--first", first, "--count", 250, "--freq", 200e3,
                  "--amplitude", 0.05, "--halves")
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.strip().split("\n"))
    assert float(lines["period_shift_db"]) == pytest.approx(6.02, abs=0.01)
    # without --halves the figure is not printed
    run = run_cli("tone", path, "--first", first, "--count", 250, "--freq", 200e3,
                  "--amplitude", 0.05)
    assert "period_shift_db" not in run.stdout
