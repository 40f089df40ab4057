import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ladder  # noqa: E402
import noise  # noqa: E402

TABLE, CLOCK = noise.load_table(ROOT / "spice" / "ladder_table.json")
KT27 = noise.BOLTZMANN * 300.15


def white(tmp_path, name, density, start=1e3, stop=1e10, per_decade=20):
    freq = np.logspace(math.log10(start), math.log10(stop),
                       int(per_decade * math.log10(stop / start)) + 1)
    path = tmp_path / name
    path.write_text("".join(f" {f:.8e}  {density:.8e}\n" for f in freq))
    return path


def spectra_for(tmp_path, densities, adc=1e-12):
    spectra = {}
    for node, d in densities.items():
        spectra[(node, TABLE[node]["phase"])] = noise.read_spectrum(white(tmp_path, node, d))
    spectra["adc"] = noise.read_spectrum(white(tmp_path, "adc", adc))
    return spectra


# ---- SPECTRA ----

def test_white_spectrum_variance(tmp_path):
    freq, density = noise.read_spectrum(white(tmp_path, "w.txt", 10e-9, 1e3, 1e9))
    assert noise.variance(freq, density) == pytest.approx(1e-16 * (1e9 - 1e3), rel=2e-3)


def test_one_pole_spectrum_variance(tmp_path):
    # 4kTR through R and C: kT/C
    r, c = 1e3, 1e-12
    freq = np.logspace(0, 13, 261)
    density = np.sqrt(4 * KT27 * r / (1 + (2 * np.pi * freq * r * c) ** 2))
    path = tmp_path / "rc.txt"
    path.write_text("".join(f"{f:.8e} {d:.8e}\n" for f, d in zip(freq, density)))
    assert noise.variance(*noise.read_spectrum(path)) == pytest.approx(KT27 / c, rel=0.01)


@pytest.mark.parametrize("case", ["spectrum_empty.txt", "spectrum_garbled.txt", "spectrum_ragged.txt"])
def test_bad_spectrum_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(ROOT / "tests" / "cases" / case)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "none.txt")


def test_nan_and_negative_spectrum_fail(tmp_path):
    path = white(tmp_path, "n.txt", 1e-9)
    lines = path.read_text().split("\n")
    bad = tmp_path / "nan.txt"
    bad.write_text("\n".join(lines[:5] + [lines[5].split()[0] + " nan"] + lines[6:]))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(bad)
    bad.write_text("\n".join(lines[:5] + [lines[5].split()[0] + " -1e-9"] + lines[6:]))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(bad)


def op_log(tmp_path, out="0.0065", summing="1e-13", count=10):
    lines = [f"info: op_dev_x{1 + k % 5}_p{1 + k // 5} outputs {out if k == 7 else '0.0065'} V, "
             f"summing nodes {summing if k == 7 else '1e-13'} V from 0.55 and 0.30 V"
             for k in range(count)]
    path = tmp_path / "run.log"
    path.write_text("\n".join(["noise deck"] + lines) + "\n")
    return path


def test_operating_points_pass_and_fail(tmp_path):
    assert len(noise.check_operating_points(op_log(tmp_path))) == 10
    for out, summing in (("0.03", "1e-13"), ("0.0065", "0.05"), ("nan", "1e-13")):
        with pytest.raises(noise.NoiseError):
            noise.check_operating_points(op_log(tmp_path, out, summing))
    with pytest.raises(noise.NoiseError):
        noise.check_operating_points(op_log(tmp_path, count=9))
    with pytest.raises(noise.NoiseError):
        noise.check_operating_points(tmp_path / "none.log")


def test_main_fails_without_spectra(tmp_path):
    op_log(tmp_path)
    assert noise.main([str(tmp_path), "--temp", "27"]) == 1


def test_main_fails_without_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([str(tmp_path)]) == 1


# ---- TRANSFER ----

def test_input_branch_transfer_is_the_filter_response():
    freqs = [200e3, 1.25e6, 2.125e6, 3e6]
    cin = TABLE["v1"]["branches_q"][0][1]
    h = np.abs(noise.transfer(TABLE, "v1", freqs, CLOCK)) * cin
    expected = np.abs(ladder.response(TABLE, freqs, CLOCK, "q")[:, 4])
    assert h == pytest.approx(expected, rel=1e-9)
    assert 20 * math.log10(h[0]) == pytest.approx(-6.1, abs=0.2)


def test_dc_transfer_matches_offset_gains():
    gains = ladder.offset_gains(TABLE, None)
    for node in noise.NODES:
        total = sum(c for _, c, _ in TABLE[node]["branches_q"])
        expected = (gains[node] - (1.0 if node == "v5" else 0.0)) / -total
        assert noise.transfer(TABLE, node, [0.0], CLOCK)[0].real == pytest.approx(expected, rel=1e-6)


def impulse_energy(node, cycles=4000):
    """Output energy of one unit charge, by stepping the phases in time (Parseval)."""
    steps, m = noise.phase_steps(TABLE)
    index = {n: i for i, n in enumerate(noise.NODES)}
    g = np.linalg.solve(m, np.eye(5)[index[node]])
    x = np.zeros(5)
    energy = 0.0
    for n in range(cycles):
        x = steps[1] @ x
        if n == 0 and TABLE[node]["phase"] == 1:
            x = x + g
        energy += x[index["v5"]] ** 2
        x = steps[2] @ x
        if n == 0 and TABLE[node]["phase"] == 2:
            x = x + g
    return energy


@pytest.mark.parametrize("node", ["v1", "v2", "v5"])
def test_whole_band_power_gain_is_impulse_energy(node):
    gain = noise.band_power_gain(TABLE, node, CLOCK, CLOCK / 2, points=20001)
    assert gain == pytest.approx(impulse_energy(node), rel=0.01)


# ---- SOURCES ----

def test_input_ktc_against_hand():
    # 2kT/C on the input branch, -6.1 dB through the passband, white over fs/2
    parts = dict(noise.output_noise(TABLE, spectra_for_quiet(), 27.0, CLOCK, 1.25e6, 0.0))
    cin = TABLE["v1"]["branches_q"][0][1]
    hand = 2 * KT27 / cin * (2 * 1.25e6 / CLOCK) * 10 ** (-6.1 / 10)
    assert parts["ktc_cin1"] == pytest.approx(hand, rel=0.05)


_QUIET = {}


def spectra_for_quiet():
    if not _QUIET:
        freq = np.logspace(3, 10, 141)
        quiet = (freq, np.full_like(freq, 1e-15))
        for node in noise.NODES:
            _QUIET[(node, TABLE[node]["phase"])] = quiet
        _QUIET["adc"] = quiet
    return _QUIET


def test_ktc_follows_temperature():
    cold = dict(noise.output_noise(TABLE, spectra_for_quiet(), -40.0, CLOCK, 1.25e6, 0.0))
    hot = dict(noise.output_noise(TABLE, spectra_for_quiet(), 85.0, CLOCK, 1.25e6, 0.0))
    assert hot["ktc_c12"] / cold["ktc_c12"] == pytest.approx(358.15 / 233.15, rel=1e-9)


def test_ota_source_sums_in_both_orders(tmp_path):
    # white charge densities in pC/sqrt(Hz), 1 kHz to 10 GHz: sampled, they are white over fs/2
    gains = {n: noise.band_power_gain(TABLE, n, CLOCK, 1.25e6) for n in noise.NODES}
    bandwidth = 1e10 - 1e3
    for a, b in ((1e-8, 3e-9), (3e-9, 1e-8)):
        spectra = spectra_for(tmp_path, {"v1": a, "v2": b, "v3": 1e-12, "v4": 1e-12, "v5": 1e-12})
        parts = dict(noise.output_noise(TABLE, spectra, 27.0, CLOCK, 1.25e6, 0.0))
        white = dict(noise.output_noise(TABLE, spectra, 27.0, CLOCK, 1.25e6, 0.0, white=True))
        for node, d in (("v1", a), ("v2", b)):
            expected = (d * noise.CHARGE_UNIT) ** 2 * bandwidth * gains[node]
            name = f"ota_int{node[1]}_p{TABLE[node]['phase']}"
            assert parts[name] == pytest.approx(expected, rel=0.01)
            assert white[name] == pytest.approx(expected, rel=0.01)


def band_spectrum(centre, width, density=1e-9):
    """A density that is `density` within centre +- width/2 and 1e-12 of it elsewhere."""
    freq = np.union1d(np.logspace(3, 10, 701), np.linspace(centre - width, centre + width, 401))
    d = np.where(abs(freq - centre) < width / 2, density, density * 1e-12)
    return freq, d


def test_slow_noise_goes_through_the_ladder_at_its_own_frequency():
    # a band at 100 kHz: the sampled sequence holds it at 100 kHz; the same band at fs - 100 kHz
    # aliases there; at 3 MHz it stays above the 1.25 MHz band
    width = 20e3
    var = 1e-18 * width
    h2 = abs(noise.transfer(TABLE, "v3", [100e3], CLOCK)[0]) ** 2
    gain = noise.band_power_gain(TABLE, "v3", CLOCK, 1.25e6)
    quiet = spectra_for_quiet()
    for centre, expected in ((100e3, var * h2), (CLOCK - 100e3, var * h2), (3e6, 0.0)):
        spectra = dict(quiet)
        spectra[("v3", 2)] = band_spectrum(centre, width)
        got = dict(noise.output_noise(TABLE, spectra, 27.0, CLOCK, 1.25e6, 0.0, points=2501))
        scale = noise.CHARGE_UNIT ** 2
        assert got["ota_int3_p2"] / scale == pytest.approx(expected, rel=0.03, abs=1e-3 * var * h2)
        white = dict(noise.output_noise(TABLE, spectra, 27.0, CLOCK, 1.25e6, 0.0, white=True))
        assert white["ota_int3_p2"] / scale == pytest.approx(var * gain, rel=0.01)


def test_sampled_white_spectrum_is_white_over_half_the_clock():
    freq = np.logspace(3, 10, 141)
    at = np.linspace(0, CLOCK / 2, 11)
    psd = noise.sampled_psd(freq, np.full_like(freq, 1e-9), at, CLOCK)
    assert psd == pytest.approx(np.full_like(at, 1e-18 * (1e10 - 1e3) * 2 / CLOCK), rel=0.01)


def test_trim_dac_units_are_the_cells():
    # 190 cap_cmim of 1.14 um in the trimdac cell's netlist, 95 half units a side
    text = (ROOT / "build" / "trimdac.spice").read_text()
    units = re.findall(r"^XC[xyr]\S* \S+ \S+ cap_cmim w=(\S+) l=(\S+) m=1$", text, re.M)
    assert len(units) == 190 == 2 * noise.DAC_UNITS
    assert set(units) == {("1.14e-6", "1.14e-6")}
    assert noise.DAC_UNITS * noise.unit_cap(noise.DAC_UNIT_UM) == pytest.approx(203e-15, rel=0.01)


def run_ngspice(tmp_path, case):
    assert shutil.which("ngspice"), "ngspice is needed"
    (tmp_path / case).write_text((ROOT / "tests" / "cases" / case).read_text())
    run = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run


def test_branch_charge_against_a_known_answer(tmp_path):
    # tests/cases/noise_branch.sp: one branch (Cs 100 fF, switches of 500 ohm) into an integrator
    # (Cf 200 fF, 90 fF on the summing node) with a noiseless amplifier of gain 1e5
    run_ngspice(tmp_path, "noise_branch.sp")
    var = {out: noise.variance(*noise.read_spectrum(tmp_path / f"noise_branch_{out}.txt"))
           * noise.CHARGE_UNIT ** 2 for out in ("qa", "fa", "qb", "fb")}
    cs, cp, cn = 100e-15, 90e-15, 10e-12
    # a: the switches alone, 2kT Cs through the branch; Cf x (vo - vs) agrees, as the
    # amplifier holds the summing node
    assert var["qa"] == pytest.approx(2 * KT27 * cs, rel=0.1)
    assert math.sqrt(var["fa"] / var["qa"]) == pytest.approx(1.0, rel=0.02)
    # b: the amplifier's input noise alone (kT/cn a side): Cs times it through the branch,
    # (Cs + Cp) times it as Cf x (vo - vs), 1.9 times too high
    assert var["qb"] == pytest.approx(2 * KT27 * cs ** 2 / cn, rel=0.1)
    assert math.sqrt(var["fb"] / var["qb"]) == pytest.approx((cs + cp) / cs, rel=0.03)


def test_main_prints_the_figures(tmp_path, capsys):
    op_log(tmp_path)
    for node in noise.NODES:
        phase = TABLE[node]["phase"]
        white(tmp_path, f"noise_x{node[1]}_p{phase}.txt", 1e-8)
        white(tmp_path, f"noise_cf_x{node[1]}_p{phase}.txt", 2e-8)
    white(tmp_path, "noise_adc_p1.txt", 1e-9)
    assert noise.main([str(tmp_path), "--temp", "27"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^out_uvrms = \d+\.\d+$", out, re.M)
    assert "(2.00 times)" in out
    (tmp_path / "noise_cf_x3_p2.txt").unlink()
    assert noise.main([str(tmp_path), "--temp", "27"]) == 1


def test_read_noise_goes_straight_to_the_output(tmp_path):
    spectra = spectra_for(tmp_path, {n: 1e-12 for n in noise.NODES}, adc=4e-9)
    parts = dict(noise.output_noise(TABLE, spectra, 27.0, CLOCK, 1.25e6, 0.0))
    assert parts["read_int5_p1_adc"] == pytest.approx(16e-18 * (1e10 - 1e3) * 0.1, rel=0.01)


def test_missing_transfer_phase_spectrum_fails():
    spectra = dict(spectra_for_quiet())
    del spectra[("v3", 2)]
    with pytest.raises(noise.NoiseError):
        noise.output_noise(TABLE, spectra, 27.0, CLOCK, 1.25e6, 0.0)


def test_kit_resistors_make_4ktr_noise(tmp_path):
    import os
    import re
    import shutil
    import subprocess

    pdk = os.environ.get("PDK_ROOT")
    assert pdk and shutil.which("ngspice"), "PDK_ROOT and ngspice are needed"
    deck = (ROOT / "tests" / "cases" / "resistor_noise.sp").read_text().replace("PDK_ROOT", pdk)
    (tmp_path / "r.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    values = dict(re.findall(r"^(r_rppd|r_rsil|e_rppd|e_rsil) = (\S+)$", run.stdout, re.M))
    assert len(values) == 4, run.stdout[-2000:] + run.stderr[-2000:]
    for name in ("rppd", "rsil"):
        r = float(values[f"r_{name}"])
        assert float(values[f"e_{name}"]) == pytest.approx(math.sqrt(4 * KT27 * r), rel=0.01)
    assert float(values["r_rppd"]) == pytest.approx(1250, rel=0.2)
