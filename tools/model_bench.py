#!/usr/bin/env python3
"""The model bench: block simulations at signoff's corner and sample, then the real-number model.

Run by signoff as a command bench (cells from $SIGNOFF_NETLIST, models from $SIGNOFF_HEADER,
work in $SIGNOFF_DIR). The block decks measure, at this corner and mismatch sample:
  - each of the five OTAs (with its CMFB, one shared bias): the summing-node voltage it needs
    to hold each output, from a DC sweep;
  - every ladder capacitor, both sides, from an AC run;
  - the trim DAC's charge into INT1's summing nodes a clock, at the codes that set each bit
    rising from 0 and falling from 63, wired exactly as spice/ullscf_core.spice wires it and
    driven by the core's phase generator;
  - the comparator behind its swap network: its decisions at +-20 mV in both swap states
    (benches/comp.sp) and its threshold in both (benches/compos.sp).
ullscf_model.sv then runs the whole calibration with the real ullscf_cal, and a 0.8 Vppd
200 kHz tone at trim 32.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402

CLOCK_HZ = 25e6
TCLK = 40e-9
SWEEP_V = 0.45  # OTA sweep: differential output from -SWEEP_V to SWEEP_V
SWEEP_STEP_V = 0.025
FOLLOW_V = 0.02  # largest distance of an OTA's output from its target in the sweep
FIT_ORDER = 5
DAC_CODES = [32, 0, 1, 2, 4, 8, 16, 63, 62, 61, 59, 55, 47, 31]
DAC_CLOCKS = 3  # a code's clocks: the first settles, the last two are measured
DAC_COUNTER_F = 10e-12  # bench capacitor that counts the DAC's charge
# The DAC deck runs at ngspice's default reltol (signoff sets 1e-4), as the whole-core decks
# do: at tt its charges a clock moved by at most 0.002 fC (0.2 % of an LSB) against reltol 1e-5,
# in 13 s instead of 35 s. The comparator decks keep 1e-4, where compos.sp runs in CI: at 1e-3
# one sample stopped on "timestep too small" at the clock. rshunt (1e12 ohm on every node,
# 0.3 pA at 0.3 V) lets the operating points of the phase generator and the swap network
# converge: without it they failed at vcmo in 2 and 3 of 30 samples at ss_cold
# (doc/notes/model-bench.md).
DAC_OPTIONS = ".options reltol=1e-3 rshunt=1e12"
COMPARATOR_OPTIONS = ".options rshunt=1e12"
SIGN_MV = 20.0  # comparator polarity inputs: beyond its 10 mV threshold budget
TONE_SETTLE = 950  # model cycles before a record: the poles have rung down
TONE_COUNT = 250
INTEGRATORS = {
    # name: feedback, branches and bridges, as in ullscf_model.sv
    1: ["cf1", "cin1", "cd1", "c21", "cb31"],
    2: ["cf2", "c12", "c32"],
    3: ["cf3", "c23", "c43", "cb13", "cb53"],
    4: ["cf4", "c34", "c54"],
    5: ["cf5", "c45", "cd5", "cb35"],
}


class BenchError(Exception):
    pass


# ---- RUNNING NGSPICE ----

def deck_text(title, body, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n{kit_cells(body, netlist)}{body}\n.end\n"


def flatten(path, seen=()):
    """A deck's text with every .include written out, each path taken from its own file."""
    path = path.resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match:
            lines.append(flatten(path.parent / match.group(1).strip("\"'"), (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def kit_cells(body, netlist):
    """The kit's standard cells that a deck places and $SIGNOFF_NETLIST does not define."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    text = re.sub(r"^\.include\s+(\S+)", lambda m: flatten(Path(m.group(1).strip("\"'"))), body,
                  flags=re.M | re.I)
    wanted = sorted(set(re.findall(r"\b(sg13g2_\w+)\s*$", text, re.M)) - defined)
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not library.exists():
        raise BenchError(f"the kit's standard cells are not at {library}")
    text = library.read_text()
    found = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{library} has no {name}")
        found.append(match.group(0))
    return "* kit cells placed here\n" + "\n".join(found) + "\n"


def run_spice(name, text, folder, timeout=600):
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice did not end in {timeout} s") from error
    output = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode:
        raise BenchError(f"{name}: ngspice stopped with exit code {done.returncode} (see {log})")
    bad = spice_errors(output)
    if bad:
        raise BenchError(f"{name}: ngspice reported '{bad[0]}' (see {log})")
    print(f"block {name}: {time.time() - started:.1f} s")
    return output


# A line of these voids a run. "gmin stepping failed" is no error: ngspice goes on to another
# way to the operating point and says so if every way fails.
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|error:)|[Tt]imestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|[Tt]ransient op failed|no such vector|"
                         r"Unable to open", re.M)


def spice_errors(output):
    return [match.group(0).strip() for match in SPICE_ERROR.finditer(output)]


def measures(output, names):
    """The value of each .meas or echo line 'name = number' in an ngspice log."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
        if len(found) != 1:
            raise BenchError(f"expected one value of {name} in the log, found {found!r}")
        values[name] = float(found[0])
    return values


def core_lines(names, path=None):
    """Instance lines of spice/ullscf_core.spice, continuation lines joined."""
    path = path or ROOT / "spice" / "ullscf_core.spice"
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in names:
            found[fields[0]] = line
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{path} has no instance {', '.join(missing)}")
    return [found[n] for n in names]


def absolute_includes(text, folder):
    return re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(folder / m.group(1)).resolve()}",
                  text, flags=re.M)


# ---- OTA CURVES ----

def ota_deck():
    lines = [
        "* SUPPLIES AND REFERENCES",
        "vdda vdda 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "iref vddb ibias 20u",
        "vcmo_src vcmo_s 0 0.55",
        "rcmo vcmo_s vcmo 50",
        "vcmi_src vcmi_s 0 0.3",
        "rcmi vcmi_s vcmi 50",
        "vp1b p1b 0 0",
        "vp2b p2b 0 {vdd+0.55}",
        "vt vt 0 0",
        "xbias vddb 0 ibias vbp vcasp vcasn vbn vbcm bias",
        "* Each OTA with its CMFB, as in otaos.sp, with the bench-only loop moved to hold the",
        "* differential output at v(vt): the inputs settle at what the OTA needs to hold it.",
    ]
    nodesets = []
    for k in INTEGRATORS:
        lines += [
            f"xota{k} vdda 0 inp{k} inn{k} outp{k} outn{k} cmc{k} vbp vcasp vcasn vbn ota",
            f"xcmfb{k} vdda 0 outp{k} outn{k} cmc{k} vcmo vbcm p1b p2b cmfb",
            f"efbp{k} fbp{k} 0 vol='v(vcmi) - 0.5*(v(outp{k}) - v(outn{k}) - v(vt))'",
            f"efbn{k} fbn{k} 0 vol='v(vcmi) + 0.5*(v(outp{k}) - v(outn{k}) - v(vt))'",
            f"lfbp{k} fbp{k} inp{k} 1G",
            f"lfbn{k} fbn{k} inn{k} 1G",
            f"ecmc{k} cmcdc{k} 0 vol='v(vbcm) + 0.5*(v(outp{k}) + v(outn{k})) - v(vcmo)'",
            f"lcmc{k} cmcdc{k} cmc{k} 1G",
        ]
        nodesets += [f"v(outp{k})=0.55 v(outn{k})=0.55 v(inp{k})=0.3 v(inn{k})=0.3 v(cmc{k})=0.42",
                     f"v(xota{k}.x1)=0.42 v(xota{k}.x2)=0.42 v(xota{k}.f1)=0.18 v(xota{k}.f2)=0.18"]
    lines += [".nodeset " + " ".join(nodesets[:2])] + ["+ " + n for n in nodesets[2:]]
    vectors = " ".join(f"v(outp{k})-v(outn{k}) v(inn{k})-v(inp{k})" for k in INTEGRATORS)
    # each half of the sweep starts from zero output, where the nodesets hold: a sweep from
    # -0.45 V once found its first point with the outputs latched at the rails
    lines += [
        ".control",
        "option rshunt=1e12",
        "set wr_singlescale",
        f"dc vt 0 {SWEEP_V + SWEEP_STEP_V / 2} {SWEEP_STEP_V}",
        f"wrdata ota_up.txt {vectors}",
        f"dc vt 0 {-SWEEP_V - SWEEP_STEP_V / 2} {-SWEEP_STEP_V}",
        f"wrdata ota_down.txt {vectors}",
        ".endc",
    ]
    return "\n".join(lines)


def read_ota_curves(*paths):
    """Columns: the target output, then (vo, x) for each integrator. Every output must have
    followed its target."""
    rows = []
    for path in paths:
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from error
        if data.shape[1] != 1 + 2 * len(INTEGRATORS):
            raise BenchError(f"{path}: expected {1 + 2 * len(INTEGRATORS)} columns, found {data.shape[1]}")
        rows.append(data)
    data = np.concatenate(rows)
    data = data[np.argsort(data[:, 0], kind="stable")]
    if data.shape[0] < FIT_ORDER + 3:
        raise BenchError(f"{', '.join(map(str, paths))}: {data.shape[0]} points, too few to fit")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{', '.join(map(str, paths))}: a value is not finite")
    curves = {}
    for i, k in enumerate(INTEGRATORS):
        vo, x = data[:, 2 * i + 1], data[:, 2 * i + 2]
        worst = float(np.max(np.abs(vo - data[:, 0])))
        if worst > FOLLOW_V:
            raise BenchError(f"OTA {k} did not hold its output: {1e3 * worst:.1f} mV from its target")
        curves[k] = (vo, x)
    return curves


def fit_curve(vo, x):
    """g(vo) = g0 + g1 vo + ... + g5 vo^5, least squares; its worst residual (V)."""
    if np.ptp(vo) < 0.5:
        raise BenchError(f"the output swept only {np.ptp(vo):.3f} V: the OTA did not follow")
    coef = np.polynomial.polynomial.polyfit(vo, x, FIT_ORDER)
    residual = float(np.max(np.abs(np.polynomial.polynomial.polyval(vo, coef) - x)))
    return list(coef), residual


# ---- CAPACITORS ----

def ladder_caps(path=None):
    """Each ladder capacitor as (w, l, units): INT1's are arrays of units (spice/int1.spice),
    the others single capacitors (spice/ladder_caps.spice)."""
    path = path or ROOT / "spice"
    caps = {}
    params = (path / "ladder_caps.spice").read_text()
    for name, w, l in re.findall(r"\b(c\w+)_w=([0-9.]+)u \1_l=([0-9.]+)u", params):
        caps[name] = (float(w), float(l), 1)
    for w, l, m, name in re.findall(r"cap_cmim w=([0-9.]+)u l=([0-9.]+)u m=(\d+)\s+\$ (\w+)",
                                    (path / "int1.spice").read_text()):
        caps[name] = (float(w), float(l), int(m))
    wanted = [c for names in INTEGRATORS.values() for c in names]
    missing = [c for c in wanted if c not in caps]
    if missing:
        raise BenchError(f"no size found for {', '.join(missing)}")
    return {c: caps[c] for c in wanted}


def caps_deck(caps):
    """Every unit its own instance, as drawn, so that each takes its own mismatch."""
    lines = ["vac drive 0 dc 0 ac 1"]
    for name, (w, l, units) in caps.items():
        for side in "pn":
            for u in range(units):
                lines.append(f"vm_{name}_{side}_{u} drive t_{name}_{side}_{u} 0")
                lines.append(f"xc_{name}_{side}_{u} t_{name}_{side}_{u} 0 cap_cmim w={w}u l={l}u")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for name, (w, l, units) in caps.items():
        for side in "pn":
            total = " + ".join(f"i(vm_{name}_{side}_{u})" for u in range(units))
            lines.append(f"let c_{name}_{side} = imag({total})/(2*pi*1e6)")
            lines.append(f"echo \"cap_{name}_{side} = $&c_{name}_{side}\"")
    lines.append(".endc")
    return "\n".join(lines)


def read_caps(output, caps):
    values = measures(output, [f"cap_{n}_{s}" for n in caps for s in "pn"])
    result = {}
    for name in caps:
        p, n = abs(values[f"cap_{name}_p"]), abs(values[f"cap_{name}_n"])
        if not (p > 1e-15 and n > 1e-15):
            raise BenchError(f"capacitor {name} reads {p:g} and {n:g} F")
        result[name] = (p + n) / 2
    return result


# ---- TRIM DAC ----

def dac_deck(codes=DAC_CODES):
    phase, dac, *decoupling = core_lines(["xphase", "xdac", "xrdo", "xdco", "xrdi", "xdci"])
    first = 10e-9  # first rising clock edge
    lines = [
        "vdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vcmo_src vcmo_s 0 0.55",
        "rcmo vcmo_s vcmo 50",
        "vcmi_src vcmi_s 0 0.3",
        "rcmi vcmi_s vcmi 50",
        "vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 19n 40n)",
        "rclk clk_s clk 50",
        "* the phases loaded as by the integrators' switches, roughly (comp.sp's loads)",
        "cp1 p1 vss 1p",
        "cp2 p2 vss 1p",
        "cp1e p1e vss 0.5p",
        "cp2e p2e vss 0.5p",
        "* the core's own lines",
        phase, dac, *decoupling,
        "* INT1's summing nodes held at the input common mode. The charge into them is counted",
        "* on a bench capacitor by a current source that copies theirs (from 1 ns, after the",
        "* operating point), so that it is integrated as the circuit's own charges are:",
        "* integrating the sources' currents between time points (.meas integ) read 0.9 fC, an",
        "* LSB, apart between reltol 1e-4 and 1e-5.",
        "vs1p s1p 0 0.3",
        "vs1n s1n 0 0.3",
        "bqd 0 qd i=u(time - 1n) * (i(vs1n) - i(vs1p))",
        f"cqd qd 0 {DAC_COUNTER_F:g}",
        "rqd qd 0 1e12",
    ]
    # each code from 1 ns after a rising clock edge, as ullscf_cal sets trim
    for bit in range(6):
        levels = ["{vdd}" if code >> bit & 1 else "0" for code in codes]
        points = [f"0 {levels[0]}"]
        for slot in range(1, len(codes)):
            start = first + slot * DAC_CLOCKS * TCLK + 1e-9
            points += [f"{start:.4e} {levels[slot - 1]}", f"{start + 0.1e-9:.4e} {levels[slot]}"]
        lines.append(f"vt{bit} tsrc{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xbt{bit} t{bit} tsrc{bit} vdd vss sg13g2_buf_1")
    stop = first + len(codes) * DAC_CLOCKS * TCLK + 10e-9
    for slot, _ in enumerate(codes):
        for clock in range(DAC_CLOCKS - 2, DAC_CLOCKS + 1):
            at = first + (slot * DAC_CLOCKS + clock) * TCLK + 5e-9
            lines.append(f".meas tran qd{slot}_{clock} find v(qd) at={at:.5e}")
    lines += [f".tran 0.2n {stop:.4e} 0 2n", DAC_OPTIONS]
    return "\n".join(lines)


def dac_weights(charges, codes=DAC_CODES):
    """charges: the charge a clock at each code. Each bit's weight rising from code 0 and
    falling from 63, their mean, and the charge at code 32."""
    at = dict(zip(codes, charges))
    for needed in (0, 32, 63):
        if needed not in at:
            raise BenchError(f"no charge measured at code {needed}")
    rising, falling = [], []
    for bit in range(6):
        rising.append(at[1 << bit] - at[0])
        falling.append(at[63] - at[63 ^ (1 << bit)])
    weights = [(r + f) / 2 for r, f in zip(rising, falling)]
    signs = {math.copysign(1, w) for w in weights}
    if len(signs) != 1 or any(w == 0 for w in weights):
        raise BenchError(f"the DAC's bit weights do not share a sign: {weights}")
    return {"q32": at[32], "weights": weights, "rising": rising, "falling": falling}


# ---- COMPARATOR ----

def comparator_decks():
    comp = (ROOT / "benches" / "comp.sp").read_text()
    if len(re.findall(r"^\.param vdm=2m ", comp, re.M)) != 1:
        raise BenchError("benches/comp.sp: expected one line '.param vdm=2m ...'")
    comp = re.sub(r"^\.param vdm=2m ", f".param vdm={SIGN_MV:g}m ", comp, flags=re.M)
    # p1e from a kit buffer on the clock, as compos.sp takes it: with the phase generator the
    # operating point failed at vcmo in 3 of 30 samples at ss_cold, and the decision's sign
    # does not depend on the strobe's timing
    phase = "Xphase vdd vss clk vcmo p1 p1e p2 p2e p1b p1eb p2b p2eb phasegen"
    if comp.count(phase) != 1:
        raise BenchError(f"benches/comp.sp: expected one line '{phase}'")
    comp = comp.replace(phase, "Xp1e p1e clk vdd vss sg13g2_buf_1")
    compos = (ROOT / "benches" / "compos.sp").read_text()
    return [absolute_includes(re.sub(r"^\.end\s*\Z", "", body.split("\n", 1)[1], flags=re.M),
                              ROOT / "benches") + "\n" + COMPARATOR_OPTIONS for body in (comp, compos)]


def comparator_signs(q, vdd):
    """comp.sp's cases: q1 at +vdm and q2 at -vdm with swap 0, q3 at -vdm and q4 at +vdm with
    swap 1. The sign is that of q for an output above the threshold."""
    high = {name: value > vdd / 2 for name, value in q.items()}
    signs = []
    for above, below in (("q1", "q2"), ("q4", "q3")):
        if high[above] == high[below]:
            raise BenchError(f"the comparator gave the same decision at +-{SIGN_MV:g} mV "
                             f"({above} {q[above]:.3f} V, {below} {q[below]:.3f} V)")
        signs.append(1 if high[above] else -1)
    return signs


def comparator_thresholds(offsets_mv, signs):
    """compos.sp's thresholds assume sign +1 at swap 0 and -1 at swap 1; against another sign
    its search runs to a rail and its figure is no threshold."""
    if signs != [1, -1]:
        return [0.0, 0.0]
    return [offsets_mv[0] * 1e-3, offsets_mv[1] * 1e-3]


# ---- THE MODEL ----

def params_text(caps, curves, dac, thresholds, signs):
    entries = [f".{name.upper()}({value:.6e})" for name, value in caps.items()]
    for k, coef in curves.items():
        entries += [f".G{k}_{j}({c:.9e})" for j, c in enumerate(coef)]
    entries.append(f".QDAC32({dac['q32']:.6e})")
    entries += [f".WDAC{bit}({w:.6e})" for bit, w in enumerate(dac["weights"])]
    entries += [f".TH0({thresholds[0]:.6e})", f".TH1({thresholds[1]:.6e})",
                f".SIGN0({signs[0]})", f".SIGN1({signs[1]})"]
    return "// Generated by tools/model_bench.py from this run's block simulations\n" + \
        ",\n".join(entries) + "\n"


def compile_model(folder, root=ROOT):
    program = folder / "model.vvp"
    sources = [root / "rtl" / "ullscf_cal.sv", root / "model" / "ullscf_model.sv",
               root / "model" / "ullscf_model_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program),
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode or not program.exists():
        raise BenchError(f"the model did not compile:\n{done.stdout}{done.stderr}")
    return program


def run_model(program, folder, args, timeout=300):
    done = subprocess.run(["vvp", "-n", str(program), *args], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    if done.returncode or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise BenchError(f"the model stopped ({' '.join(args)}):\n{done.stdout[-2000:]}{done.stderr}")
    return done.stdout


def model_tones(program, folder, tones, count, name):
    spec = ",".join(f"{f:g},{a:g}" for f, a in tones)
    trace = folder / f"{name}.txt"
    run_model(program, folder, ["+mode=tones", f"+tones={spec}", f"+count={count}",
                                f"+trace={trace.name}"])
    data = np.loadtxt(trace, ndmin=2)
    if data.shape != (count, 2):
        raise BenchError(f"{trace}: expected {count} rows of two columns, found {data.shape}")
    return data[:, 1]


def blocks(folder, header, netlist, vdd):
    figures = {}

    run_spice("model_ota", deck_text("model_ota: OTA curves", ota_deck(), header, netlist), folder)
    curves, residuals = {}, []
    for k, (vo, x) in read_ota_curves(folder / "ota_up.txt", folder / "ota_down.txt").items():
        curves[k], residual = fit_curve(vo, x)
        residuals.append(residual)
        # input offset, inp less inn, as benches/otaos.sp prints it
        figures[f"ota{k}_offset_mv"] = -1e3 * curves[k][0]
        figures[f"ota{k}_gain_db"] = -20 * math.log10(abs(curves[k][1]))
    figures["ota_fit_residual_uv"] = 1e6 * max(residuals)

    sizes = ladder_caps()
    output = run_spice("model_caps", deck_text("model_caps: ladder capacitors",
                                               caps_deck(sizes), header, netlist), folder)
    caps = read_caps(output, sizes)

    output = run_spice("model_dac", deck_text("model_dac: trim DAC charge a clock", dac_deck(),
                                              header, netlist), folder)
    names = [f"qd{s}_{c}" for s in range(len(DAC_CODES)) for c in range(DAC_CLOCKS - 2, DAC_CLOCKS + 1)]
    counted = measures(output, names)
    per_clock = {(s, c): DAC_COUNTER_F * (counted[f"qd{s}_{c + 1}"] - counted[f"qd{s}_{c}"])
                 for s in range(len(DAC_CODES)) for c in (DAC_CLOCKS - 2, DAC_CLOCKS - 1)}
    charges = [per_clock[s, DAC_CLOCKS - 1] for s in range(len(DAC_CODES))]
    drift = max(abs(per_clock[s, DAC_CLOCKS - 1] - per_clock[s, DAC_CLOCKS - 2])
                for s in range(len(DAC_CODES)))
    dac = dac_weights(charges)
    lsb = abs(dac["weights"][0])
    figures["dac_settle_pct_lsb"] = 100 * drift / lsb
    figures["dac_lsb_fc"] = 1e15 * lsb
    figures["dac_bit_mismatch_pct_lsb"] = 100 * max(abs(r - f) for r, f in
                                                    zip(dac["rising"], dac["falling"])) / lsb

    comp, compos = comparator_decks()
    output = run_spice("model_comp_sign", deck_text("model_comp_sign: comp.sp at +-20 mV", comp,
                                                    header, netlist), folder)
    signs = comparator_signs(measures(output, ["q1", "q2", "q3", "q4"]), vdd)
    output = run_spice("model_comp_threshold", deck_text("model_comp_threshold: compos.sp", compos,
                                                         header, netlist), folder)
    offsets = measures(output, ["offset_a_mv", "offset_b_mv"])
    thresholds = comparator_thresholds([offsets["offset_a_mv"], offsets["offset_b_mv"]], signs)
    figures["comp_threshold0_mv"] = 1e3 * thresholds[0]
    figures["comp_threshold1_mv"] = 1e3 * thresholds[1]
    figures["comp_sign0"] = signs[0]
    figures["comp_sign1"] = signs[1]

    (folder / "model_params.svh").write_text(params_text(caps, curves, dac, thresholds, signs))
    return figures


def model_figures(folder):
    program = compile_model(folder)
    output = run_model(program, folder, ["+mode=cal", "+trace=cal_trace.txt"])
    figures = {}
    for name in ("offset_before_mv", "offset_after_mv", "offset_after_signed_mv", "cal_cycles",
                 "final_code"):
        found = re.findall(rf"^{name} = (\S+)$", output, re.M)
        if len(found) != 1:
            raise BenchError(f"the model printed {found!r} for {name}")
        figures[name] = float(found[0])
    samples = model_tones(program, folder, [(200e3, 0.4)], TONE_SETTLE + TONE_COUNT, "tone_trace")
    tone = spectrum.tone_figures(samples[TONE_SETTLE:], CLOCK_HZ, 200e3, 0.4)
    figures["thd_db"] = tone["thd_db"]
    figures["gain_db"] = tone["gain_db"]
    return figures


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    started = time.time()
    try:
        header, netlist, folder, vdd = environment()
        figures = blocks(folder, header, netlist, vdd)
        print(f"block runs: {time.time() - started:.1f} s")
        figures.update(model_figures(folder))
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print("figures from the model (the block parameters from this corner and sample):")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
