import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CODES = " ".join(f"code{bit}" for bit in range(6))
ADC_PORTS = f"vin vrefp vrefn iref clk lowpower rst_n cal ready {CODES} vdda vssa vddd vssd"


def run_deck(tmp_path, bench, edit):
    """Run a bench with its circuit changed by edit(text); return {figure: value} and the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "benches" / bench).read_text()
    title, rest = text.split("\n", 1)
    deck = tmp_path / bench
    deck.write_text(title + "\n.param vdd=1.8\n" + edit(rest))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
    return figures, log


def without_includes(text, circuit):
    lines = [line for line in text.splitlines() if not line.startswith(".include")]
    return "\n".join(lines).replace("\n.control\n", "\n" + circuit + "\n.control\n", 1) + "\n"


# CLOCK DRIVER

FAKE_DRIVER = """
.subckt sesfla6_clkdrv clk ck vdda vssa
bcopy ck 0 v = v(clk)
.ends sesfla6_clkdrv
"""


def clock_deck(delays):
    """The driver copies clk and every pitch is a plain wire, except that the far slice named in
    delays is driven by a clock of its own, late by that delay."""
    def edit(text):
        text = re.sub(r"(?ms)^\.subckt clock_pitch .*?^\.ends clock_pitch$",
                      ".subckt clock_pitch ck_in ck vload vssa\nrck ck_in ck 1m\n.ends clock_pitch", text)
        for name, delay in delays.items():
            position = {"left": 31, "right": 32}[name]
            line = f"x{name}{position} ck_{name}{position - 1} ck_{name}{position} vload vssa clock_pitch"
            assert line in text
            text = text.replace(line, f"vlate_{name} ck_{name}{position} 0 pulse(0 {{vdd}} {{period / 2 + {delay}}} "
                                      "100p 100p {period / 2 - 100p} {period})")
        return text.replace("\n.control\n", "\n" + FAKE_DRIVER + "\n.control\n", 1)
    return edit


def test_clock_edge_of_a_known_ramp(tmp_path):
    figures, log = run_deck(tmp_path, "sesfla6_clkdrv.sp", clock_deck({}))
    assert figures["edge_ps"] == pytest.approx(80, abs=1), log
    assert figures["skew_ps"] == pytest.approx(0, abs=0.5), log
    assert figures["column_skew_ps"] == pytest.approx(0, abs=0.5), log


@pytest.mark.parametrize("delays, skew", [({"left": "30p", "right": "20p"}, 30), ({"left": "20p", "right": "30p"}, 30)])
def test_clock_skew_takes_the_later_column(tmp_path, delays, skew):
    figures, log = run_deck(tmp_path, "sesfla6_clkdrv.sp", clock_deck(delays))
    assert figures["skew_ps"] == pytest.approx(skew, abs=1), log
    assert figures["delay_ps"] == pytest.approx(skew, abs=1), log
    assert figures["column_skew_ps"] == pytest.approx(10, abs=1), log


def test_clock_far_slice_that_never_switches_prints_nothing(tmp_path):
    def edit(text):
        text = clock_deck({})(text)
        return text.replace("xleft31 ck_left30 ck_left31 vload vssa clock_pitch", "rstuck ck_left31 0 1")
    figures, log = run_deck(tmp_path, "sesfla6_clkdrv.sp", edit)
    assert "edge_ps" not in figures, log
    assert "skew_ps" not in figures, log
    assert "delay_ps" not in figures, log


# INPUT POLE

def pole_adc(pin, left, right, node_right="vin32"):
    """vin holds pin farads, and each far node is reached through (ohms, farads)."""
    return f"""
.subckt sesfla6_adc {ADC_PORTS}
cpin vin 0 {pin}
rleft vin vin31 {left[0]}
cleft vin31 0 {left[1]}
rright vin {node_right} {right[0]}
cright {node_right} 0 {right[1]}
.ends sesfla6_adc
"""


def pole_mhz(pin, branches):
    """Lowest -3 dB frequency at the pin or at a far node: a 50 ohm source, a shunt capacitor at the
    pin and an RC branch (ohms, farads) to each far node."""
    def gains(frequency):
        s = 2j * math.pi * frequency
        admittance = s * pin + sum(1 / (resistance + 1 / (s * capacitance)) for resistance, capacitance in branches)
        at_pin = 1 / (1 + 50 * admittance)
        return [abs(at_pin)] + [abs(at_pin / (1 + s * resistance * capacitance)) for resistance, capacitance in branches]
    low, high = 1e6, 1e11
    while high / low > 1.0001:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if min(gains(middle)) > 1 / math.sqrt(2) else (low, middle)
    return low / 1e6


def test_pole_of_a_plain_capacitor(tmp_path):
    figures, log = run_deck(tmp_path, "sesfla6_vin_pole.sp",
                            lambda text: without_includes(text, pole_adc("2p", ("1m", "1a"), ("1m", "1a"))))
    assert figures["vin_pole_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 50 * 2e-12), rel=0.02), log
    assert figures["vin_capacitance_pf"] == pytest.approx(2.0, rel=0.01), log


@pytest.mark.parametrize("left, right", [((200, 0.5e-12), (20, 0.5e-12)), ((20, 0.5e-12), (200, 0.5e-12))])
def test_pole_takes_the_slower_far_slice(tmp_path, left, right):
    circuit = pole_adc("1p", left, right)
    figures, log = run_deck(tmp_path, "sesfla6_vin_pole.sp", lambda text: without_includes(text, circuit))
    expected = pole_mhz(1e-12, [left, right])
    assert expected < 0.8 * pole_mhz(1e-12, [(20, 0.5e-12), (20, 0.5e-12)])
    assert figures["vin_pole_mhz"] == pytest.approx(expected, rel=0.02), log
    assert figures["vin_capacitance_pf"] == pytest.approx(2.0, rel=0.01), log


def test_pole_without_a_far_slice_prints_nothing(tmp_path):
    circuit = pole_adc("2p", ("1m", "1a"), ("1m", "1a"), node_right="vin_elsewhere")
    figures, log = run_deck(tmp_path, "sesfla6_vin_pole.sp", lambda text: without_includes(text, circuit))
    assert "vin_pole_mhz" not in figures, log
    assert "vin_capacitance_pf" not in figures, log


# BIAS WAKE-UP

def bias_adc(taus, ladder_tau="100n"):
    """Each line follows its mode's level through an RC of the given time constant once vdda is up."""
    levels = {"vbp": (0.70, 0.62), "vbl": (0.83, 0.71)}
    # iref needs a path to ground, or KLU leaves the whole circuit at zero.
    lines = [f".subckt sesfla6_adc {ADC_PORTS}", "riref iref 0 10k"]
    for node, tau in taus.items():
        fast, low = levels[node[:3]]
        lines += [f"btarget_{node} target_{node} 0 v = v(vdda) > 0.9 ? (v(lowpower) > 0.9 ? {low} : {fast}) : 0",
                  f"r_{node} target_{node} {node} 1k",
                  f"c_{node} {node} 0 {{{tau} / 1000}}"]
    lines += ["bladder ladder_target 0 v = v(vdda) > 0.9 ? 1.15 : 0",
              "rladder ladder_target tap32 1k",
              f"cladder tap32 0 {{{ladder_tau} / 1000}}",
              ".ends sesfla6_adc"]
    return "\n".join(lines) + "\n"


BIAS_NODES = ["vbp0", "vbl0", "vbp31", "vbl31", "vbp32", "vbl32"]


@pytest.mark.parametrize("slow", ["vbl31", "vbl32"])
def test_wakeup_takes_the_slowest_line(tmp_path, slow):
    taus = {node: 400e-9 for node in BIAS_NODES}
    taus[slow] = 600e-9
    circuit = bias_adc({node: f"{tau}" for node, tau in taus.items()})
    figures, log = run_deck(tmp_path, "sesfla6_bias.sp", lambda text: without_includes(text, circuit))
    step = 10e-9  # vdda passes half supply halfway up its 20 ns ramp
    assert figures["wakeup_ns"] == pytest.approx((step + 600e-9 * math.log(100)) * 1e9, rel=0.02), log
    # vbl falls from 0.83 to 0.71 V and must come within 1% of 0.71 V.
    assert figures["mode_change_ns"] == pytest.approx(600e-9 * math.log(0.12 / 0.0071) * 1e9, rel=0.02), log
    assert figures["ladder_wake_ns"] == pytest.approx((step + 100e-9 * math.log(1.15 / 0.78125e-3)) * 1e9, rel=0.02), log


def test_wakeup_waits_for_a_slow_ladder(tmp_path):
    circuit = bias_adc({node: "400e-9" for node in BIAS_NODES}, ladder_tau="500n")
    figures, log = run_deck(tmp_path, "sesfla6_bias.sp", lambda text: without_includes(text, circuit))
    assert figures["wakeup_ns"] == pytest.approx((10e-9 + 500e-9 * math.log(1.15 / 0.78125e-3)) * 1e9, rel=0.02), log


def test_wakeup_without_a_far_line_prints_nothing(tmp_path):
    circuit = bias_adc({node: "400e-9" for node in BIAS_NODES if node != "vbl32"})
    figures, log = run_deck(tmp_path, "sesfla6_bias.sp", lambda text: without_includes(text, circuit))
    assert "wakeup_ns" not in figures, log
    assert "mode_change_ns" not in figures, log
