import copy
import json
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
    before = (TABLE.read_text(), (ROOT / "spice" / "ladder_caps.spice").read_text())
    subprocess.run([sys.executable, str(ROOT / "tools" / "ladder.py")], check=True,
                   capture_output=True)
    after = (TABLE.read_text(), (ROOT / "spice" / "ladder_caps.spice").read_text())
    assert before == after


@pytest.mark.parametrize("case", ["ladder_garbled.toml", "ladder_missing_key.toml",
                                  "ladder_bad_value.toml", "no_such_file.toml"])
def test_bad_spec_fails_clearly(case):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "ladder.py"), "--check",
                          str(CASES / case)], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.startswith("ladder: ")
    assert "Traceback" not in run.stderr
