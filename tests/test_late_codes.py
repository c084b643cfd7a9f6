import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import late_codes  # noqa: E402
import ramp_codes  # noqa: E402
from test_ramp_codes import VDD, waveform  # noqa: E402


def write(path, codes):
    rows = [row[:3] + row[4:] for row in waveform(codes)]
    path.write_text(" ".join(late_codes.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_counts_codes_off_by_more_than_one():
    assert late_codes.failures([15, 16, 16, 15]) == 0
    assert late_codes.failures([15, 31, 16, 0, 15]) == 2


def test_run_that_never_moves_fails():
    with pytest.raises(ramp_codes.WaveError):
        late_codes.failures([15, 15, 15])


def test_main_on_a_known_run(tmp_path, monkeypatch, capsys):
    write(tmp_path / "late_waves.txt", [0] * 6 + [15, 15, 16, 31, 16, 15])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert late_codes.main([]) == 0
    out = capsys.readouterr().out
    assert "failures = 1" in out
    assert "samples = 6" in out


def test_main_without_waves_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert late_codes.main([str(tmp_path / "absent.txt")]) != 0
