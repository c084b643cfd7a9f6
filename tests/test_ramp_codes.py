import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ramp_codes  # noqa: E402

VDD = 1.8
PERIOD = 4e-9
EDGE = 50e-12
CLOCK_TO_CODE = 0.3e-9


def waveform(codes, release_cycle=4, cycles=None, step=50e-12, rail=VDD):
    """Rows of a run whose code takes codes[j] just after rising edge j; edges at (j + 0.5) periods."""
    cycles = cycles or len(codes) + 1
    rows = []
    for index in range(int(cycles * PERIOD / step) + 1):
        time = index * step
        clock = VDD if PERIOD / 2 <= time % PERIOD else 0.0
        edge = int((time - PERIOD / 2 - CLOCK_TO_CODE) // PERIOD) if time >= PERIOD / 2 + CLOCK_TO_CODE else -1
        code = codes[edge] if 0 <= edge < len(codes) else 0
        reset = VDD if time >= release_cycle * PERIOD else 0.0
        vin = 0.75 + time * 1e6
        rows.append([time, clock, reset, vin] + [rail if code >> bit & 1 else 0.0 for bit in range(5)])
    return rows


def write(path, rows, header=None):
    header = header or ramp_codes.COLUMNS
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_rising_crossings_only():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 0, 2, 2, 0, 2]
    assert ramp_codes.rising_crossings(times, values, 1.0) == [1.5, 4.5]


def test_known_sequence(tmp_path):
    planned = [0] * 6 + [1, 2, 2, 3, 5, 4, 31, 31]
    codes, inputs = ramp_codes.sample_codes(ramp_codes.read_waves(write(tmp_path / "w.txt", waveform(planned))), VDD)
    # Release at 16 ns, the first edge after it is edge 4, and codes count from edge 6 on.
    assert codes == planned[6:]
    assert len(inputs) == len(codes)
    assert ramp_codes.missing_codes(codes) == 32 - 6
    assert ramp_codes.reversals(codes) == 1


def test_settling_edges_are_skipped(tmp_path):
    planned = [0] * 4 + [31, 31] + [7] * 4
    codes, _ = ramp_codes.sample_codes(ramp_codes.read_waves(write(tmp_path / "w.txt", waveform(planned))), VDD)
    assert codes == [7] * 4


def test_missing_and_reversals():
    assert ramp_codes.missing_codes(list(range(32))) == 0
    assert ramp_codes.missing_codes([0, 0, 31]) == 30
    assert ramp_codes.reversals([0, 1, 1, 2]) == 0
    assert ramp_codes.reversals([0, 2, 1, 3]) == 1
    assert ramp_codes.reversals([3, 1, 0]) == 2


def test_missing_file(tmp_path):
    with pytest.raises(ramp_codes.WaveError):
        ramp_codes.read_waves(tmp_path / "absent.txt")


def test_wrong_header(tmp_path):
    path = write(tmp_path / "w.txt", waveform([0] * 10), header=["time", "v(clk)"] + ramp_codes.COLUMNS[2:-1] + ["v(code5)"])
    with pytest.raises(ramp_codes.WaveError):
        ramp_codes.read_waves(path)


def test_garbled_row(tmp_path):
    path = write(tmp_path / "w.txt", waveform([0] * 10))
    path.write_text(path.read_text().replace("\n", "\n1.0e-9 nan\n", 1))
    with pytest.raises(ramp_codes.WaveError):
        ramp_codes.read_waves(path)


def test_mid_rail_code_fails(tmp_path):
    path = write(tmp_path / "w.txt", waveform([1] * 10, rail=VDD / 2))
    with pytest.raises(ramp_codes.WaveError):
        ramp_codes.sample_codes(ramp_codes.read_waves(path), VDD)


def test_no_release_fails(tmp_path):
    path = write(tmp_path / "w.txt", waveform([1] * 10, release_cycle=100))
    with pytest.raises(ramp_codes.WaveError):
        ramp_codes.sample_codes(ramp_codes.read_waves(path), VDD)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    planned = [0] * 6 + list(range(32))
    write(tmp_path / "ramp_waves.txt", waveform(planned))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert ramp_codes.main([]) == 0
    out = capsys.readouterr().out
    assert "missing_codes = 0" in out
    assert "reversals = 0" in out
    assert "samples = 32" in out


def test_main_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert ramp_codes.main([str(tmp_path / "ramp_waves.txt")]) != 0
