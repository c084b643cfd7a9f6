import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ramp_codes  # noqa: E402
import sesfla6_codes  # noqa: E402

VDD = 1.8
PERIOD = 4e-9
STEP = 100e-12
CLOCK_TO_CODE = 0.3e-9
RELEASE = 4 * PERIOD
READY_EDGE = 12
STEPS_START = 20 * PERIOD
SINE_START = STEPS_START + 70 * PERIOD
RECORD = 16
CYCLES = 7
LSB = 0.0125


def vin_at(time):
    """The deck's input: code centres one cycle each, then a full-scale sine."""
    if time >= SINE_START:
        return 1.15 + 0.4 * math.sin(2 * math.pi * CYCLES / (RECORD * PERIOD) * (time - SINE_START))
    position = (time - STEPS_START) / PERIOD - sesfla6_codes.STEP_DELAY
    step = min(63, max(0, math.floor(position) - 1 + min(1, (position - math.floor(position)) * PERIOD / 100e-12)))
    return 0.75 + LSB * (0.5 + step)


def quantized(level, offset=0.0):
    return min(63, max(0, math.floor((level + offset - 0.75) / LSB)))


def run_rows(error_step=None):
    """Rows of a run whose output code follows the input sampled at each rising edge by the latency."""
    rows, cycles = [], int((SINE_START + (RECORD + 6) * PERIOD) / PERIOD)
    for index in range(int(cycles * PERIOD / STEP) + 1):
        time = index * STEP
        clock = VDD if PERIOD / 2 <= time % PERIOD else 0.0
        settled = time - CLOCK_TO_CODE - sesfla6_codes.LATENCY * PERIOD
        edge = math.floor((settled - PERIOD / 2) / PERIOD) if settled >= PERIOD / 2 else -1
        sampled = edge * PERIOD + PERIOD / 2
        code = quantized(vin_at(sampled)) if edge >= 0 else 0
        if error_step is not None and abs(sampled - (STEPS_START + (error_step + 1) * PERIOD + PERIOD / 2)) < 1e-12:
            code -= 2
        ready = VDD if time >= (READY_EDGE + 0.5) * PERIOD + CLOCK_TO_CODE else 0.0
        code = code if ready else 0
        reset = VDD if time >= RELEASE else 0.0
        rows.append([time, clock, reset, ready, vin_at(time)] + [VDD if code >> bit & 1 else 0.0 for bit in range(6)])
    return rows


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    def make(error_step=None, kicked_tap=None):
        rows = run_rows(error_step)
        write(tmp_path / "converter_waves.txt", sesfla6_codes.COLUMNS, rows)
        rest = [0.75 + tap * LSB for tap in range(1, 64)]
        write(tmp_path / "converter_rest.txt", ["a"] + sesfla6_codes.TAP_NAMES, [[0.0] + rest])
        taps = []
        for row in rows:
            time = row[0]
            ck = VDD if PERIOD / 2 + 0.2e-9 <= time % PERIOD < PERIOD - 0.1e-9 else 0.0
            levels = list(rest)
            if kicked_tap is not None and time >= SINE_START:
                levels[kicked_tap - 1] += 7e-3
            taps.append([time, ck] + levels)
        write(tmp_path / "converter_taps.txt", sesfla6_codes.TAP_COLUMNS, taps)
        (tmp_path / "converter_timeline.txt").write_text(
            f"period = {PERIOD}\nsteps_start = {STEPS_START}\nsine_start = {SINE_START}\nrecord = {RECORD}\ncycles = {CYCLES}\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        return tmp_path
    return make


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line and ":" not in line)


def test_ideal_run(run_folder, capsys):
    run_folder()
    assert sesfla6_codes.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert found["missing_codes"] == "0"
    assert found["reversals"] == "0"
    assert found["codes_wrong"] == "0"
    assert int(found["cycles_to_ready"]) == READY_EDGE - 4 + 1
    assert float(found["tap_disturbance_mv"]) == pytest.approx(0.0, abs=1e-6)


def test_wrong_step_and_kicked_tap(run_folder, capsys):
    run_folder(error_step=10, kicked_tap=40)
    assert sesfla6_codes.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert found["codes_wrong"] == "1"
    assert found["reversals"] == "1"
    assert found["worst_tap"] == "40"
    assert float(found["tap_disturbance_mv"]) == pytest.approx(7.0, abs=1e-3)


def test_missing_file_fails(run_folder, capsys):
    folder = run_folder()
    (folder / "converter_taps.txt").unlink()
    assert sesfla6_codes.main([]) == 1
