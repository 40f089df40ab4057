import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def test_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "absent"), str(tmp_path / "out")]) == 1


def test_transistor_points_from_values(tmp_path):
    rows = ["row,where,value,unit,netlist"]
    for corner, gain in (("tt", -6.1), ("ss_cold", -6.2), ("ff_hot", -6.0)):
        rows += [f"passband_gain,{corner},{gain},dB,schematic", f"droop,{corner},0.2,dB,schematic",
                 f"rejection_2125k,{corner},58,dB,schematic", f"rejection_3m,{corner},70,dB,schematic"]
    (tmp_path / "values.csv").write_text("\n".join(rows) + "\n")
    points = plots.transistor_points(plots.values(tmp_path / "values.csv"))
    assert points["ss_cold"] == [(200e3, -6.2), (1.25e6, pytest.approx(-6.4)), (2.125e6, -64.2), (3e6, -76.2)]


def test_values_without_a_row_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npassband_gain,tt,-6.1,dB,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.transistor_points(plots.values(tmp_path / "values.csv"))
