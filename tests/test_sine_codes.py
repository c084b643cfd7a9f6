import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sine_codes  # noqa: E402
from test_ramp_codes import VDD, waveform, write  # noqa: E402

IDEAL_SNDR_DB = 6.02 * 5 + 1.76


def tone(position, harmonic=1, phase=0.3, record=sine_codes.RECORD, cycles=sine_codes.CYCLES):
    return math.sin(2 * math.pi * harmonic * cycles * position / record + harmonic * phase)


def quantized(bits=5, harmonics=(), record=sine_codes.RECORD, cycles=sine_codes.CYCLES):
    """Codes of an ideal quantizer over 0.75 to 1.55 V for a full-scale sine with added harmonics of the given amplitudes."""
    step = 0.8 / 2 ** bits
    codes = []
    for position in range(record):
        level = 1.15 + 0.4 * tone(position, record=record, cycles=cycles)
        level += sum(0.4 * size * tone(position, order, record=record, cycles=cycles) for order, size in harmonics)
        codes.append(min(2 ** bits - 1, max(0, math.floor((level - 0.75) / step))))
    return codes


def test_ideal_quantizer():
    results = sine_codes.figures(quantized())
    assert results["sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=0.25)
    assert results["sfdr_db"] > results["sndr_db"]


def test_one_bit_less_is_six_db_lower():
    assert sine_codes.figures(quantized(bits=4))["sndr_db"] == pytest.approx(IDEAL_SNDR_DB - 6.02, abs=0.5)


@pytest.mark.parametrize("order, name", [(2, "hd2_dbc"), (3, "hd3_dbc")])
def test_known_harmonic(order, name):
    samples = [tone(position) + 0.03 * tone(position, order) for position in range(sine_codes.RECORD)]
    results = sine_codes.figures(samples)
    assert results[name] == pytest.approx(20 * math.log10(0.03), abs=0.1)
    assert results["sfdr_db"] == pytest.approx(-20 * math.log10(0.03), abs=0.1)
    assert results["sndr_db"] == pytest.approx(-20 * math.log10(0.03), abs=0.1)


def test_harmonic_through_the_quantizer():
    # A -20 dBc third harmonic stands well clear of the quantization error of 5 bits.
    results = sine_codes.figures(quantized(harmonics=[(3, 0.1)]))
    assert results["hd3_dbc"] == pytest.approx(-20, abs=1.0)
    assert results["sndr_db"] < 20.5


def test_aliased_harmonic_bins():
    assert sine_codes.folded_bin(2, 61, 128) == 6
    assert sine_codes.folded_bin(3, 61, 128) == 55


def test_incoherent_record_fails():
    with pytest.raises(ValueError):
        sine_codes.figures([tone(position) for position in range(sine_codes.RECORD)], cycles=64)


def record_rows(codes):
    # Codes count from edge 6 on, after the release and two settling edges.
    return waveform([0] * 6 + codes)


def tap_rows(rows, moves, early_move=0.05, early_until=3e-9):
    """Taps file beside a record: ck16 follows clk, and each tap sits at its move after early_until."""
    return [[row[0], row[1]] + [early_move if row[0] < early_until else move for move in moves] for row in rows]


def write_record(folder, codes, moves=(0.003, -0.007, 0.005)):
    rows = record_rows(codes)
    write(folder / "sine_waves.txt", rows)
    write(folder / "sine_taps.txt", tap_rows(rows, moves), header=sine_codes.TAP_COLUMNS)


def printed_figures(folder, monkeypatch, capsys, **environment):
    """Runs main on the record in folder, which must pass, and returns what it printed as name = value."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert sine_codes.main([]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, quantized())
    printed = printed_figures(tmp_path, monkeypatch, capsys)
    assert float(printed["sndr_db"]) == pytest.approx(IDEAL_SNDR_DB, abs=0.25)
    assert printed["samples"] == "128"


def test_main_prints_tap_disturbance_in_the_record_only(tmp_path, monkeypatch, capsys):
    # The 50 mV before the record starts is the transient start, and is not counted.
    write_record(tmp_path, quantized())
    printed = printed_figures(tmp_path, monkeypatch, capsys)
    assert float(printed["tap8_disturbance_mv"]) == pytest.approx(3.0)
    assert float(printed["tap16_disturbance_mv"]) == pytest.approx(7.0)
    assert float(printed["tap24_disturbance_mv"]) == pytest.approx(5.0)
    assert float(printed["tap_disturbance_mv"]) == pytest.approx(7.0)


def test_main_missing_taps_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sine_waves.txt", record_rows(quantized()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sine_codes.main([]) != 0
    assert "tap_disturbance_mv" not in capsys.readouterr().out


def test_main_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sine_codes.main([str(tmp_path / "absent.txt")]) != 0
    assert "sndr_db" not in capsys.readouterr().out


def test_main_garbled_file_fails(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "sine_waves.txt", record_rows(quantized()))
    path.write_text(path.read_text().replace("\n", "\n2.0e-9 1.8 garbled\n", 3))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sine_codes.main([str(path)]) != 0
    assert "sndr_db" not in capsys.readouterr().out


def test_main_short_record_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sine_waves.txt", record_rows(quantized()[:100]))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sine_codes.main([str(tmp_path / "sine_waves.txt")]) != 0
    assert "sndr_db" not in capsys.readouterr().out


def test_main_reads_a_shorter_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, quantized(record=64, cycles=31))
    printed = printed_figures(tmp_path, monkeypatch, capsys, SIGNOFF_RECORD="64.0", SIGNOFF_CYCLES="31.0")
    assert printed["samples"] == "64"
    assert float(printed["sndr_db"]) == pytest.approx(IDEAL_SNDR_DB, abs=0.6)
