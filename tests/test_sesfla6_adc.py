import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sesfla6_adc", ROOT / "spice/sesfla6_adc.py")
sesfla6_adc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sesfla6_adc)


def elements():
    return [line.split(";")[0].split() for line in sesfla6_adc.netlist().splitlines()
            if line and line[0] in "xrc"]


def resistors():
    return {words[0]: words[1:3] for words in elements() if words[0][0] == "r"}


def test_committed_files_are_the_generator_output():
    assert (ROOT / "spice/sesfla6_adc.spice").read_text() == sesfla6_adc.netlist()
    assert (ROOT / "benches/sesfla6_logic_reset.spice").read_text() == sesfla6_adc.logic_reset()


def test_each_slice_takes_its_own_tap_trims_and_output():
    slices = {int(words[0][6:]): words[1:-1] for words in elements() if words[0].startswith("xslice")}
    assert sorted(slices) == list(range(1, 64))
    for k, ports in slices.items():
        vin, tap, rlo, ck, vbp, vbl, lowpower, calen = ports[:8]
        trims, q, vrefn, vdda, vssa = ports[8:14], ports[14], ports[15], ports[16], ports[17]
        assert (vin, tap, ck, vbp, vbl, calen) == tuple(f"{net}{k}" for net in ("vin", "tap", "ck", "vbp", "vbl", "calen"))
        assert rlo == ("turn" if k == 32 else f"tap{k - 1}")
        assert lowpower == "lowpower"
        assert trims == [f"trim{6 * (k - 1) + bit}" for bit in range(6)]
        assert q == f"therm{k - 1}"
        assert (vrefn, vdda, vssa) == (f"vrefn{k}", f"vdda{k}", f"vssa{k}")


def test_ladder_runs_from_vrefn_through_the_turn_to_vrefp():
    parts = resistors()
    assert parts["rtap0"] == ["vrefn", "tap0"]
    assert parts["rturn"] == ["tap31", "turn"]
    top = [words for words in elements() if words[0].startswith("xtop")]
    assert [words[1:3] for words in top] == [["tap63", "vrefp"], ["tap63", "vrefp"]]


def path(parts, start, net):
    """The slices that a strap reaches from start, in order."""
    order, node = [], start
    while True:
        following = [b for a, b in parts.values() if a == node and re.fullmatch(rf"{net}\d+", b)]
        if not following:
            return order
        node = following[0]
        order.append(int(node[len(net):]))


def test_each_column_is_chained_from_its_foot():
    parts = resistors()
    for net in ("vin", "ck", "vbp", "vbl", "calen", "vdda", "vssa", "vrefn"):
        assert path(parts, f"{net}_left0", net) == list(range(1, 32)), net
        assert path(parts, f"{net}_right0", net) == list(range(63, 31, -1)), net


def test_logic_reset_holds_code_32_and_calen_low():
    text = sesfla6_adc.logic_reset()
    levels = dict(re.findall(r"(?m)^rtrim(\d+) trim\d+ (\w+) 1k$", text))
    assert len(levels) == 378
    assert all(level == ("vddd" if int(bit) % 6 == 5 else "vssd") for bit, level in levels.items())
    assert "rcalen calen vssd 1k" in text
