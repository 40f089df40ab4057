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


# The ladder array's column order in layout/int1.tcl: "set order { cf P 11 ... }", one
# {capacitor side units} a column, "- - 12" the middle dummy column. Units stand from the
# bottom of a column at one unit pitch, so a column of n units has its units at rows 0 .. n-1.
NAMES_IN_ORDER = {"cf": "cf1", "ci": "cin1", "cd": "cd1", "c21": "c21", "cb": "cb31"}


def layout_order(text):
    found = re.search(r"^set order \{([^}]*)\}", text, re.M)
    if not found:
        raise ValueError("layout/int1.tcl has no 'set order { ... }'")
    words = found.group(1).split()
    if len(words) % 3:
        raise ValueError("the order is not made of {capacitor side units} triples")
    columns = [(words[k], words[k + 1], int(words[k + 2])) for k in range(0, len(words), 3)]
    if [c[:2] for c in columns].count(("-", "-")) != 1:
        raise ValueError("the order has no single middle dummy column")
    return columns


def centroids(columns):
    """{(capacitor, side): (x, y, units)}: x in column pitches from the middle dummy column, y in
    unit pitches from the bottom row, each the mean over the capacitor half's units."""
    middle = [c[:2] for c in columns].index(("-", "-"))
    sums = {}
    for x, (name, side, n) in enumerate(columns):
        if name == "-":
            continue
        sx, sy, units = sums.get((name, side), (0, 0, 0))
        sums[(name, side)] = (sx + n * (x - middle), sy + n * (n - 1) / 2, units + n)
    return {key: (sx / units, sy / units, units) for key, (sx, sy, units) in sums.items()}


def test_layout_order_holds_the_ladder_units():
    table = ladder_units()
    found = centroids(layout_order((ROOT / "layout" / "int1.tcl").read_text()))
    for short, name in NAMES_IN_ORDER.items():
        assert found[(short, "P")][2] == found[(short, "N")][2] == table[name], name


def test_each_capacitor_half_shares_the_centroid():
    # P and N of every ladder capacitor at the middle column, exactly, and at the same height
    found = centroids(layout_order((ROOT / "layout" / "int1.tcl").read_text()))
    for short in NAMES_IN_ORDER:
        assert found[(short, "P")][0] == 0 == found[(short, "N")][0], short
        assert found[(short, "P")][1] == found[(short, "N")][1], short


def test_cin1_and_cd1_share_the_centroid():
    # x exactly; y within 0.05 unit pitch (0.037 with 10 10 9 and 12 9 5 units a column)
    found = centroids(layout_order((ROOT / "layout" / "int1.tcl").read_text()))
    for side in "PN":
        assert found[("ci", side)][0] == found[("cd", side)][0] == 0
        assert abs(found[("ci", side)][1] - found[("cd", side)][1]) < 0.05


def test_a_moved_column_is_caught():
    columns = layout_order((ROOT / "layout" / "int1.tcl").read_text())
    # two columns of different capacitors exchanged: their halves leave the middle
    first = next(k for k, c in enumerate(columns) if c[0] == "ci")
    other = next(k for k, c in enumerate(columns) if c[0] == "cd" and c[2] != columns[first][2])
    columns[first], columns[other] = columns[other], columns[first]
    found = centroids(columns)
    assert found[("ci", columns[other][1])][0] != 0
    # P and N swapped in one column: the halves part
    columns = layout_order((ROOT / "layout" / "int1.tcl").read_text())
    k = next(k for k, c in enumerate(columns) if c[0] == "cf")
    columns[k] = (columns[k][0], "N" if columns[k][1] == "P" else "P", columns[k][2])
    found = centroids(columns)
    assert found[("cf", "P")][0] != found[("cf", "N")][0]


def test_a_garbled_order_fails():
    with pytest.raises(ValueError):
        layout_order("set order {\n    cf P 11  cf P\n}\n")
    with pytest.raises(ValueError):
        layout_order("set orders {}\n")
    with pytest.raises(ValueError):
        layout_order("set order {\n    cf P 11  cf N 11\n}\n")


def test_layout_order_is_the_generators():
    # layout/int1.tcl's order is copied from tools/int1_cap_order.py's output (a few seconds)
    import subprocess
    import sys
    printed = subprocess.run([sys.executable, str(ROOT / "tools" / "int1_cap_order.py")],
                             capture_output=True, text=True, check=True).stdout
    drawn = re.search(r"^set order \{([^}]*)\}", (ROOT / "layout" / "int1.tcl").read_text(), re.M)
    assert drawn and printed.split() == drawn.group(1).split()
