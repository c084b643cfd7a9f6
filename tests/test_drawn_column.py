import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("drawn_column", ROOT / "spice/drawn_column.py")
drawn_column = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drawn_column)


def column():
    text = (ROOT / "spice/sesfla_column.spice").read_text()
    return drawn_column.drawn(drawn_column.subcircuit(text, "sesfla_column")).splitlines()


def test_keeps_the_ports_and_drops_every_ideal_element():
    lines = column()
    assert lines[0] == drawn_column.subcircuit((ROOT / "spice/sesfla_column.spice").read_text(),
                                               "sesfla_column").splitlines()[0]
    assert all(line[0].lower() == "x" for line in lines[1:-1])


def test_slices_share_the_strapped_nets_and_chain_the_ladder():
    slices = [line.split() for line in column() if line.startswith("xslice")]
    assert len(slices) == 31
    for index, words in enumerate(slices, start=1):
        vin, tap, rlo, ck, vbp, vbl, lowpower, q, vrefn, vdda, vssa = words[1:12]
        assert (vin, lowpower, vrefn, vdda, vssa) == ("vin", "lowpower", "vrefn", "vdda", "vssa")
        assert (ck, vbp, vbl) == ("ck0", "vbp0", "vbl0")
        assert tap == f"tap{index}"
        assert rlo == ("vrefn" if index == 1 else f"tap{index - 1}")
        assert q == f"therm{index - 1}"


def test_refuses_an_element_that_it_cannot_place():
    with pytest.raises(SystemExit):
        drawn_column.drawn(".subckt c a b\nl1 a b 1n\n.ends c")


def test_refuses_a_wire_between_two_ports():
    with pytest.raises(SystemExit):
        drawn_column.drawn(".subckt c a b\nr1 a b 1\n.ends c")
