import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "spice" / "ladder_table.json"
CASES = ROOT / "tests" / "cases"

# Test frequencies: 50 spread over the passband, transition and stopband, plus the spec's own
FREQS = sorted(set(np.round(np.concatenate([
    np.linspace(50e3, 1.25e6, 20),
    np.linspace(1.3e6, 1.95e6, 8),
    np.linspace(2.0e6, 6e6, 20),
    [200e3, 1.25e6, 2.125e6, 3e6],
]), 1)))


def simulate(integrators, freq, clock_hz, cycles=3000, key="cf"):
    """Charge equations stepped phase by phase, driven by a complex tone."""
    names = ["v1", "v2", "v3", "v4", "v5"]
    index = {n: i for i, n in enumerate(names)}
    branches = "branches" if key == "cf" else "branches_q"
    bridges = "bridges" if key == "cf" else "bridges_q"
    x = np.zeros(5, complex)
    w = 2 * np.pi * freq / clock_hz
    out = []
    for n in range(cycles):
        vin = np.exp(1j * w * (n + 0.5))      # sampled at the end of p1
        for phase in (1, 2):
            held = x.copy()
            m = np.zeros((5, 5))
            q = np.zeros(5, complex)
            for name, row in integrators.items():
                k = index[name]
                m[k, k] += row[key]
                for src, c, sign in row[bridges]:
                    m[k, index[src]] -= sign * c
                if row["phase"] != phase:
                    continue
                for src, c, sign in row[branches]:
                    value = vin if src == "vin" else held[index[src]]
                    q[k] += sign * c * value
            x = held + np.linalg.solve(m, q)
            if phase == 1:
                out.append(x[4])
    out = np.array(out[cycles // 2:])
    ref = np.exp(1j * w * (np.arange(cycles // 2, cycles) + 0.5))
    return abs(np.vdot(ref, out) / len(out))


def ellip_db(freqs, clock_hz):
    b, a = signal.ellip(5, 0.2, 50, 1.25e6, fs=clock_hz)
    _, h = signal.freqz(b, a, worN=freqs, fs=clock_hz)
    return 20 * np.log10(np.abs(h) / 2)


def mismatch_db(integrators, clock_hz, key="cf"):
    ref = ellip_db(FREQS, clock_hz)
    got = []
    for f in FREQS:
        # the single delayed input branch leaves out the bilinear (1 + 1/z) / 2 of the input
        got.append(20 * np.log10(simulate(integrators, f, clock_hz, key=key)
                                 * np.cos(np.pi * f / clock_hz)))
    return np.abs(np.array(got) - ref)


@pytest.fixture(scope="module")
def table():
    return json.loads(TABLE.read_text())


def test_table_matches_elliptic(table):
    assert len(FREQS) >= 50
    err = mismatch_db(table["integrators"], table["clock_hz"])
    assert np.max(err) < 0.05, f"worst {np.max(err):.3f} dB"


def test_one_phase_fails(table):
    same = copy.deepcopy(table["integrators"])
    for row in same.values():
        row["phase"] = 2
    err = mismatch_db(same, table["clock_hz"])
    assert np.max(err) > 0.05


def test_quantised_table_meets_masks(table):
    clock = table["clock_hz"]
    gain = {f: 20 * np.log10(simulate(table["integrators"], f, clock, key="cf_q"))
            for f in (200e3, 1.25e6, 2.125e6, 3e6)}
    assert -6.5 < gain[200e3] < -5.5
    assert gain[200e3] - gain[1.25e6] < 0.5
    assert gain[200e3] - gain[2.125e6] > 50
    assert gain[200e3] - gain[3e6] > 50


def test_generated_files_are_current(tmp_path):
    # the committed table must be what the generator writes now
    # the json within 1e-9 (its ten digits can round either way on another host), the rest exactly
    written = [ROOT / "spice" / "ladder_caps.spice", ROOT / "benches" / "tone_start.spice",
               ROOT / "benches" / "stopband_start.spice"]
    before = [TABLE.read_text()] + [path.read_text() for path in written]
    subprocess.run([sys.executable, str(ROOT / "tools" / "ladder.py"), "--starts"], check=True,
                   capture_output=True)
    after = [TABLE.read_text()] + [path.read_text() for path in written]
    assert before[1:] == after[1:]
    assert_close(json.loads(before[0]), json.loads(after[0]))


def assert_close(a, b):
    if isinstance(a, dict):
        assert a.keys() == b.keys()
        for key in a:
            assert_close(a[key], b[key])
    elif isinstance(a, list):
        assert len(a) == len(b)
        for x, y in zip(a, b):
            assert_close(x, y)
    elif isinstance(a, float):
        assert a == pytest.approx(b, rel=1e-9, abs=1e-30)
    else:
        assert a == b


def test_prototype_puts_the_higher_zero_on_l2(table):
    # the mirror twin fits as well; the table must not flip to it from host to host
    proto = table["prototype"]
    zero2 = (proto["L2"] * proto["C2"]) ** -0.5
    zero4 = (proto["L4"] * proto["C4"]) ** -0.5
    assert zero2 > zero4
    assert proto["C1"] > proto["C5"]


# numpy's dispatched SIMD paths and OpenBLAS's kernel chosen as on another host: the
# baseline x86-64-v2 paths and a Prescott kernel. A least-squares fit moved C1 and C5 by 1e-6
# to 3e-6 between these (doc/notes/ladder-host-digits.md).
OTHER_HOSTS = [{"NPY_DISABLE_CPU_FEATURES": "X86_V3 X86_V4 AVX512_ICL AVX512_SPR"},
               {"OPENBLAS_CORETYPE": "Prescott"}]


@pytest.mark.parametrize("env", OTHER_HOSTS, ids=["numpy-baseline", "openblas-prescott"])
def test_prototype_does_not_depend_on_the_host(env):
    code = ("import json, sys; sys.path.insert(0, sys.argv[1]); import ladder; "
            "print(json.dumps(ladder.prototype(ladder.load_spec(sys.argv[2]))))")
    args = [sys.executable, "-c", code, str(ROOT / "tools"), str(ROOT / "spice" / "ladder.toml")]
    here = json.loads(subprocess.run(args, check=True, capture_output=True, text=True).stdout)
    there = json.loads(subprocess.run(args, check=True, capture_output=True, text=True,
                                      env={**os.environ, **env}).stdout)
    assert here.keys() == there.keys() == {"C1", "L2", "C2", "C3", "L4", "C4", "C5"}
    for key in here:
        assert there[key] == pytest.approx(here[key], rel=1e-12), key


@pytest.mark.parametrize("case", ["ladder_garbled.toml", "ladder_missing_key.toml",
                                  "ladder_bad_value.toml", "no_such_file.toml"])
def test_bad_spec_fails_clearly(case):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "ladder.py"), "--check",
                          str(CASES / case)], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith("ladder: ")
    assert "Traceback" not in run.stderr


# ---- settled starts of the whole-core decks ----

sys.path.insert(0, str(ROOT / "tools"))
import ladder  # noqa: E402


def step_cycles(integrators, freqs, amps, clock_hz, first_sample, cycles):
    """The quantised charge equations stepped phase by phase from rest with real tones;
    the state before the p1 of each cycle."""
    names = ["v1", "v2", "v3", "v4", "v5"]
    index = {n: i for i, n in enumerate(names)}
    x = np.zeros(5)
    states = []
    for n in range(cycles):
        states.append(x.copy())
        t = first_sample + n / clock_hz
        vin = sum(a * np.sin(2 * np.pi * f * t) for f, a in zip(freqs, amps))
        for phase in (1, 2):
            held = x.copy()
            m = np.zeros((5, 5))
            q = np.zeros(5)
            for name, row in integrators.items():
                k = index[name]
                m[k, k] += row["cf_q"]
                for src, c, sign in row["bridges_q"]:
                    m[k, index[src]] -= sign * c
                if row["phase"] != phase:
                    continue
                for src, c, sign in row["branches_q"]:
                    q[k] += sign * c * (vin if src == "vin" else held[index[src]])
            x = held + np.linalg.solve(m, q)
    return np.array(states)


STOPBAND = ([200e3, 1.25e6, 2.125e6, 3e6], [0.05, 0.05, 0.2, 0.2])


@pytest.mark.parametrize("freqs, amps", [([200e3], [0.4]), STOPBAND])
def test_steady_state_is_where_stepping_ends(table, freqs, amps):
    # stepped from rest for 3000 clocks, the ladder has forgotten its start; its state then
    # is the steady state of a record whose first sample lies 3000 clocks later
    clock, first, cycles = table["clock_hz"], 29.52e-9, 3000
    states = step_cycles(table["integrators"], freqs, amps, clock, first, cycles + 1)
    got = ladder.steady_state(table["integrators"], freqs, amps, clock, first + cycles / clock)
    want = dict(zip(ladder.NODES, states[-1]))
    for name in ladder.NODES:
        assert got[name] == pytest.approx(want[name], abs=2e-6), name
    # and from that start the stepped ladder stays on the steady state
    started = ladder.steady_state(table["integrators"], freqs, amps, clock, first)
    assert max(abs(v) for v in started.values()) > 0.01


def test_steady_state_sees_a_half_clock_and_a_sign(table):
    clock, first = table["clock_hz"], 29.52e-9
    right = ladder.steady_state(table["integrators"], [200e3], [0.4], clock, first)
    late = ladder.steady_state(table["integrators"], [200e3], [0.4], clock, first + 0.5 / clock)
    flipped = ladder.steady_state(table["integrators"], [200e3], [-0.4], clock, first)
    # half a clock at 200 kHz moves v5 by about 4 mV
    assert abs(right["v5"] - late["v5"]) > 1e-3
    assert right["v5"] == pytest.approx(-flipped["v5"])
    # the output near t = 0 lags the input: 0.2 V x sin(-phase) with the ladder's own phase
    h = ladder.response(table["integrators"], [200e3], clock, "q")[0, 4]
    assert right["v5"] == pytest.approx(
        np.imag(0.4 * np.exp(2j * np.pi * 200e3 * (first - 0.5 / clock)) * h), rel=1e-12)


def test_start_deck_holds_tones_and_outputs(table):
    entry = {"first_sample_ns": 29.52, "freq_hz": STOPBAND[0], "amplitude_v": STOPBAND[1],
             "node": "xdut"}
    text = ladder.start_deck(table["integrators"], table["clock_hz"], "stopband", entry)
    assert text.count("sin(2*pi*") == 8
    state = ladder.steady_state(table["integrators"], *STOPBAND, table["clock_hz"], 29.52e-9)
    # outp less outn is v5, and each integrator sits at 0.55 V common mode
    values = dict(item.split("=") for line in text.splitlines()
                  if line.startswith((".ic", "+")) for item in line.split()[1:])
    assert float(values["v(outp)"]) - float(values["v(outn)"]) == pytest.approx(state["v5"], abs=1e-6)
    assert float(values["v(xdut.v3p)"]) + float(values["v(xdut.v3n)"]) == pytest.approx(1.1)


@pytest.mark.parametrize("case", ["starts_garbled.toml", "starts_unequal.toml", "no_such_file.toml"])
def test_bad_starts_fail_clearly(case):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "ladder.py"), "--check",
                          "--starts", str(CASES / case)], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith("ladder: ")
    assert "Traceback" not in run.stderr
