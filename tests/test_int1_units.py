import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["cf1", "cin1", "cd1", "c21", "cb31"]


def ladder_units():
    return json.loads((ROOT / "spice" / "ladder_table.json").read_text())["units"]


def schematic_units(text):
    # "xcfp sn outp cap_cmim w=3u l=3u m=127  $ cf1": the named line and the one after it
    units = {}
    lines = text.splitlines()
    for k, line in enumerate(lines):
        found = re.search(r"cap_cmim w=3u l=3u m=(\d+)\s+\$ (\w+)", line)
        if found:
            pair = re.search(r"cap_cmim w=3u l=3u m=(\d+)", lines[k + 1])
            assert pair and pair.group(1) == found.group(1), f"{found.group(2)}: sides differ"
            units[found.group(2)] = int(found.group(1))
    return units


def layout_units(text):
    return {name: int(n) for name, n in re.findall(r"^set n_(\w+) (\d+)", text, re.M)}


def test_schematic_holds_the_ladder_units():
    table = ladder_units()
    units = schematic_units((ROOT / "spice" / "int1.spice").read_text())
    assert {name: units.get(name) for name in NAMES} == {name: table[name] for name in NAMES}


def test_layout_draws_the_ladder_units():
    table = ladder_units()
    units = layout_units((ROOT / "layout" / "int1.tcl").read_text())
    assert {name: units.get(name) for name in NAMES} == {name: table[name] for name in NAMES}


def test_a_changed_count_is_caught():
    text = (ROOT / "spice" / "int1.spice").read_text()
    both = text.replace("l=3u m=26", "l=3u m=25")
    assert schematic_units(both)["cd1"] == 25 != ladder_units()["cd1"]
    one = text.replace("xdcn drn dln cap_cmim w=3u l=3u m=26", "xdcn drn dln cap_cmim w=3u l=3u m=27")
    with pytest.raises(AssertionError, match="sides differ"):
        schematic_units(one)
