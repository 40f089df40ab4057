#!/usr/bin/env python3
"""The calibration logic's Icarus benches: cal_bench (failures) and cal_reset (reset_unknown)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/ullscf_cal.sv"]
BENCHES = {"cal_bench": "failures", "cal_reset": "reset_unknown"}


class BenchError(Exception):
    pass


def figure(name, text):
    """The one 'name = N' line a bench prints, as an int; none, two or a garbled one raise."""
    found = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"expected one line '{name} = N', found {found!r}")
    return int(found[0])


def run(bench, folder, root):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    program = folder / f"{bench}.vvp"
    sources = [str(root / path) for path in RTL] + [str(root / "tests" / "logic" / f"{bench}.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], capture_output=True, text=True)
    if done.returncode or not program.exists():
        raise BenchError(f"{bench} did not compile:\n{done.stdout}{done.stderr}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{bench} stopped with exit code {done.returncode}:\n{done.stdout[-2000:]}{done.stderr}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--root", type=Path, default=ROOT, help="the tree whose RTL and benches are run")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        figures = {}
        for bench, name in BENCHES.items():
            text = run(bench, args.out, args.root.resolve())
            # the case list and its misses; figures are printed once, below
            for line in text.splitlines():
                if not re.match(rf"{name} = |.*\$finish called", line):
                    print(f"{bench}: {line}")
            figures[name] = figure(name, text)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
