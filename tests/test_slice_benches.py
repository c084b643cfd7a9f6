import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ".include slice_fixture.spice"


def run_deck(tmp_path, bench, circuit):
    """Run a slice deck with its fixture replaced by circuit; return {figure: value} and the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "benches" / bench).read_text()
    assert FIXTURE in text
    deck = tmp_path / bench
    deck.write_text(text.replace(FIXTURE, ".param vdd=1.8\n.param lowpower=0\n" + circuit))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
    return figures, log


# OFFSET

def comparator(offset, offset_far, gain=6.0, gain_far=5.0, stuck=("", "")):
    """Near and far slices whose q is high above tap + offset, with the given preamplifier gains.
    A level in stuck holds that slice's q there instead."""
    def hold(level):
        return f"hold=1 level={level}" if level else "hold=0 level=0"
    return f"""
vtap tap1 0 0.775
vtap_far tap1_far 0 0.800
rinput vin_source vin 50
rinput_far vin_far_source vin_far 50
xslice vin tap1 q fake_slice offset={offset} gain={gain} {hold(stuck[0])}
xslice_far vin_far tap1_far q_far fake_slice offset={offset_far} gain={gain_far} {hold(stuck[1])}
.subckt fake_slice vin tap q offset=0 gain=1 hold=0 level=0
bq q 0 v = hold > 0.5 ? level : (v(vin) > v(tap) + offset ? 1.8 : 0)
bp preamp_p 0 v = 1.4 + gain / 2 * (v(vin) - v(tap) - offset)
bn preamp_n 0 v = 1.4 - gain / 2 * (v(vin) - v(tap) - offset)
.ends
"""


@pytest.mark.parametrize("offset, offset_far", [(3.2e-3, -7.5e-3), (-7.5e-3, 3.2e-3)])
def test_offset_known_answer_at_both_ends(tmp_path, offset, offset_far):
    figures, log = run_deck(tmp_path, "offset.sp", comparator(offset, offset_far))
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.05), log
    assert figures["offset_far_mv"] == pytest.approx(offset_far * 1e3, abs=0.05), log
    assert figures["preamp_gain"] == pytest.approx(6.0, rel=0.01), log
    assert figures["preamp_gain_far"] == pytest.approx(5.0, rel=0.01), log


@pytest.mark.parametrize("stuck", [("1.8", ""), ("0", ""), ("", "1.8"), ("", "0")])
def test_offset_stuck_comparator_prints_nothing(tmp_path, stuck):
    figures, log = run_deck(tmp_path, "offset.sp", comparator(0.0, 0.0, stuck=stuck))
    assert "offset_mv" not in figures, log
    assert "offset_far_mv" not in figures, log


@pytest.mark.parametrize("offset, offset_far", [(55e-3, 0.0), (0.0, -55e-3)])
def test_offset_beyond_search_range_prints_nothing(tmp_path, offset, offset_far):
    figures, log = run_deck(tmp_path, "offset.sp", comparator(offset, offset_far))
    assert "offset_mv" not in figures, log


# DECISION

def latch(near, far, follows=(True, True)):
    """ck1 and ck31 rise at 2, 6, 10 ns and so on. Each end is (rise_delay, fall_delay, kick_up, kick_down): q rises
    rise_delay after the edge at 18 ns and falls fall_delay after 22 ns, and vbl moves by the kicks."""
    edge = 2.025e-9
    lines = ["vtap tap1 0 0.775", "vtap_far tap1_far 0 0.800",
             "rinput vin_source vin 50", "rinput_far vin_far_source vin_far 50"]
    for (rise_delay, fall_delay, kick_up, kick_down), follow, suffix, position in zip(
            (near, far), follows, ("", "_far"), ("1", "31")):
        q_rise, q_fall = 16e-9 + edge + rise_delay, 20e-9 + edge + fall_delay
        q = f"pwl(0 0 {q_rise} 0 {q_rise + 20e-12} 1.8 {q_fall} 1.8 {q_fall + 20e-12} 0)" if follow else "dc 0"
        vbl = (f"pwl(0 0.8 18.1n 0.8 18.2n {0.8 + kick_up} 19.9n {0.8 + kick_up} 20n 0.8 "
               f"22.1n 0.8 22.2n {0.8 - kick_down} 23.9n {0.8 - kick_down} 24n 0.8)")
        lines += [f"vck{position} ck{position} 0 pulse(0 1.8 2n 50p 50p 1.95n 4n)",
                  f"vq{suffix} q{suffix} 0 {q}", f"vvbl{position} vbl{position} 0 {vbl}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("near, far, worst", [
    ((0.3e-9, 0.5e-9), (0.35e-9, 0.4e-9), 0.5),
    ((0.5e-9, 0.3e-9), (0.4e-9, 0.35e-9), 0.5),
    ((0.3e-9, 0.35e-9), (0.6e-9, 0.4e-9), 0.6),
    ((0.35e-9, 0.3e-9), (0.4e-9, 0.6e-9), 0.6),
])
def test_decision_worst_of_rise_fall_and_ends(tmp_path, near, far, worst):
    figures, log = run_deck(tmp_path, "decision.sp", latch(near + (10e-3, 4e-3), far + (10e-3, 4e-3)))
    assert figures["decision_ns"] == pytest.approx(worst, abs=0.02), log
    assert figures["decision_near_ns"] == pytest.approx(max(near) * 1e9, abs=0.02), log
    assert figures["decision_far_ns"] == pytest.approx(max(far) * 1e9, abs=0.02), log


@pytest.mark.parametrize("up, down", [(10e-3, 4e-3), (4e-3, 10e-3)])
def test_decision_kick_either_way_at_each_end(tmp_path, up, down):
    figures, log = run_deck(tmp_path, "decision.sp", latch((0.3e-9, 0.3e-9, up, down), (0.3e-9, 0.3e-9, 20e-3, 6e-3)))
    assert figures["vbl_kick_mv"] == pytest.approx(10.0, abs=0.1), log
    assert figures["vbl_kick_far_mv"] == pytest.approx(20.0, abs=0.1), log


@pytest.mark.parametrize("follows", [(False, True), (True, False)])
def test_decision_q_stuck_at_either_end_prints_nothing(tmp_path, follows):
    end = (0.3e-9, 0.3e-9, 10e-3, 4e-3)
    figures, log = run_deck(tmp_path, "decision.sp", latch(end, end, follows))
    assert "decision_ns" not in figures, log
    assert "vbl_kick_mv" not in figures, log


# PREAMPLIFIER STEP

def preamp(rise_delay, fall_delay, tau=100e-12, stuck=False):
    """A preamplifier whose output switches rise_delay after vin rises through tap and fall_delay after it falls, then settles through tau."""
    early, late = sorted((rise_delay, fall_delay))
    joined = "||" if rise_delay < fall_delay else "&&"
    raw = "-0.6" if stuck else f"(v(early) > 0 {joined} v(late) > 0) ? 0.6 : -0.6"
    return f"""
vtap tap1 0 0.775
rinput vin_source vin 50
xslice vin tap1 fake_preamp
.subckt fake_preamp vin tap
bdifference difference 0 v = v(vin) - v(tap)
tearly difference 0 early 0 z0=50 td={early}
rearly early 0 50
tlate difference 0 late 0 z0=50 td={late}
rlate late 0 50
braw raw 0 v = {raw}
rfilter raw out 1k
cfilter out 0 {tau / 1e3}
bp preamp_p 0 v = 1.4 + v(out) / 2
bn preamp_n 0 v = 1.4 - v(out) / 2
.ends
"""


@pytest.mark.parametrize("rise, fall", [(100e-12, 250e-12), (300e-12, 150e-12)])
def test_preamp_step_known_lags(tmp_path, rise, fall):
    figures, log = run_deck(tmp_path, "preamp_step.sp", preamp(rise, fall))
    settling = 100 * math.log(2)
    assert figures["rise_lag_ps"] == pytest.approx(rise * 1e12 + settling, abs=2), log
    assert figures["fall_lag_ps"] == pytest.approx(fall * 1e12 + settling, abs=2), log
    assert figures["rise_time_ps"] == pytest.approx(100 * math.log(9), abs=2), log


def test_preamp_step_stuck_output_prints_nothing(tmp_path):
    figures, log = run_deck(tmp_path, "preamp_step.sp", preamp(100e-12, 250e-12, stuck=True))
    assert "rise_lag_ps" not in figures, log
