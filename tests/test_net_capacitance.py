import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("net_capacitance", ROOT / "layout/net_capacitance.py")
net_capacitance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_capacitance)

NETLIST = """* extracted
.subckt cell a b vssa
X0 a b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a vssa 2.5f
C1 a b 1.5e-15
C2 b vssa 0.001p
.ends
"""


def test_sums_every_capacitor_on_the_net_in_femtofarads():
    totals = net_capacitance.net_totals(NETLIST.splitlines(), ["a", "b"])
    assert totals["a"] == pytest.approx(4.0)
    assert totals["b"] == pytest.approx(2.5)


def test_a_net_with_no_element_is_an_error_not_a_zero():
    with pytest.raises(ValueError, match="no element on nosuchnet"):
        net_capacitance.net_totals(NETLIST.splitlines(), ["a", "nosuchnet"])


def test_an_unreadable_value_is_an_error():
    with pytest.raises(ValueError):
        net_capacitance.net_totals(["C0 a vssa 2x5f"], ["a"])
