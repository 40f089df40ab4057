#!/usr/bin/env python3
"""The stopband bench: benches/stopband.sp on the transistors, then the model at the same corner.

Run by signoff as a command bench. The deck is benches/stopband.sp with its includes written
out and without the subcircuits that $SIGNOFF_NETLIST brings (int1's extraction and the leaf
cells), as signoff runs a deck. Its output is fitted by tools/spectrum.py as before. The model
bench's block runs then set the model's parameters, the model takes the same four tones, and
rej_agree_db is the model's rejection at 2.125 MHz less the transistors', in magnitude.
"""

import contextlib
import io
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import spectrum  # noqa: E402

DECK = ROOT / "benches" / "stopband.sp"
TONES = [(200e3, 0.05), (1.25e6, 0.05), (2.125e6, 0.2), (3e6, 0.2)]  # Hz, V differential peak
FIRST_S, SECOND_S, COUNT = 4.0286e-6, 5.0286e-6, 150  # the transistor record's two windows
MODEL_SETTLE = 950  # model cycles from rest before its window


def drop_subcircuits(text, names):
    """The text without the .subckt ... .ends blocks of the given names."""
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if not skipping and len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            skipping = True
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = False
            continue
        out.append(line)
    if skipping:
        raise model_bench.BenchError("a .subckt has no .ends")
    return "\n".join(out)


def transistor_deck(header, netlist):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    text = model_bench.flatten(DECK)
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.end\s*\Z", "", drop_subcircuits(body, defined), flags=re.M)
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f"{model_bench.kit_cells(body, netlist)}{body}\n.end\n")


def transistor_figures(folder, header, netlist):
    deck = folder / "stopband.cir"
    log = folder / "stopband.log"
    deck.write_text(transistor_deck(header, netlist))
    started = time.time()
    done = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                          capture_output=True, text=True, timeout=150 * 60)
    output = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode:
        raise model_bench.BenchError(f"stopband: ngspice stopped with exit code {done.returncode}")
    bad = model_bench.spice_errors(output)
    if bad:
        raise model_bench.BenchError(f"stopband: ngspice reported '{bad[0]}' (see {log})")
    print(f"transistor run: {(time.time() - started) / 60:.1f} min")
    for line in output.splitlines():
        if re.search(r"accepted timepoints|rejected timepoints|Total analysis time", line, re.I):
            print(line.strip())
    # the figures as the deck's post printed them: the second window, and the change
    args = ["stopband", str(folder / "stopband_out.txt"), "--first", f"{FIRST_S:g}", "--second",
            f"{SECOND_S:g}", "--count", str(COUNT), "--freq", *(f"{f:g}" for f, _ in TONES),
            "--amplitude", *(f"{a:g}" for _, a in TONES)]
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = spectrum.main(args)
    if status:
        raise model_bench.BenchError("stopband: the output could not be fitted")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed.getvalue(), re.M)}


def model_rejection(folder, header, netlist, vdd):
    model_bench.blocks(folder, header, netlist, vdd)
    program = model_bench.compile_model(folder)
    samples = model_bench.model_tones(program, folder, TONES, MODEL_SETTLE + COUNT, "stopband_model")
    return spectrum.stopband_figures(samples[MODEL_SETTLE:], model_bench.CLOCK_HZ,
                                     [f for f, _ in TONES], [a for _, a in TONES])


def main():
    try:
        header, netlist, folder, vdd = model_bench.environment()
        figures = transistor_figures(folder, header, netlist)
        model = model_rejection(folder, header, netlist, vdd)
    except (model_bench.BenchError, spectrum.WaveError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"stopband bench: {error}", file=sys.stderr)
        return 1
    print("transistors:")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("model, same corner and tones:")
    print(f"model_rej_2125k_db = {model['rej_2125k_db']:.4f}")
    print(f"model_rej_3m_db = {model['rej_3m_db']:.4f}")
    print(f"model_droop_db = {model['droop_db']:.4f}")
    print(f"rej_agree_db = {abs(model['rej_2125k_db'] - figures['rej_2125k_db']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
