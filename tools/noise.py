#!/usr/bin/env python3
"""Output noise of the ladder from .noise spectra of each integrator's network and kT/C, an estimate."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NODES = ["v1", "v2", "v3", "v4", "v5"]
BOLTZMANN = 1.380649e-23

# trim DAC: 95 half units a side, cap_cmim of 1.14 um (cells/trimdac.sch: 1 + 2 + 4 + 8 + 16 + 32
# on the bits and 32 on the reference, 190 in the cell), every one taken as switched each clock,
# so its kT/C is a bound
DAC_UNITS = 95
DAC_UNIT_UM = 1.14
# benches/noise.sp writes each island's charge in pC (1 V of its controlled sources is 1 pC)
CHARGE_UNIT = 1e-12


class NoiseError(Exception):
    pass


# ---- SPECTRA ----

def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from an ngspice wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NoiseError(f"{path}: cannot read the noise spectrum ({err.strerror})")
    rows = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}")
        if len(row) != 2:
            raise NoiseError(f"{path}:{number}: {len(row)} columns, expected frequency and density")
        rows.append(row)
    if len(rows) < 10:
        raise NoiseError(f"{path}: holds {len(rows)} rows, too few for a spectrum")
    data = np.array(rows)
    freq, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: holds nan or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"{path}: negative noise density")
    return freq, density


def check_operating_points(path, out_max=0.02, sum_max=0.04):
    """The held networks' operating points from the deck's log: every output and summing node
    pair near 0.55 and 0.30 V, summed over the two sides, in every network and phase."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NoiseError(f"{path}: cannot read the deck's log ({err.strerror})")
    found = re.findall(r"^info: op_dev_(x\d)_p(\d) outputs (\S+) V, summing nodes (\S+) V", text, re.M)
    if len(found) != 10:
        raise NoiseError(f"{path}: {len(found)} operating points of 10 in the log")
    for net, phase, out, summing in found:
        try:
            out, summing = float(out), float(summing)
        except ValueError:
            raise NoiseError(f"{path}: unreadable operating point of {net} in p{phase}")
        if not (out <= out_max and summing <= sum_max):
            raise NoiseError(f"{net} in p{phase} is held {out * 1e3:.1f} mV from 0.55 V at its "
                             f"outputs and {summing * 1e3:.1f} mV from 0.30 V at its summing nodes")
    return found


def variance(freq, density):
    """Integral of density^2 over the spectrum's whole range, on a log grid."""
    psd = density ** 2
    return float(np.trapezoid(psd * freq, np.log(freq)))


def sampled_psd(freq, density, at, clock_hz):
    """One-sided PSD at the frequencies `at` (0 to clock_hz/2) of the spectrum sampled once a
    clock: S(f) + sum over k >= 1 of S(k fs - f) + S(k fs + f). A part below fs/2 stays at its
    own frequency; the rest lands where it aliases. The spectrum is 0 above its last frequency
    and taken flat below its first, interpolated linearly in log frequency between."""
    psd = density ** 2
    logf = np.log(freq)
    at = np.asarray(at, dtype=float)

    def s(f):
        f = np.asarray(f, dtype=float)
        out = np.interp(np.log(np.maximum(f, freq[0])), logf, psd)
        return np.where(f > freq[-1], 0.0, out)

    total = s(at)
    images = int(math.ceil(freq[-1] / clock_hz)) + 1
    for k in range(1, images + 1):
        total = total + s(k * clock_hz - at) + s(k * clock_hz + at)
    return total


# ---- LADDER ----

def charge_matrix(table):
    n = len(NODES)
    index = {name: i for i, name in enumerate(NODES)}
    m = np.zeros((n, n))
    for name, row in table.items():
        k = index[name]
        m[k, k] += row["cf_q"]
        for src, c, sign in row["bridges_q"]:
            m[k, index[src]] -= sign * c
    return m


def phase_steps(table):
    """State step of p1 and p2 (x -> P x), from the charge equations with quantised values."""
    n = len(NODES)
    index = {name: i for i, name in enumerate(NODES)}
    m = charge_matrix(table)
    steps = {}
    for phase in (1, 2):
        drive = np.zeros((n, n))
        for name, row in table.items():
            if row["phase"] != phase:
                continue
            for src, c, sign in row["branches_q"]:
                if src != "vin":
                    drive[index[name], index[src]] += sign * c
        steps[phase] = np.eye(n) + np.linalg.solve(m, drive)
    return steps, m


def transfer(table, node, freqs, clock_hz):
    """Filter output (v5 at the end of p1) per unit charge put on node's summing node at the
    end of its transfer phase."""
    steps, m = phase_steps(table)
    index = {name: i for i, name in enumerate(NODES)}
    inject = np.zeros(len(NODES))
    inject[index[node]] = 1.0
    g = np.linalg.solve(m, inject)
    p1, p2 = steps[1], steps[2]
    a = p2 @ p1
    out = index["v5"]
    phase = table[node]["phase"]
    h = []
    for f in freqs:
        z = np.exp(2j * np.pi * f / clock_hz)
        resolvent = np.linalg.inv(z * np.eye(len(NODES)) - a)
        if phase == 2:
            x = p1 @ resolvent @ g
        else:
            x = p1 @ resolvent @ (p2 @ g) + g
        h.append(x[out])
    return np.array(h)


def band_power_gain(table, node, clock_hz, band_hz, points=2001):
    """(2/fs) times the integral of |H|^2 from 0 to band_hz: the output variance in the band
    per unit charge variance of a white sequence injected once a clock."""
    freqs = np.linspace(0.0, band_hz, points)
    h2 = np.abs(transfer(table, node, freqs, clock_hz)) ** 2
    return 2.0 / clock_hz * float(np.trapezoid(h2, freqs))


def unit_cap(side_um, area_ff_um2=1.5, edge_ff_um=0.04):
    return 1e-15 * (area_ff_um2 * side_um ** 2 + edge_ff_um * 4 * side_um)


# ---- SOURCES ----

def sources(table, spectra, temp_c, dac_cap):
    """Every noise source as (name, node, white variance, spectrum): node None goes to the output
    with gain 1. A source with a spectrum has white variance None.

    spectra[(node, phase)] is the differential charge density (pC/sqrt(Hz)) through the branches
    of that integrator's summing island held in its transfer phase; spectra["adc"] is the voltage
    density on the ADC's capacitors in p1, where the output is read.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    out = []
    for node in NODES:
        row = table[node]
        phase = row["phase"]
        if (node, phase) not in spectra:
            raise NoiseError(f"no spectrum of int{node[1]} in p{phase}, its transfer phase")
        freq, density = spectra[(node, phase)]
        out.append((f"ota_int{node[1]}_p{phase}", node, None, (freq, density * CHARGE_UNIT)))
        for src, c, _ in row["branches_q"]:
            out.append((f"ktc_c{src[1] if src != 'vin' else 'in'}{node[1]}", node, 2 * kt * c, None))
    out.append(("ktc_dac", "v1", 2 * kt * dac_cap, None))
    if "adc" not in spectra:
        raise NoiseError("no spectrum of the ADC's capacitors in p1, where the output is read")
    out.append(("read_int5_p1_adc", None, None, spectra["adc"]))
    return out


def output_noise(table, spectra, temp_c, clock_hz, band_hz, dac_cap, white=False, points=501):
    """In-band output variance of every source, in V^2.

    A white source spreads over 0 to fs/2. A spectrum is sampled once a clock
    (sampled_psd) and goes through the ladder at the frequency where it lands; with white=True
    it is folded as white instead (its whole variance spread over 0 to fs/2), the former
    treatment, kept for comparison."""
    gains = {node: band_power_gain(table, node, clock_hz, band_hz) for node in NODES}
    # linear through the band, and log from 1 Hz so that a spectrum rising as 1/f toward low
    # frequencies is followed there
    freqs = np.union1d(np.linspace(0.0, band_hz, points), np.logspace(0, math.log10(band_hz), 241))
    h2 = {node: np.abs(transfer(table, node, freqs, clock_hz)) ** 2 for node in NODES}
    h2[None] = np.ones_like(freqs)
    result = []
    for name, node, var, spectrum in sources(table, spectra, temp_c, dac_cap):
        gain = 2.0 * band_hz / clock_hz if node is None else gains[node]
        if spectrum is None:
            result.append((name, var * gain))
        elif white:
            result.append((name, variance(*spectrum) * gain))
        else:
            psd = sampled_psd(*spectrum, freqs, clock_hz)
            result.append((name, float(np.trapezoid(h2[node] * psd, freqs))))
    return result


def load_table(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise NoiseError(f"{path}: cannot read the ladder table ({err})")
    try:
        return data["integrators"], float(data["clock_hz"])
    except (KeyError, TypeError, ValueError):
        raise NoiseError(f"{path}: no integrators or clock_hz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rundir", help="folder with noise_xK_pP.txt from benches/noise.sp")
    parser.add_argument("--table", default=str(ROOT / "spice" / "ladder_table.json"))
    parser.add_argument("--temp", type=float, help="degrees C; default $SIGNOFF_TEMP")
    parser.add_argument("--band", type=float, default=1.25e6)
    parser.add_argument("--swing", type=float, default=0.8 / (2 * math.sqrt(2)),
                        help="full-scale sine, Vrms differential (0.8 Vppd)")
    args = parser.parse_args(argv)
    try:
        temp = args.temp
        if temp is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise NoiseError("no temperature: give --temp or set SIGNOFF_TEMP")
            temp = float(os.environ["SIGNOFF_TEMP"])
        check_operating_points(Path(args.rundir) / "run.log")
        table, clock_hz = load_table(args.table)
        spectra, former = {}, {}
        for node in NODES:
            phase = table[node]["phase"]
            spectra[(node, phase)] = read_spectrum(Path(args.rundir) / f"noise_x{node[1]}_p{phase}.txt")
            former[(node, phase)] = read_spectrum(Path(args.rundir) / f"noise_cf_x{node[1]}_p{phase}.txt")
        spectra["adc"] = former["adc"] = read_spectrum(Path(args.rundir) / "noise_adc_p1.txt")
        dac_cap = DAC_UNITS * unit_cap(DAC_UNIT_UM)
        parts = output_noise(table, spectra, temp, clock_hz, args.band, dac_cap)
        folded = output_noise(table, spectra, temp, clock_hz, args.band, dac_cap, white=True)
        old = output_noise(table, former, temp, clock_hz, args.band, dac_cap, white=True)
    except NoiseError as err:
        print(f"noise: {err}", file=sys.stderr)
        return 1

    total = sum(v for _, v in parts)
    ktc = sum(v for name, v in parts if name.startswith("ktc"))
    print("info: estimate from .noise of each network held in each phase, plus kT/C "
          "(no periodic noise analysis); 0 to %.3g MHz" % (args.band / 1e6))
    print(f"info: trim DAC kT/C bound on {DAC_UNITS} half units a side, "
          f"{dac_cap * 1e15:.1f} fF")
    for (name, v), (_, w) in zip(parts, folded):
        print(f"info: {name} {math.sqrt(v) * 1e6:.2f} uVrms ({100 * v / total:.1f} %), "
              f"{math.sqrt(w) * 1e6:.2f} folded as white")
    for key, spectrum in spectra.items():
        if key == "adc":
            print(f"info: on the ADC's capacitors in p1 {math.sqrt(variance(*spectrum)) * 1e6:.1f} uVrms, "
                  "1 kHz to 10 GHz")
            continue
        q = math.sqrt(variance(*spectrum)) * CHARGE_UNIT / 1e-15
        qcf = math.sqrt(variance(*former[key])) * CHARGE_UNIT / 1e-15
        print(f"info: int{key[0][1]} in p{key[1]}: {q:.4f} fC through its branches, "
              f"{qcf:.4f} fC as Cf x its voltage ({qcf / q:.2f} times), 1 kHz to 10 GHz")
    print(f"info: kT/C sum {math.sqrt(ktc) * 1e6:.2f} uVrms, OTA networks {math.sqrt(total - ktc) * 1e6:.2f} uVrms")
    print(f"info: folded as white from 1 kHz {math.sqrt(sum(v for _, v in folded)) * 1e6:.2f} uVrms; "
          f"the former measure (Cf x its voltage, folded as white) {math.sqrt(sum(v for _, v in old)) * 1e6:.2f} uVrms")
    print("info: an estimate, not a periodic noise analysis")
    print(f"out_uvrms = {math.sqrt(total) * 1e6:.3f}")
    print(f"dr_db = {20 * math.log10(args.swing / math.sqrt(total)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
