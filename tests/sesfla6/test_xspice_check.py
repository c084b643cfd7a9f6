import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("xspice_check", ROOT / "tests" / "sesfla6" / "xspice_check.py")
xspice_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(xspice_check)
CheckError = xspice_check.CheckError

COLUMNS = 1 + 2 + 6 + 378


def row(time, calen=0, ready=0, code=0, trim=0):
    bits = [calen, ready] + [(code >> b) & 1 for b in range(6)] + [(trim >> b) & 1 for b in range(378)]
    return " ".join([f"{time:.4e}"] + [f"{1.8 * bit:g}" for bit in bits])


# STIMULUS
def test_stimulus_holds_reset_then_calibrates_then_gives_clean_codes():
    cycles = xspice_check.stimulus(10)
    assert len(cycles) == xspice_check.RESET_CYCLES + 10 + 2 * len(xspice_check.CONVERSION_COUNTS)
    assert all(rst_n == 0 for rst_n, _, _, _ in cycles[:xspice_check.RESET_CYCLES])
    assert cycles[-1][3] == (1 << xspice_check.CONVERSION_COUNTS[-1]) - 1
    assert cycles == xspice_check.stimulus(10)


def test_pwl_moves_only_where_the_level_changes_and_2_ns_before_the_edge():
    assert xspice_check.pwl([0, 0, 1, 1]) == "pwl(0 0 8n 0 8.05n 1.8)"
    assert xspice_check.pwl([1]) == "pwl(0 1.8)"


# READERS
def test_view_is_read_after_each_edge_with_bit_zero_first(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("\n".join([row(0.0), row(3.5e-9, calen=1, code=5, trim=3), row(7.5e-9, ready=1, code=62)]) + "\n")
    found = xspice_check.read_view(path, 2)
    assert found[0] == ("1", "0", "05", f"{3:095x}")
    assert found[1] == ("0", "1", "3e", f"{0:095x}")


@pytest.mark.parametrize("text, message", [
    ("0 1.8 garbled\n", "cannot read"),
    ("0 1.8 0\n", "columns"),
])
def test_garbled_view_fails(tmp_path, text, message):
    path = tmp_path / "outputs.txt"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        xspice_check.read_view(path, 1)


def test_view_that_ends_early_fails(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text(row(0.0) + "\n")
    with pytest.raises(CheckError, match="ends before cycle 0"):
        xspice_check.read_view(path, 1)


def test_missing_view_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        xspice_check.read_view(tmp_path / "none.txt", 1)


def test_rtl_replay_must_give_every_cycle():
    line = "0 1 0 00 " + "0" * 95
    assert xspice_check.read_rtl(line + "\nreplayed = 1\n", 1)[0] == ("1", "0", "00", "0" * 95)
    with pytest.raises(CheckError):
        xspice_check.read_rtl(line + "\n", 1)
    with pytest.raises(CheckError):
        xspice_check.read_rtl("replayed = 2\n" + line + "\n", 2)


# COMPARISON
def test_comparison_names_what_differs_and_skips_the_first_cycles():
    rtl = {0: ("x", "x", "xx", "x" * 95), 1: ("1", "0", "00", "0" * 95)}
    view = {0: ("0", "0", "00", "0" * 95), 1: ("1", "1", "00", "1" + "0" * 94)}
    assert xspice_check.compare(rtl, view, first=1) == ["cycle 1: ready, trim differ"]
    assert xspice_check.compare(rtl, rtl, first=0) == []
