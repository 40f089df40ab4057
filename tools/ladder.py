#!/usr/bin/env python3
"""Synthesise the ullscf switched-capacitor ladder from its specification.

Writes spice/ladder_table.json and spice/ladder_caps.spice (both generated) and prints the
capacitor table, the loads of each integrator in each phase, each OTA offset's gain to the
output and the expected response.
"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial as Poly
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent

KEYS = {
    "filter": ["order", "ripple_db", "stopband_db", "cutoff_hz", "clock_hz"],
    "scaling": ["peak_gain", "input_units"],
    "caps": ["dac_unit_um", "unit_um", "min_units", "area_ff_um2", "edge_ff_um"],
    "loads": ["adc_ff", "comparator_ff", "cmfb_ff"],
}

NODES = ["v1", "v2", "v3", "v4", "v5"]


class SpecError(Exception):
    pass


def load_spec(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SpecError(f"{path}: cannot read the ladder specification ({err.strerror})")
    try:
        spec = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: not valid TOML ({err})")
    for table, names in KEYS.items():
        if not isinstance(spec.get(table), dict):
            raise SpecError(f"{path}: table [{table}] is missing")
        for name in names:
            value = spec[table].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{path}: [{table}] {name} must be a number, got {value!r}")
            if not value > 0:
                raise SpecError(f"{path}: [{table}] {name} must be positive, got {value!r}")
        unknown = set(spec[table]) - set(names)
        if unknown:
            raise SpecError(f"{path}: [{table}] has unknown keys {sorted(unknown)}")
    f = spec["filter"]
    if f["order"] != 5:
        raise SpecError(f"{path}: only a fifth-order ladder is implemented, order = {f['order']}")
    if not f["cutoff_hz"] < f["clock_hz"] / 4:
        raise SpecError(f"{path}: cutoff_hz must lie well below clock_hz / 4")
    if not f["ripple_db"] < 3 or not f["stopband_db"] > 10:
        raise SpecError(f"{path}: ripple_db must be under 3 dB and stopband_db over 10 dB")
    return spec


# ---- PROTOTYPE ----

def prewarped_edge(spec):
    f = spec["filter"]
    return 2.0 * math.tan(math.pi * f["cutoff_hz"] / f["clock_hz"])


def ladder_response(elements, s):
    """V(out)/V(source) of the doubly terminated ladder, Rs = RL = 1."""
    c1, l2, c2, c3, l4, c4, c5 = elements
    abcd = np.array([[1, 1], [0, 1]], dtype=complex)[None].repeat(len(s), 0)

    def chain(mat, m):
        return np.einsum("nij,njk->nik", mat, m)

    def shunt(y):
        m = np.zeros((len(s), 2, 2), complex)
        m[:, 0, 0] = 1
        m[:, 1, 0] = y
        m[:, 1, 1] = 1
        return m

    def series(z):
        m = np.zeros((len(s), 2, 2), complex)
        m[:, 0, 0] = 1
        m[:, 0, 1] = z
        m[:, 1, 1] = 1
        return m

    abcd = chain(abcd, shunt(s * c1))
    abcd = chain(abcd, series(s * l2 / (1 + s * s * l2 * c2)))
    abcd = chain(abcd, shunt(s * c3))
    abcd = chain(abcd, series(s * l4 / (1 + s * s * l4 * c4)))
    abcd = chain(abcd, shunt(s * c5 + 1.0))
    return 1.0 / abcd[:, 0, 0]


def prototype(spec):
    """Element values of the doubly terminated ladder (Rs = RL = 1), by Darlington synthesis.

    S21 is the elliptic function, S21 = N/D. Feldtkeller's equation, F(s) F(-s) = D(s) D(-s)
    - N(s) N(-s), gives the reflection polynomial; F = -s (s^2 + a) (s^2 + b) is read from the
    three leading coefficients of that product in u = s^2, -u (u + a)^2 (u + b)^2, so the
    double reflection zeros come out of sums and products, not out of a root finder. The
    input admittance (D - F) / (D + F) (its s^5 terms cancel: a shunt C1 first) then gives
    C1 by partial removal at the higher zero, the L2 C2 tank by its residue there, C3 and the
    L4 C4 tank in the same way at the lower zero, and C5 beside the 1 ohm load. No step
    fits or iterates: at the passband's reflection zeros the response does not move with the
    elements to first order, so a fit of it leaves them uncertain to about 1e-6, and where it
    stops depends on the host (doc/notes/ladder-host-digits.md).

    With Rs = RL the ladder has a mirror twin (C1 and C5, L2 and L4 exchanged); taking the
    higher zero first puts it on L2, the committed design.
    """
    f = spec["filter"]
    wp = prewarped_edge(spec)
    z, p, k = signal.ellip(5, f["ripple_db"], f["stopband_db"], wp, analog=True, output="zpk")
    zeros = sorted({round(abs(x.imag), 12) for x in z})
    if len(zeros) != 2:
        raise SpecError("the elliptic prototype does not have two finite zero pairs")
    za, zb = zeros[1], zeros[0]
    s = Poly([0.0, 1.0])
    d = Poly(np.real(np.poly(p))[::-1])
    n = Poly(np.real(k * np.poly(z))[::-1])

    def mirror(q):
        return Poly(q.coef * (-1.0) ** np.arange(len(q.coef)))

    g = (d * mirror(d) - n * mirror(n)).coef[::2]
    g = np.pad(g, (0, 6 - len(g))) / -g[5]
    a_plus_b = -g[4] / 2
    ab = (-g[3] - a_plus_b ** 2) / 2
    want = -np.array([0.0, ab * ab, 2 * ab * a_plus_b])
    if not (a_plus_b > 0 and ab > 0 and np.allclose(g[:3], want, rtol=1e-9, atol=1e-12)):
        raise SpecError("the elliptic prototype's reflection zeros are not two double pairs on "
                        "the frequency axis")
    refl = -s * (s ** 4 + a_plus_b * s ** 2 + ab)
    num, den = d - refl, Poly((d + refl).coef[:5])

    def value(expr, w):
        v = complex(expr)
        if abs(v.imag) > 1e-9 * abs(v.real) or not v.real > 0:
            raise SpecError(f"the ladder synthesis gave an element not real and positive at "
                            f"{w:.6g}")
        return v.real

    def divide(q, w):
        quot, rem = divmod(q, s ** 2 + w * w)
        if np.max(np.abs(rem.coef)) > 1e-9 * np.max(np.abs(q.coef)):
            raise SpecError(f"the ladder synthesis left a remainder at the zero {w:.6g}")
        return quot

    def shunt_then_tank(num, den, w):
        """Y = num/den: a shunt C, then a series tank resonant at w; the rest's Y."""
        jw = 1j * w
        c = value(num(jw) / den(jw) / jw, w)
        rest = divide(num - c * s * den, w)
        k2 = value(den(jw) / (jw * rest(jw)), w)
        return c, k2, rest, divide(den - k2 * s * rest, w)

    c1, k2, num, den = shunt_then_tank(num, den, za)
    c3, k4, num, den = shunt_then_tank(num, den, zb)
    if len(num.coef) != 2 or len(den.coef) != 1:
        raise SpecError("the ladder synthesis did not end in a shunt C and the load")
    c5, load = num.coef[1] / den.coef[0], num.coef[0] / den.coef[0]
    el = (c1, k2 / za ** 2, 1 / k2, c3, k4 / zb ** 2, 1 / k4, c5)
    w = wp * np.concatenate([np.logspace(-2, 0.7, 400), np.linspace(0.5, 1.2, 200)])
    err = np.max(np.abs(ladder_response(el, 1j * w) - 0.5 * signal.freqs_zpk(z, p, k, w)[1]))
    if not (abs(load - 1) < 1e-9 and c5 > 0 and err < 1e-9):
        raise SpecError(f"the synthesised ladder does not give the elliptic response (load "
                        f"{load:.6g} ohm, worst error {err:.2g})")
    return dict(zip(["C1", "L2", "C2", "C3", "L4", "C4", "C5"], (float(x) for x in el)))


# ---- INTEGRATORS ----

def integrators(el):
    """Charge equations of the LDI ladder with the bilinear correction (R = T = 1).

    Each integrator k: cf * dVk = sum(sign * C * source sampled before the phase)
    + sum(sign * C * dV(source) of its bridges), odd ones transfer in p2, even ones in p1.
    """
    c2 = el["C2"] + 1 / (4 * el["L2"])
    c4 = el["C4"] + 1 / (4 * el["L4"])
    return {
        "v1": {"phase": 2, "cf": el["C1"] + c2 + 0.5,
               "branches": [["vin", 1.0, 1], ["v1", 1.0, -1], ["v2", 1.0, -1]],
               "bridges": [["v3", c2, 1]]},
        "v2": {"phase": 1, "cf": el["L2"],
               "branches": [["v1", 1.0, 1], ["v3", 1.0, -1]], "bridges": []},
        "v3": {"phase": 2, "cf": el["C3"] + c2 + c4,
               "branches": [["v2", 1.0, 1], ["v4", 1.0, -1]],
               "bridges": [["v1", c2, 1], ["v5", c4, 1]]},
        "v4": {"phase": 1, "cf": el["L4"],
               "branches": [["v3", 1.0, 1], ["v5", 1.0, -1]], "bridges": []},
        "v5": {"phase": 2, "cf": el["C5"] + c4 + 0.5,
               "branches": [["v4", 1.0, 1], ["v5", 1.0, -1]],
               "bridges": [["v3", c4, 1]]},
    }


def cycle_matrices(table, value="c"):
    """One clock (p1 then p2) as x' = A x + b u, u being the input sampled at the end of p1."""
    n = len(NODES)
    index = {name: i for i, name in enumerate(NODES)}
    a = np.eye(n)
    b = np.zeros(n)
    for phase in (1, 2):
        m = np.zeros((n, n))
        drive = np.zeros((n, n))
        e = np.zeros(n)
        for name, row in table.items():
            k = index[name]
            m[k, k] += row["cf"] if value == "c" else row["cf_q"]
            for src, c, sign in (row["bridges"] if value == "c" else row["bridges_q"]):
                m[k, index[src]] -= sign * c
            if row["phase"] != phase:
                continue
            for src, c, sign in (row["branches"] if value == "c" else row["branches_q"]):
                if src == "vin":
                    if phase != 2:
                        raise SpecError("the input is sampled in p1 and taken only in p2")
                    e[k] += sign * c
                else:
                    drive[k, index[src]] += sign * c
        step = np.eye(n) + np.linalg.solve(m, drive)
        a = step @ a
        b = step @ b + np.linalg.solve(m, e)
    return a, b


def response(table, freqs_hz, clock_hz, value="c"):
    """Complex response of every integrator output, read at the end of p1."""
    a, b = cycle_matrices(table, value)
    out = []
    for f in freqs_hz:
        z = np.exp(2j * np.pi * f / clock_hz)
        x = np.linalg.solve(z * np.eye(len(NODES)) - a, b * np.sqrt(z))
        out.append(x)
    return np.array(out)


def scale(table, spec):
    """Swing scaling (V1..V4 peak at peak_gain), then one impedance level per integrator."""
    f = spec["filter"]
    freqs = np.linspace(1e3, f["clock_hz"] / 2 * 0.999, 4000)
    peaks = np.max(np.abs(response(table, freqs, f["clock_hz"])), axis=0)
    alpha = {name: spec["scaling"]["peak_gain"] / peaks[i] for i, name in enumerate(NODES)}
    alpha["v5"] = 1.0
    alpha["vin"] = 1.0

    unit = unit_cap(spec["caps"]["unit_um"], spec["caps"])
    dac = unit_cap(spec["caps"]["dac_unit_um"], spec["caps"])
    out = {}
    for name, row in table.items():
        branches = [[s, c * alpha[name] / alpha[s], g] for s, c, g in row["branches"]]
        bridges = [[s, c * alpha[name] / alpha[s], g] for s, c, g in row["bridges"]]
        if name == "v1":
            beta = spec["scaling"]["input_units"] * dac / branches[0][1]
        else:
            smallest = min([c for _, c, _ in branches + bridges] + [row["cf"]])
            beta = spec["caps"]["min_units"] * unit / smallest
        out[name] = {
            "phase": row["phase"],
            "cf": row["cf"] * beta,
            "branches": [[s, c * beta, g] for s, c, g in branches],
            "bridges": [[s, c * beta, g] for s, c, g in bridges],
        }
    return out, alpha


def unit_cap(side_um, caps):
    return 1e-15 * (caps["area_ff_um2"] * side_um ** 2 + caps["edge_ff_um"] * 4 * side_um)


def quantise(table, spec):
    """Each capacitor in whole ladder units, INT1's input too.

    INT1's input is scaled to input_units trim DAC units and then rounded to ladder units:
    drawn in DAC units, its fringe to the bottom plate (about 0.37 fF a unit of either size
    in Magic's extraction) added 9 % against 2.6 % on the ladder units around it.
    """
    caps = spec["caps"]
    unit = unit_cap(caps["unit_um"], caps)
    dac = unit_cap(caps["dac_unit_um"], caps)
    for name, row in table.items():
        row["cf_q"] = max(1, round(row["cf"] / unit)) * unit
        row["branches_q"] = []
        for src, c, sign in row["branches"]:
            if name == "v1" and src == "vin":
                q = max(1, round(spec["scaling"]["input_units"] * dac / unit)) * unit
            else:
                q = max(1, round(c / unit)) * unit
            row["branches_q"].append([src, q, sign])
        row["bridges_q"] = [[s, max(1, round(c / unit)) * unit, g] for s, c, g in row["bridges"]]
    return table


def geometry(value, caps):
    """w and l (um) of one cap_cmim of this value, near square."""
    area, edge = caps["area_ff_um2"] * 1e-15, caps["edge_ff_um"] * 1e-15
    side = math.sqrt(value / area)
    l = max(caps["unit_um"], round(side, 2))
    w = (value - 2 * edge * l) / (area * l + 2 * edge)
    return round(w, 3), l


# ---- NAMES AND LOADS ----

def cap_names(table):
    """Names of the capacitors the SPICE levels use, per side."""
    names = {}
    for name, row in table.items():
        k = name[1]
        names[f"cf{k}"] = row["cf_q"]
        for src, c, _ in row["branches_q"]:
            if src == "vin":
                names["cin1"] = c
            elif src == name:
                names[f"cd{k}"] = c
            else:
                names[f"c{src[1]}{k}"] = c
        for src, c, _ in row["bridges_q"]:
            names[f"cb{src[1]}{k}"] = c
    return names


def loads(table, spec):
    """Capacitance on each integrator output in p1 and p2, per side."""
    ld = spec["loads"]
    out = {}
    for name in NODES:
        phase_of = table[name]["phase"]
        load = {1: ld["cmfb_ff"] * 1e-15, 2: ld["cmfb_ff"] * 1e-15}
        for dst, row in table.items():
            for src, c, _ in row["branches_q"]:
                if src == name:
                    # a branch samples its source in the phase before its own transfer
                    sample = 1 if row["phase"] == 2 else 2
                    load[sample] += c
            for src, c, _ in row["bridges_q"]:
                if src == name:
                    load[1] += c
                    load[2] += c
        if name == "v5":
            load[1] += (ld["adc_ff"] + ld["comparator_ff"]) * 1e-15
            load[2] += ld["comparator_ff"] * 1e-15
        out[name] = {"p1": load[1], "p2": load[2], "transfer": phase_of}
    return out


def offset_gains(table, spec):
    """DC gain from each OTA's input offset to the differential output."""
    a, _ = cycle_matrices(table, "q")
    gains = {}
    index = {n: i for i, n in enumerate(NODES)}
    for name, row in table.items():
        # An offset Vos at the summing node costs each switched capacitor C * Vos a transfer.
        n = len(NODES)
        m = np.zeros((n, n))
        for other, r in table.items():
            k = index[other]
            m[k, k] += r["cf_q"]
            for src, c, sign in r["bridges_q"]:
                m[k, index[src]] -= sign * c
        inject = np.zeros(n)
        inject[index[name]] = -sum(c for _, c, _ in row["branches_q"])
        step = np.linalg.solve(m, inject)
        x = np.linalg.solve(np.eye(n) - a, step)
        gains[name] = x[index["v5"]] + (1.0 if name == "v5" else 0.0)
    return gains


# ---- SETTLED STARTS OF THE WHOLE-CORE DECKS ----

START_KEYS = ["first_sample_ns", "freq_hz", "amplitude_v", "node"]


def load_starts(path):
    """benches/starts.toml: the clock's first input sample and each deck's tones."""
    try:
        starts = tomllib.loads(Path(path).read_text())
    except OSError as err:
        raise SpecError(f"{path}: cannot read the deck starts ({err.strerror})")
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: not valid TOML ({err})")
    if not starts:
        raise SpecError(f"{path}: names no deck")
    for deck, entry in starts.items():
        if not isinstance(entry, dict) or set(entry) != set(START_KEYS):
            raise SpecError(f"{path}: [{deck}] needs exactly {', '.join(START_KEYS)}")
        freqs, amps = entry["freq_hz"], entry["amplitude_v"]
        if not isinstance(freqs, list) or not isinstance(amps, list) or len(freqs) != len(amps) or not freqs:
            raise SpecError(f"{path}: [{deck}] needs one amplitude_v for each freq_hz")
        for value in [entry["first_sample_ns"], *freqs, *amps]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SpecError(f"{path}: [{deck}] holds {value!r} where a positive number belongs")
        if not isinstance(entry["node"], str) or not re.fullmatch(r"[a-z0-9_.]+", entry["node"]):
            raise SpecError(f"{path}: [{deck}] node must name the core instance, got {entry['node']!r}")
    return starts


def steady_state(table, freqs, amplitudes, clock_hz, first_sample_s, value="q"):
    """Every integrator's differential output at t = 0 with the tones running since long before.

    The input is the sum of amplitude * sin(2 pi f t). Cycle n takes its input sample at
    first_sample_s + n / clock_hz, at the end of its p1, and x(0) is the state before that p1:
    INT1, 3 and 5 after their last p2, INT2 and 4 after their last p1.
    """
    state = np.zeros(len(NODES))
    for f, amp, x in zip(freqs, amplitudes, response(table, freqs, clock_hz, value)):
        # response() takes the input of cycle n half a clock after the cycle starts
        start = first_sample_s - 0.5 / clock_hz
        state += np.imag(amp * np.exp(2j * np.pi * f * start) * x)
    return dict(zip(NODES, state))


def start_deck(table, clock_hz, deck, entry):
    """SPICE text: the deck's input sources and its integrator outputs at t = 0."""
    freqs, amps = entry["freq_hz"], entry["amplitude_v"]
    state = steady_state(table, freqs, amps, clock_hz, entry["first_sample_ns"] * 1e-9)
    tones = ", ".join(f"{a:g} V at {f / 1e6:g} MHz" for f, a in zip(freqs, amps))
    lines = [f"* {deck}: input tones ({tones}, differential peak) and every integrator output",
             "* at its steady state for them at t = 0, from the quantised ladder's charge equations.",
             "* Generated by tools/ladder.py --starts from benches/starts.toml; do not edit."]
    if len(freqs) == 1:
        half = amps[0] / 2
        lines += [f"vsp srcp 0 sin(0.55 {half:g} {freqs[0]:g} 0 0 0)",
                  f"vsn srcn 0 sin(0.55 {half:g} {freqs[0]:g} 0 0 180)"]
    else:
        # one B source a side: SIN sources in series slow every time point (stopband-source-stack)
        for name, sign in (("bsp srcp", "+"), ("bsn srcn", "-")):
            terms = " ".join(f"{sign} {a / 2:g}*sin(2*pi*{f:g}*time)" for f, a in zip(freqs, amps))
            lines.append(f"{name} 0 v=0.55 {terms}")
    node = entry["node"]
    names = {"v1": f"{node}.v1", "v2": f"{node}.v2", "v3": f"{node}.v3", "v4": f"{node}.v4", "v5": "out"}
    values = []
    for k, x in state.items():
        values += [f"v({names[k]}p)={0.55 + x / 2:.7f}", f"v({names[k]}n)={0.55 - x / 2:.7f}"]
    lines.append(".ic " + " ".join(values[:4]))
    for i in range(4, len(values), 4):
        lines.append("+ " + " ".join(values[i:i + 4]))
    return "\n".join(lines) + "\n"


def write_starts(table, clock_hz, path):
    starts = load_starts(path)
    for deck, entry in starts.items():
        (ROOT / "benches" / f"{deck}_start.spice").write_text(start_deck(table, clock_hz, deck, entry))
    return starts


# ---- OUTPUT ----

def rounded(data):
    """Floats to ten digits: the fit's last bits differ from host to host."""
    if isinstance(data, float):
        return float(f"{data:.10g}")
    if isinstance(data, dict):
        return {key: rounded(value) for key, value in data.items()}
    if isinstance(data, list):
        return [rounded(value) for value in data]
    return data


def write_outputs(table, alpha, spec, proto):
    caps = spec["caps"]
    names = cap_names(table)
    ld = loads(table, spec)
    data = {
        "generated_by": "tools/ladder.py from spice/ladder.toml; do not edit",
        "clock_hz": spec["filter"]["clock_hz"],
        "prototype": proto,
        "swing_scale": alpha,
        "integrators": table,
        "caps": names,
        "units": {name: round(value / unit_cap(caps["unit_um"], caps)) for name, value in names.items()},
        "loads": ld,
    }
    (ROOT / "spice" / "ladder_table.json").write_text(json.dumps(rounded(data), indent=1) + "\n")

    lines = ["* Ladder capacitors, per side, in farads, with one cap_cmim's w and l in um.",
             "* Generated by tools/ladder.py from spice/ladder.toml; do not edit."]
    for name, value in sorted(names.items()):
        w, l = geometry(value, caps)
        lines.append(f".param {name}={value:.6e} {name}_w={w}u {name}_l={l}u")
    dac = unit_cap(caps["dac_unit_um"], caps)
    lines.append(f".param cu={dac:.6e} cu_w={caps['dac_unit_um']}u cu_l={caps['dac_unit_um']}u")
    for name in NODES:
        k = name[1]
        lines.append(f".param cl_p1_{k}={ld[name]['p1']:.6e} cl_p2_{k}={ld[name]['p2']:.6e}")
    (ROOT / "spice" / "ladder_caps.spice").write_text("\n".join(lines) + "\n")


def report(table, spec, alpha):
    f = spec["filter"]
    unit = unit_cap(spec["caps"]["unit_um"], spec["caps"])
    print(f"unit capacitor {unit * 1e15:.2f} fF; capacitors per side")
    for name, value in sorted(cap_names(table).items()):
        print(f"  {name:6s} {value * 1e15:8.1f} fF  {value / unit:6.1f} units")
    print("load per side (fF) in p1 and p2")
    for name, load in loads(table, spec).items():
        print(f"  int{name[1]}  p1 {load['p1'] * 1e15:7.1f}  p2 {load['p2'] * 1e15:7.1f}"
              f"  (transfers in p{load['transfer']})")
    print("DC gain from each OTA's input offset to the output")
    for name, gain in offset_gains(table, spec).items():
        print(f"  int{name[1]}  {gain:+.3f}")
    print("swing scale " + " ".join(f"{n}={alpha[n]:.3f}" for n in NODES))
    freqs = [200e3, 1.25e6, 2.125e6, 3e6]
    for label, value in (("exact", "c"), ("quantised", "q")):
        h = np.abs(response(table, freqs, f["clock_hz"], value)[:, 4])
        db = 20 * np.log10(h)
        print(f"{label:9s} response: gain {db[0]:.2f} dB, droop {db[0] - db[1]:.2f} dB, "
              f"rejection {db[0] - db[2]:.1f} dB at 2.125 MHz, {db[0] - db[3]:.1f} dB at 3 MHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="?", default=str(ROOT / "spice" / "ladder.toml"))
    parser.add_argument("--check", action="store_true", help="print only; write nothing")
    parser.add_argument("--starts", nargs="?", const=str(ROOT / "benches" / "starts.toml"),
                        help="also write each whole-core deck's input and settled start")
    args = parser.parse_args(argv)
    try:
        spec = load_spec(args.spec)
        proto = prototype(spec)
        table, alpha = scale(integrators(proto), spec)
        table = quantise(table, spec)
    except SpecError as err:
        print(f"ladder: {err}", file=sys.stderr)
        return 2
    report(table, spec, alpha)
    if not args.check:
        write_outputs(table, alpha, spec, proto)
    if args.starts:
        try:
            starts = load_starts(args.starts) if args.check else write_starts(
                table, spec["filter"]["clock_hz"], args.starts)
        except SpecError as err:
            print(f"ladder: {err}", file=sys.stderr)
            return 2
        for deck, entry in starts.items():
            state = steady_state(table, entry["freq_hz"], entry["amplitude_v"],
                                 spec["filter"]["clock_hz"], entry["first_sample_ns"] * 1e-9)
            print(f"{deck} start: " + " ".join(f"{k}={v * 1e3:+.2f} mV" for k, v in state.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
