import json
import re
from pathlib import Path

import pytest

from test_ladder import simulate

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac.sp"
TABLE = ROOT / "spice" / "ladder_table.json"


def deck_h0(text):
    found = re.findall(r"^let h0 = ([0-9.eE+-]+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"dac.sp: expected one 'let h0 = ...' line, found {len(found)}")
    return float(found[0])


def test_h0_is_the_quantised_ladder_dc_gain():
    # the charge equations stepped phase by phase at 1 kHz, where the ladder is at its DC gain
    table = json.loads(TABLE.read_text())
    gain = simulate(table["integrators"], 1e3, table["clock_hz"], key="cf_q")
    assert deck_h0(DECK.read_text()) == pytest.approx(gain, abs=1e-4)


def test_h0_near_doubly_terminated_half():
    # equal terminations give 0.5 at DC; quantising the capacitors moves it by about 1 %
    assert deck_h0(DECK.read_text()) == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("text", ["", "let h0 = \n", "let h0 = 0.5\nlet h0 = 0.6\n"])
def test_missing_or_garbled_h0_fails(text):
    with pytest.raises(ValueError):
        deck_h0(text)
