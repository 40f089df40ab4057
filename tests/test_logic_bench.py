"""tools/logic_bench.py: both figures at 0 on the present RTL; a bench that can't run exits non-zero."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "logic_bench.py"
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402


def bench(out, root=ROOT, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--root", str(root)],
                          capture_output=True, text=True, env=env, timeout=600)


def copy_tree(tmp_path):
    root = tmp_path / "tree"
    for part in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / part, root / part)
    return root


def test_present_rtl_prints_both_figures_at_zero(tmp_path):
    done = bench(tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert re.findall(r"^failures = (\d+)$", done.stdout, re.M) == ["0"]
    assert re.findall(r"^reset_unknown = (\d+)$", done.stdout, re.M) == ["0"]
    assert "cal_bench: PASS restart_in_search_b" in done.stdout


def test_uninitialised_output_is_counted(tmp_path):
    # cal_done no longer reset: unknown from power-up until the calibration ends
    root = copy_tree(tmp_path)
    rtl = root / "rtl" / "ullscf_cal.sv"
    text = rtl.read_text()
    assert text.count("      cal_done  <= 1'b0;\n") == 1
    rtl.write_text(text.replace("      cal_done  <= 1'b0;\n", ""))
    done = bench(tmp_path / "run", root)
    assert done.returncode == 0, done.stderr
    assert re.findall(r"^reset_unknown = (\d+)$", done.stdout, re.M) == ["1"]
    assert int(re.findall(r"^failures = (\d+)$", done.stdout, re.M)[0]) > 0


@pytest.mark.parametrize("damage", ["garbled_rtl", "missing_rtl", "missing_bench", "no_summary"])
def test_bench_that_cannot_run_fails(tmp_path, damage):
    root = copy_tree(tmp_path)
    rtl = root / "rtl" / "ullscf_cal.sv"
    if damage == "garbled_rtl":
        rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    elif damage == "missing_rtl":
        rtl.unlink()
    elif damage == "missing_bench":
        (root / "tests" / "logic" / "cal_reset.sv").unlink()
    else:
        path = root / "tests" / "logic" / "cal_bench.sv"
        path.write_text(path.read_text().replace('$display("failures = %0d", failures);', ""))
    done = bench(tmp_path / "run", root)
    assert done.returncode != 0
    assert not re.search(r"^(failures|reset_unknown) = ", done.stdout, re.M)


def test_missing_icarus_fails(tmp_path):
    # a PATH with python alone
    only = tmp_path / "bin"
    only.mkdir()
    (only / "python3").symlink_to(sys.executable)
    done = bench(tmp_path / "run", env=dict(os.environ, PATH=str(only)))
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 1.5\n", "failures = 0\nfailures = 0\n", "failures = x\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("failures", text)


def test_figure_read():
    assert logic_bench.figure("failures", "case a\nfailures = 3\nreset_unknown = 0\n") == 3
