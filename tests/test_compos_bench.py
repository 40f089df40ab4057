"""benches/compos.sp's search and figures, on a behavioural comparator with known offsets.

The stand-in (tests/cases/compsel_ideal.spice) decides on outp - outn - vpre, crossed by swap,
less vcmp. Swap low: the threshold is vpre + vcmp; swap high: vpre - vcmp. The calibration's
average keeps vpre, the part the swap does not exchange: swap_residual_mv = |vpre|.
"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "compos.sp"
STANDIN = ROOT / "tests" / "cases" / "compsel_ideal.spice"
FIGURES = ["offset_a_mv", "offset_b_mv", "comp_offset_mv", "swap_residual_mv"]
# the search ends within its last step, 0.0625 mV, of the threshold
TOL = 0.07


def figures(text):
    """The four figures from ngspice's output; a missing or failed one raises."""
    found = {}
    for name in FIGURES:
        hits = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(hits) != 1:
            raise ValueError(f"compos: expected one value of {name}, found {len(hits)}")
        found[name] = float(hits[0])
    return found


def run(tmp_path, vpre_mv, vcmp_mv, qmode=1, vdd=1.2):
    standin = STANDIN.read_text()
    for key, value in (("{vpre}", f"{vpre_mv}m"), ("{vcmp}", f"{vcmp_mv}m"), ("{qmode}", str(qmode))):
        standin = standin.replace(key, value)
    (tmp_path / "compsel_ideal.spice").write_text(standin)
    deck = DECK.read_text()
    include = ".include ../spice/compsel.spice"
    assert deck.count(include) == 1, "compos.sp: the include of compsel has moved"
    deck = deck.replace(include, f".param vdd={vdd}\n.include compsel_ideal.spice")
    (tmp_path / "compos.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "compos.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    return figures(done.stdout)


@pytest.mark.parametrize("vpre, vcmp", [(0, 3), (1, 3), (2, 3), (1, -3), (-1, -3), (3, 1)])
def test_thresholds_and_residual(tmp_path, vpre, vcmp):
    # (1, 3) against (2, 3): a factor of 2 in the residual; (1, -3) against (-1, -3): each
    # state picked as the worst in turn; (3, 1) against (1, 3): the two offsets in both orders
    got = run(tmp_path, vpre, vcmp)
    assert got["offset_a_mv"] == pytest.approx(vpre + vcmp, abs=TOL)
    assert got["offset_b_mv"] == pytest.approx(vpre - vcmp, abs=TOL)
    assert got["comp_offset_mv"] == pytest.approx(max(abs(vpre + vcmp), abs(vpre - vcmp)), abs=TOL)
    assert got["swap_residual_mv"] == pytest.approx(abs(vpre), abs=TOL)


def test_threshold_off_the_grid(tmp_path):
    # 5.3 mV lies between the search's points: it must end within its last step
    got = run(tmp_path, 0, 5.3)
    assert got["offset_a_mv"] == pytest.approx(5.3, abs=TOL)
    assert got["offset_b_mv"] == pytest.approx(-5.3, abs=TOL)


def test_dead_comparator_reads_at_the_rail(tmp_path):
    # q never rises: both searches run to the end of their range, over the 10 mV row
    got = run(tmp_path, 0, 0, qmode=0)
    assert got["offset_a_mv"] == pytest.approx(15.94, abs=0.05)
    assert got["offset_b_mv"] == pytest.approx(-15.94, abs=0.05)
    assert got["comp_offset_mv"] > 10


@pytest.mark.parametrize("text", ["", "offset_a_mv = 1\n", "offset_a_mv = failed\noffset_b_mv = 1\n"
                                  "comp_offset_mv = 1\nswap_residual_mv = 1\n"])
def test_missing_or_failed_figure_raises(text):
    with pytest.raises(ValueError):
        figures(text)
