import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("late_tap16_fixture", ROOT / "benches" / "late_tap16_fixture.py")
fixture = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fixture)

NETLIST = """* encoder
.subckt sesfla_encoder clk rst_n therm15 code0 vddd vssd
x_1_ rst_n therm15 vssd vssd vddd vddd d16 sky130_fd_sc_hd__and2_0
x_2_ clk d16 vssd vssd vddd vddd padded16 sky130_fd_sc_hd__dfxtp_1
x_3_ clk d17 vssd vssd vddd vddd padded17 sky130_fd_sc_hd__dfxtp_1
x_4_ padded16 padded17 vssd vssd vddd vddd code0 sky130_fd_sc_hd__nand2_1
.ends sesfla_encoder
"""


def test_cuts_only_the_register_of_the_port():
    cut = fixture.cut_register(NETLIST, "therm15")
    assert ".subckt sesfla_encoder_cut clk rst_n therm15 code0 vddd vssd padded16" in cut
    assert "x_2_" not in cut
    assert "x_3_" in cut and "x_4_" in cut
    assert ".ends sesfla_encoder_cut" in cut


def test_port_without_register_fails():
    with pytest.raises(fixture.FixtureError):
        fixture.cut_register(NETLIST, "code0")


def test_port_with_two_registers_fails():
    with pytest.raises(fixture.FixtureError):
        fixture.cut_register(NETLIST.replace("x_3_ clk d17", "x_3_ clk d16"), "therm15")


def test_register_fed_straight_from_the_port():
    cut = fixture.cut_register(NETLIST.replace("x_2_ clk d16", "x_2_ clk therm15"), "therm15")
    assert "x_2_" not in cut and cut.splitlines()[1].endswith(" padded16")


def test_stimulus_resolves_each_case_at_its_time():
    late = next(line for line in fixture.stimulus().splitlines() if line.startswith("vlate"))
    words = late.split("pwl(")[1].rstrip(")").split()
    points = list(zip(words[::2], words[1::2]))
    rises = [float(points[index - 1][0]) for index in range(1, len(points)) if points[index - 1][1] == "0" and points[index][1] == "{vdd}"]
    expected = [2e-9 + (fixture.FIRST_EDGE + case * fixture.CYCLES_PER_CASE) * 4e-9 + resolve * 1e-9
                for case, resolve in enumerate(fixture.RESOLVE_NS)]
    assert rises == pytest.approx(expected, abs=1e-13)
