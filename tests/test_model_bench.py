import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ladder  # noqa: E402
import model_bench  # noqa: E402
import spectrum  # noqa: E402
import stopband_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
TABLE = json.loads((ROOT / "spice" / "ladder_table.json").read_text())["integrators"]
IDEAL = {f"G{k}_1": 1e-9 for k in range(1, 6)}  # 180 dB: the ladder's own equations


def build(folder, **params):
    """The model with these parameters; the rest keep the model's defaults."""
    entries = [f".{name}({value})" if isinstance(value, int) else f".{name}({float(value):.12e})"
               for name, value in params.items()]
    (folder / "model_params.svh").write_text(",\n".join(entries) + "\n")
    return model_bench.compile_model(folder)


def tone_gain_db(program, folder, freq, amplitude=0.1, settle=1500, count=500):
    samples = model_bench.model_tones(program, folder, [(freq, amplitude)], settle + count, "t")
    return spectrum.db(spectrum.fit(samples[settle:], model_bench.CLOCK_HZ, [freq])[0] / amplitude)


def calibrate(program, folder):
    output = model_bench.run_model(program, folder, ["+mode=cal", "+trace=cal.txt"])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# ---- THE MODEL AGAINST THE LADDER ----

@pytest.mark.parametrize("freq", [200e3, 1.25e6, 2.125e6, 3e6])
def test_ideal_model_follows_the_ladder_table(tmp_path, freq):
    program = build(tmp_path, **IDEAL)
    expected = 20 * math.log10(abs(ladder.response(TABLE, [freq], model_bench.CLOCK_HZ, "q")[0][4]))
    assert tone_gain_db(program, tmp_path, freq) == pytest.approx(expected, abs=0.05)


# g0 is the summing-node voltage at zero output, so an input offset (inp less inn, as the ladder
# and the otaos bench take it) of Vos is g0 = -Vos.
def test_int1_offset_reaches_the_output_by_the_ladder_gain(tmp_path):
    gains = ladder.offset_gains(TABLE, None)
    program = build(tmp_path, **IDEAL, G1_0=-2e-3)
    figures = calibrate(program, tmp_path)
    # the first decision is taken at code 32, with the input shorted
    assert figures["offset_before_mv"] == pytest.approx(2.0 * gains["v1"], rel=0.01)


def dc_outputs(input_v, g1, g0=None):
    """Every output at DC from the charge balance: in steady state each transfer brings
    sum(c s u) + sum(c) x = 0 onto its summing node, with x = g0 + g1 vo."""
    names = ["v1", "v2", "v3", "v4", "v5"]
    g0 = g0 or {}
    m = np.zeros((5, 5))
    rhs = np.zeros(5)
    for k, name in enumerate(names):
        row = TABLE[name]
        total = sum(c for _, c, _ in row["branches_q"])
        m[k, k] += total * g1
        rhs[k] -= total * g0.get(name, 0.0)
        for src, c, sign in row["branches_q"]:
            if src == "vin":
                rhs[k] -= sign * c * input_v
            else:
                m[k, names.index(src)] += sign * c
    return dict(zip(names, np.linalg.solve(m, rhs)))


def test_int5_offset_reaches_the_output_by_the_charge_balance(tmp_path):
    program = build(tmp_path, **IDEAL, G5_0=3e-3)
    figures = calibrate(program, tmp_path)
    expected = dc_outputs(0.0, 1e-9, {"v5": 3e-3})["v5"]
    assert expected == pytest.approx(3.16e-3, rel=0.01)  # (c45 + cd5) / (K c45 + cd5), K 0.904
    assert figures["offset_before_mv"] == pytest.approx(1e3 * expected, rel=0.01)


@pytest.mark.parametrize("g1", [1e-9, 1e-2])
def test_low_frequency_gain_follows_the_charge_balance(tmp_path, g1):
    program = build(tmp_path, **{f"G{k}_1": g1 for k in range(1, 6)})
    expected = 20 * math.log10(abs(dc_outputs(1.0, g1)["v5"]))
    assert tone_gain_db(program, tmp_path, 10e3, settle=2000, count=2500) == pytest.approx(expected, abs=0.01)


def test_finite_gain_moves_the_passband_gain(tmp_path):
    ideal = 20 * math.log10(abs(dc_outputs(1.0, 1e-9)["v5"]))
    assert abs(20 * math.log10(abs(dc_outputs(1.0, 1e-2)["v5"])) - ideal) > 0.1


def test_gain_falling_with_swing_makes_odd_harmonics(tmp_path):
    flat = build(tmp_path, **IDEAL)
    samples = model_bench.model_tones(flat, tmp_path, [(200e3, 0.4)], 1250, "flat")
    clean = spectrum.thd_db(samples[1000:], model_bench.CLOCK_HZ, 200e3)
    bent = build(tmp_path, **{**IDEAL, "G5_3": 0.05})
    samples = model_bench.model_tones(bent, tmp_path, [(200e3, 0.4)], 1250, "bent")
    assert spectrum.thd_db(samples[1000:], model_bench.CLOCK_HZ, 200e3) > clean + 40


# ---- THE CALIBRATION IN THE MODEL ----

def dac_step(volts_per_code):
    """A bit-0 charge that moves the output by volts_per_code: INT1's charge reaches the output
    as its offset does, times cf1 / sum of its branches."""
    gains = ladder.offset_gains(TABLE, None)
    branches = sum(c for _, c, _ in TABLE["v1"]["branches_q"])
    # a charge q a transfer acts as a summing-node voltage -q / branches, an input offset of
    # q / branches
    return volts_per_code * branches / gains["v1"]


# A comparator offset c reads as a threshold -c on the output in swap state 0 and +c in state 1
# (compos.sp's offset_a_mv and offset_b_mv), which the mean of the two codes cancels.
@pytest.mark.parametrize("offset_mv, threshold_mv", [(12.0, 3.0), (-17.0, 5.0), (8.0, -6.0)])
def test_calibration_trims_the_output_offset(tmp_path, offset_mv, threshold_mv):
    gains = ladder.offset_gains(TABLE, None)
    w = dac_step(1.25e-3)
    program = build(tmp_path, **IDEAL, G1_0=-offset_mv * 1e-3 / gains["v1"],
                    **{f"WDAC{b}": w * 2 ** b for b in range(6)},
                    TH0=-threshold_mv * 1e-3, TH1=threshold_mv * 1e-3)
    figures = calibrate(program, tmp_path)
    assert figures["offset_before_mv"] == pytest.approx(offset_mv, abs=0.05)
    assert figures["offset_after_mv"] < 1.25
    assert figures["cal_cycles"] <= 1600
    assert figures["final_code"] == pytest.approx(32 - offset_mv / 1.25, abs=1)


def test_threshold_that_the_swap_does_not_cross_is_left_over(tmp_path):
    gains = ladder.offset_gains(TABLE, None)
    w = dac_step(1.25e-3)
    program = build(tmp_path, **IDEAL, G1_0=-12e-3 / gains["v1"],
                    **{f"WDAC{b}": w * 2 ** b for b in range(6)}, TH0=5e-3, TH1=5e-3)
    assert calibrate(program, tmp_path)["offset_after_signed_mv"] == pytest.approx(5.0, abs=1.0)


def test_comparator_of_one_sign_in_both_swap_states_spoils_the_calibration(tmp_path):
    gains = ladder.offset_gains(TABLE, None)
    w = dac_step(1.25e-3)
    program = build(tmp_path, **IDEAL, G1_0=-12e-3 / gains["v1"],
                    **{f"WDAC{b}": w * 2 ** b for b in range(6)}, SIGN1=1)
    assert calibrate(program, tmp_path)["offset_after_mv"] > 4


def test_dac_of_the_wrong_sign_runs_the_code_to_a_rail(tmp_path):
    gains = ladder.offset_gains(TABLE, None)
    w = -dac_step(1.25e-3)
    program = build(tmp_path, **IDEAL, G1_0=-3e-3 / gains["v1"],
                    **{f"WDAC{b}": w * 2 ** b for b in range(6)})
    figures = calibrate(program, tmp_path)
    assert figures["final_code"] in (0, 63)
    assert figures["offset_after_mv"] > 30


# ---- MEASUREMENTS ----

def test_curve_fit_recovers_offset_gain_and_bend():
    vo = np.linspace(-0.45, 0.45, 37)
    x = 1.5e-3 + vo / 2000 + 0.02 * vo ** 3
    coef, residual = model_bench.fit_curve(vo, x)
    assert coef[0] == pytest.approx(1.5e-3, abs=1e-9)
    assert coef[1] == pytest.approx(1 / 2000, rel=1e-6)
    assert coef[3] == pytest.approx(0.02, rel=1e-6)
    assert residual < 1e-9


def test_curve_fit_of_an_output_that_did_not_follow_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_curve(np.full(37, 0.02), np.linspace(-1, 1, 37))


def test_ota_curves_garbled_short_or_latched_fail(tmp_path):
    for name in ("model_ota_garbled.txt", "model_ota_short.txt", "model_ota_latched.txt"):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_ota_curves(CASES / name)
    with pytest.raises((model_bench.BenchError, OSError)):
        model_bench.read_ota_curves(tmp_path / "absent.txt")


def test_ota_curves_from_two_halves_are_put_in_order():
    curves = model_bench.read_ota_curves(CASES / "model_ota_up.txt", CASES / "model_ota_down.txt")
    whole = model_bench.read_ota_curves(CASES / "model_ota_curves.txt")
    for k in curves:
        assert np.array_equal(curves[k][0], whole[k][0]) and np.array_equal(curves[k][1], whole[k][1])


def test_ota_curves_read_by_integrator():
    curves = model_bench.read_ota_curves(CASES / "model_ota_curves.txt")
    vo, x = curves[3]
    assert vo[0] == pytest.approx(-0.45) and x[0] == pytest.approx(3.3e-4)
    vo, x = curves[5]
    assert x[-1] == pytest.approx(-5.5e-4)


def synthetic_charges(weights, q0=33e-15, codes=model_bench.DAC_CODES):
    return [q0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in codes]


@pytest.mark.parametrize("weights", [[-1e-15 * 2 ** b for b in range(6)],
                                     [-1.1e-15, -2e-15, -4.2e-15, -7.9e-15, -16e-15, -32.5e-15]])
def test_dac_weights_from_both_ends(weights):
    dac = model_bench.dac_weights(synthetic_charges(weights))
    assert dac["weights"] == pytest.approx(weights, rel=1e-9)
    assert dac["q32"] == pytest.approx(33e-15 + weights[5])


def test_dac_weights_rising_and_falling_differ_and_are_kept_apart():
    charges = synthetic_charges([-1e-15 * 2 ** b for b in range(6)])
    charges[model_bench.DAC_CODES.index(1)] += 0.2e-15  # bit 0 rising from 0 only
    dac = model_bench.dac_weights(charges)
    assert dac["rising"][0] == pytest.approx(-0.8e-15)
    assert dac["falling"][0] == pytest.approx(-1e-15)
    assert dac["weights"][0] == pytest.approx(-0.9e-15)


def test_dac_weights_of_mixed_sign_or_missing_code_fail():
    weights = [-1e-15 * 2 ** b for b in range(6)]
    weights[2] = 4e-15
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_weights(synthetic_charges(weights))
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_weights([1e-15] * 5, codes=[0, 1, 2, 4, 8])


def test_comparator_signs_from_comp_cases():
    assert model_bench.comparator_signs({"q1": 1.2, "q2": 0.0, "q3": 1.2, "q4": 0.0}, 1.2) == [1, -1]
    assert model_bench.comparator_signs({"q1": 0.0, "q2": 1.2, "q3": 0.0, "q4": 1.2}, 1.2) == [-1, 1]
    assert model_bench.comparator_signs({"q1": 1.2, "q2": 0.0, "q3": 0.0, "q4": 1.2}, 1.2) == [1, 1]


def test_comparator_that_does_not_decide_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_signs({"q1": 1.2, "q2": 1.2, "q3": 1.2, "q4": 0.0}, 1.2)


def test_measures_need_exactly_one_value():
    log = "q1 = 1.2\noffset_a_mv = -0.5 at= 1e-6\n"
    assert model_bench.measures(log, ["q1", "offset_a_mv"]) == {"q1": 1.2, "offset_a_mv": -0.5}
    with pytest.raises(model_bench.BenchError):
        model_bench.measures(log, ["q2"])
    with pytest.raises(model_bench.BenchError):
        model_bench.measures(log + "q1 = 0\n", ["q1"])


def test_core_lines_join_continuations_and_miss_loudly(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("xdac a b\n+ c d trimdac   $ note\nxphase p q phasegen\n")
    assert model_bench.core_lines(["xdac"], core) == ["xdac a b c d trimdac"]
    with pytest.raises(model_bench.BenchError):
        model_bench.core_lines(["xcomp"], core)


def test_dac_deck_takes_the_core_instance():
    deck = model_bench.dac_deck()
    dac = model_bench.core_lines(["xdac"])[0]
    assert dac in deck
    # each code's bits change once a slot, from the previous code's level
    assert deck.count("xbt") == 6


def test_ladder_caps_cover_every_model_capacitor():
    caps = model_bench.ladder_caps()
    assert caps["cf1"] == (3.0, 3.0, 127)
    assert caps["c12"][2] == 1
    assert set(caps) == {c for names in model_bench.INTEGRATORS.values() for c in names}


# ---- THE STOPBAND DECK WRITTEN OUT ----

def test_flatten_writes_includes_from_their_own_folder():
    text = model_bench.flatten(CASES / "deck_flatten" / "top.sp")
    assert "rinner a b 1k" in text and "rdeep c d 2k" in text
    assert ".include" not in text


def test_flatten_of_a_missing_or_looping_include_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.flatten(CASES / "deck_flatten" / "missing.sp")
    with pytest.raises(model_bench.BenchError):
        model_bench.flatten(CASES / "deck_flatten" / "loop.sp")


def test_drop_subcircuits_keeps_the_others():
    text = ".subckt int1 a b\nr1 a b 1\n.ends int1\n.subckt int2 a b\nr2 a b 1\n.ends\nx1 a b int1\n"
    out = stopband_bench.drop_subcircuits(text, {"int1"})
    assert "r1" not in out and "r2 a b 1" in out and "x1 a b int1" in out
    with pytest.raises(model_bench.BenchError):
        stopband_bench.drop_subcircuits(".subckt int1 a b\nr1 a b 1\n", {"int1"})


@pytest.mark.parametrize("line, bad", [("Warning: Dynamic gmin stepping failed", False),
                                       ("Error: unknown subckt: x1 a b c", True),
                                       ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
                                       ("Error: Transient op failed, timestep too small", True),
                                       ("q1 = 1.2", False)])
def test_spice_errors(line, bad):
    assert bool(model_bench.spice_errors(f"Circuit: x\n{line}\nDone\n")) == bad


def test_model_whose_summing_nodes_do_not_settle_stops(tmp_path):
    program = build(tmp_path, G1_1=-2.0)
    with pytest.raises(model_bench.BenchError):
        calibrate(program, tmp_path)


def test_model_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
