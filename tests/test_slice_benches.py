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

def comparator(offset, gain=6.0):
    """A slice whose q is high above tap + offset, and whose preamplifier has the given gain."""
    return f"""
vtap tap1 0 0.775
rinput vin_source vin 50
xslice vin tap1 q fake_slice
.subckt fake_slice vin tap q
bq q 0 v = v(vin) > v(tap) + {offset} ? 1.8 : 0
bp preamp_p 0 v = 1.4 + {gain / 2} * (v(vin) - v(tap) - {offset})
bn preamp_n 0 v = 1.4 - {gain / 2} * (v(vin) - v(tap) - {offset})
.ends
"""


@pytest.mark.parametrize("offset", [3.2e-3, -7.5e-3])
def test_offset_known_answer(tmp_path, offset):
    figures, log = run_deck(tmp_path, "offset.sp", comparator(offset))
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.05), log
    assert figures["preamp_gain"] == pytest.approx(6.0, rel=0.01), log


@pytest.mark.parametrize("level", ["1.8", "0"])
def test_offset_stuck_comparator_prints_nothing(tmp_path, level):
    figures, log = run_deck(tmp_path, "offset.sp", comparator(0.0).replace("? 1.8 : 0", f"? {level} : {level}"))
    assert "offset_mv" not in figures, log


def test_offset_beyond_search_range_prints_nothing(tmp_path):
    figures, log = run_deck(tmp_path, "offset.sp", comparator(55e-3))
    assert "offset_mv" not in figures, log


# DECISION

def latch(rise_delay, fall_delay, kick_up, kick_down, follows=True):
    """ck1 rises at 2, 6, 10 ns and so on; q rises rise_delay after the edge at 18 ns and falls fall_delay after 22 ns."""
    edge = 2.025e-9
    q_rise, q_fall = 16 * 1e-9 + edge + rise_delay, 20e-9 + edge + fall_delay
    q = f"pwl(0 0 {q_rise} 0 {q_rise + 20e-12} 1.8 {q_fall} 1.8 {q_fall + 20e-12} 0)" if follows else "dc 0"
    vbl = (f"pwl(0 0.8 18.1n 0.8 18.2n {0.8 + kick_up} 19.9n {0.8 + kick_up} 20n 0.8 "
           f"22.1n 0.8 22.2n {0.8 - kick_down} 23.9n {0.8 - kick_down} 24n 0.8)")
    return f"""
vtap tap1 0 0.775
rinput vin_source vin 50
vck ck1 0 pulse(0 1.8 2n 50p 50p 1.95n 4n)
vq q 0 {q}
vvbl vbl1 0 {vbl}
"""


@pytest.mark.parametrize("rise, fall", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_decision_worst_of_rise_and_fall(tmp_path, rise, fall):
    figures, log = run_deck(tmp_path, "decision.sp", latch(rise, fall, 10e-3, 4e-3))
    assert figures["decision_ns"] == pytest.approx(0.5, abs=0.02), log


@pytest.mark.parametrize("up, down", [(10e-3, 4e-3), (4e-3, 10e-3)])
def test_decision_kick_either_way(tmp_path, up, down):
    figures, log = run_deck(tmp_path, "decision.sp", latch(0.3e-9, 0.3e-9, up, down))
    assert figures["vbl_kick_mv"] == pytest.approx(10.0, abs=0.1), log


def test_decision_q_stuck_prints_nothing(tmp_path):
    figures, log = run_deck(tmp_path, "decision.sp", latch(0.3e-9, 0.3e-9, 10e-3, 4e-3, follows=False))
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
