import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sesfla_model as model  # noqa: E402

IDEAL_SNDR_DB = 6.02 * 5 + 1.76
STEP = 0.025


def ideal_parameters():
    return {
        "vrefn_v": 0.75,
        "vrefp_v": 1.55,
        "period_ns": 4.0,
        "taps_v": [0.75 + STEP * k for k in range(1, 32)],
        "segment_sigma": 0.0,
        "offsets_mv": [0.0] * 31,
        "noise_uv": 0.0,
        "tau_ps": 30.0,
        "decision_intercept_ps": 400.0,
        "decision_budget_ps": 3800.0,
        "bandwidth_mhz": 1e9,
        "lag_slope_v_per_ns": [0.0, 0.3],
        "lag_rise_ps": [0.0, 0.0],
        "lag_fall_ps": [0.0, 0.0],
    }


def ideal_transitions():
    return 0.75 + STEP * np.arange(1, 32)


# STATIC LINEARITY
def test_ideal_transitions_are_linear():
    transitions = ideal_transitions()
    assert model.missing_codes(transitions) == 0
    assert np.allclose(model.dnl(transitions), 0.0)
    assert np.allclose(model.inl(transitions), 0.0)


def test_moved_transition_gives_its_dnl_and_inl():
    transitions = ideal_transitions()
    transitions[10] += 0.5 * STEP
    widths = model.dnl(transitions)
    assert widths[9] == pytest.approx(0.5)
    assert widths[10] == pytest.approx(-0.5)
    assert np.allclose(np.delete(widths, [9, 10]), 0.0)
    assert model.inl(transitions)[10] == pytest.approx(0.5)
    assert model.dnl_half_lsb_pct(transitions[None, :]) == 100.0


def test_crossed_transitions_miss_a_code():
    transitions = ideal_transitions()
    transitions[[12, 13]] = transitions[[13, 12]]
    assert model.missing_codes(transitions) == 1
    assert model.yield_pct(transitions[None, :]) == 0.0


def test_endpoint_line_ignores_gain():
    transitions = 0.8 + 0.024 * np.arange(31)
    assert np.allclose(model.inl(transitions), 0.0)
    assert np.allclose(model.dnl(transitions), 0.0)


def test_mismatch_lowers_yield():
    parameters = model.check_parameters(ideal_parameters())
    rng = np.random.default_rng(3)
    parameters["offsets_mv"] = rng.normal(0.0, 12.0, 31)
    assert model.yield_pct(model.draw_transitions(parameters, rng, 400)) < 50.0


# SINE
def test_ideal_quantizer_sndr():
    parameters = model.check_parameters(ideal_parameters())
    sndr = model.instance_sndr_db(parameters, ideal_transitions(), np.random.default_rng(1), phase=0.3)
    assert sndr == pytest.approx(IDEAL_SNDR_DB, abs=0.3)


def test_unequal_lags_cost_sndr():
    values = ideal_parameters()
    values["lag_fall_ps"] = [150.0, 150.0]
    parameters = model.check_parameters(values)
    sndr = model.instance_sndr_db(parameters, ideal_transitions(), np.random.default_rng(1), phase=0.3)
    assert sndr < IDEAL_SNDR_DB - 3.0


def test_majority_removes_a_single_bubble():
    thermometer = np.array([1.0] * 10 + [0.0] + [1.0] * 5 + [0.0] * 15)
    assert np.sum(model.majority(thermometer)) == 16


def test_sndr_needs_a_coherent_record():
    with pytest.raises(ValueError):
        model.sndr_db(np.arange(128) % 7, cycles=64)


# PARAMETER FILE
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.read_parameters(tmp_path / "absent.json")
    assert model.main([str(tmp_path / "absent.json")]) == 1


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"vrefn_v": 0.75, "taps_v": [0.8,')
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)


@pytest.mark.parametrize(
    "name, value",
    [("taps_v", [0.8] * 30), ("tau_ps", "fast"), ("noise_uv", float("nan")), ("lag_rise_ps", [1.0, 2.0, 3.0])],
)
def test_wrong_parameter_fails(tmp_path, name, value):
    values = ideal_parameters()
    values[name] = value
    path = tmp_path / "wrong.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)


def test_missing_parameter_fails(tmp_path):
    values = ideal_parameters()
    del values["tau_ps"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError, match="tau_ps"):
        model.read_parameters(path)


def test_command_prints_the_rows(tmp_path, capsys):
    path = tmp_path / "ideal.json"
    path.write_text(json.dumps(ideal_parameters()))
    assert model.main([str(path), "--instances", "20"]) == 0
    printed = capsys.readouterr().out
    for name in ("yield_pct", "sndr_db", "dnl_half_lsb_pct", "offset_sigma_mv", "tau_ps"):
        assert f"\n{name} = " in "\n" + printed


def test_lag_table_a_row_a_slice():
    values = ideal_parameters()
    values["lag_rise_ps"] = [[0.0, 0.0]] * 31
    values["lag_fall_ps"] = [[0.0, 150.0]] * 31
    parameters = model.check_parameters(values)
    lag = model.preamp_lag_s(parameters, np.array([0.3e9, -0.3e9, -0.15e9]))
    assert lag.shape == (3, 31)
    assert np.allclose(lag[0], 0.0)
    assert np.allclose(lag[1], 150e-12)
    assert np.allclose(lag[2], 75e-12)
    values["lag_fall_ps"] = [[0.0, 150.0]] * 30
    with pytest.raises(model.ParameterError):
        model.check_parameters(values)


def test_static_parameters_give_static_figures(tmp_path, capsys):
    values = ideal_parameters()
    for name in model.LAG_PARAMETERS:
        del values[name]
    path = tmp_path / "static.json"
    path.write_text(json.dumps(values))
    assert model.main([str(path), "--instances", "20"]) == 0
    printed = capsys.readouterr().out
    assert "\nyield_pct = 100" in "\n" + printed
    assert "sndr_db" not in printed
    parameters = model.read_parameters(path)
    with pytest.raises(model.ParameterError, match="lag tables"):
        model.instance_sndr_db(parameters, model.measured_transitions(parameters), np.random.default_rng(1))


def test_part_of_the_lag_tables_fails():
    values = ideal_parameters()
    del values["lag_fall_ps"]
    with pytest.raises(model.ParameterError, match="lag_fall_ps"):
        model.check_parameters(values)


# BENCH HELPERS
def test_midpoint_transitions():
    import agreement_bench

    inputs = 0.75 + 0.025 / 16 * np.arange(200)
    codes = np.floor((inputs - 0.75) / 0.025 + 0.5).astype(int)
    found = agreement_bench.transitions_at_midpoints(codes, inputs, 1, 5)
    assert np.allclose(found, 0.75 + 0.025 * (np.arange(1, 6) - 0.5), atol=0.025 / 32)


def test_crossings_interpolate():
    import model_bench

    times = np.arange(5.0)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(model_bench.crossings(times, values, 0.5, True), [0.5, 2.5])
    assert np.allclose(model_bench.crossings(times, values, 0.5, False), [1.5, 3.5])
