import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import datasheet_plots as plots  # noqa: E402

SUMMARY = (
    "bias tt lowpower=0.0: tail_pre_middle_ua=150, bias_power_uw=100, wakeup_ns=1585.4\n"
    "bias tt lowpower=1.0: tail_pre_middle_ua=40, bias_power_uw=100, wakeup_ns=1170.7\n"
)


def power_runs(tmp_path, analog_mw):
    for mode, digital in ((0, 0.5), (1, 0.1)):
        folder = tmp_path / "signoff" / "spec" / "power" / f"tt_lowpower_{mode}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"analog_mw           =  {analog_mw[mode]}\ndigital_mw          =  {digital}\n")
    bias = tmp_path / "bias.log"
    bias.write_text(SUMMARY)
    return tmp_path / "signoff", bias


# LOG READING
def test_summary_line_counts_for_its_own_mode(tmp_path):
    path = tmp_path / "bias.log"
    path.write_text(SUMMARY)
    assert plots.log_values(path, ["tail_pre_middle_ua"], 0.0) == {"tail_pre_middle_ua": 150.0}
    assert plots.log_values(path, ["tail_pre_middle_ua"], 1.0) == {"tail_pre_middle_ua": 40.0}


def test_value_missing_in_one_mode_fails(tmp_path):
    path = tmp_path / "bias.log"
    path.write_text(SUMMARY.splitlines()[0] + "\n")
    with pytest.raises(plots.PlotError, match="tail_pre_middle_ua"):
        plots.log_values(path, ["tail_pre_middle_ua"], 1.0)


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="does not exist"):
        plots.log_values(tmp_path / "none.log", ["analog_mw"])


# POWER BY BLOCK
def test_power_split_by_block(tmp_path):
    signoff, bias = power_runs(tmp_path, {0: 11.0, 1: 3.0})
    preamplifiers, generator, rest, encoder = plots.power_split(signoff, bias, 0)
    assert preamplifiers == pytest.approx(31 * 150e-6 * 1.8 * 1e3)
    assert generator == pytest.approx(0.1)
    assert rest == pytest.approx(11.0 - preamplifiers - 0.1)
    assert encoder == pytest.approx(0.5)
    low_power = plots.power_split(signoff, bias, 1)
    assert low_power[0] == pytest.approx(31 * 40e-6 * 1.8 * 1e3)
    assert low_power[3] == pytest.approx(0.1)


def test_power_split_below_its_parts_fails(tmp_path):
    signoff, bias = power_runs(tmp_path, {0: 8.0, 1: 3.0})
    with pytest.raises(plots.PlotError, match="draw more than the analog supply"):
        plots.power_split(signoff, bias, 0)


# OFFSET SAMPLES
def test_offset_samples_with_a_gap_fail(tmp_path):
    for sample, offset in ((1, -1.0), (2, 2.0), (4, 0.5)):
        folder = tmp_path / "spec" / "offset" / f"ss_cold_lowpower_0_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {offset}\n")
    with pytest.raises(plots.PlotError, match="not numbered"):
        plots.offset_samples(tmp_path, "ss_cold", 0)
