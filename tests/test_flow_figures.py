"""Tests of flow/figures.py on report excerpts of a flow run (tests/cases/flow)."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def test_known_slacks():
    s = figures.slacks((CASES / "timing.log").read_text())
    assert s[("setup", "slow")] == 7.5138
    assert s[("hold", "slow")] == 0.5180
    assert s[("setup", "fast")] == 8.8475
    assert s[("hold", "fast")] == 0.0876


def test_negative_slack_parsed_with_sign():
    text = (CASES / "timing.log").read_text().replace("0.0876", "-0.0876")
    assert figures.slacks(text)[("hold", "fast")] == -0.0876


def test_worst_in_both_orders():
    assert figures.worst([0.5180, 0.0876]) == 0.0876
    assert figures.worst([0.0876, 0.5180]) == 0.0876
    assert figures.worst([-1.0, 2.0]) == -1.0


def test_missing_corner_fails():
    text = (CASES / "timing.log").read_text().replace("== hold fast", "== hold other")
    with pytest.raises(ValueError):
        figures.slacks(text)


def test_garbled_slack_fails():
    text = (CASES / "timing.log").read_text().replace("0.0876", "0.08x76")
    with pytest.raises(ValueError):
        figures.slacks(text)


def test_route_count_is_the_last():
    assert figures.violations((CASES / "route.log").read_text()) == 0
    text = (CASES / "route.log").read_text().replace("violations = 0.", "violations = 3.")
    assert figures.violations(text) == 3


def test_unfinished_route_fails():
    text = (CASES / "route.log").read_text().replace("DRT-0198", "DRT-xxxx")
    with pytest.raises(ValueError):
        figures.violations(text)
    with pytest.raises(ValueError):
        figures.violations("")


def test_missing_file_fails(tmp_path):
    assert figures.main(["figures.py", str(tmp_path / "none.log"), str(CASES / "route.log")]) == 1
