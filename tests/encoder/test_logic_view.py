import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LOGIC_VIEW = ROOT / "build" / "encoder" / "sesfla_encoder_logic.spice"

PERIOD_NS = 4.0
VDD = 1.8
RESET_CYCLES = 3

# A word set at a falling edge is registered at the next rising edge and reaches code two
# rising edges later.
LATENCY = 2


def words():
    """(word, count, clean): every thermometer code, then single bubbles near each transition."""
    found = [([1] * count + [0] * (31 - count), count, True) for count in range(32)]
    for count in range(1, 31):
        for bit in (count - 2, count + 1):
            if 0 <= bit < 31:
                word = [1] * count + [0] * (31 - count)
                word[bit] ^= 1
                found.append((word, count, False))
    return found


def deck(sequence, waves):
    period = PERIOD_NS
    stop = (RESET_CYCLES + len(sequence) + LATENCY + 2) * period
    lines = ["Logic view of the encoder through every code", f".include {LOGIC_VIEW}", f".param vdd={VDD}",
             f"vclock clk 0 pulse(0 {VDD} {period / 2}n 50p 50p {period / 2 - 0.05}n {period}n)",
             f"vreset rst_n 0 pwl(0 0 {RESET_CYCLES * period}n 0 {RESET_CYCLES * period + 0.05}n {VDD})"]
    for bit in range(31):
        points = ["0 0"]
        for index, (word, _, _) in enumerate(sequence):
            start = (RESET_CYCLES + index) * period
            points += [f"{start}n {points[-1].split()[1]}", f"{start + 0.05}n {VDD * word[bit]}"]
        lines.append(f"vtherm{bit} therm{bit} 0 pwl({' '.join(points)})")
    codes = " ".join(f"code{bit}" for bit in range(5))
    therm = " ".join(f"therm{bit}" for bit in range(31))
    lines += [f"xencoder clk rst_n {therm} {codes} vddd 0 sesfla_encoder", f"vddd vddd 0 {VDD}"]
    lines += [f"ccode{bit} code{bit} 0 5f" for bit in range(5)]
    lines += [f".tran 10p {stop}n", ".control", "run", "set wr_singlescale",
              f"wrdata {waves} " + " ".join(f"v(code{bit})" for bit in range(5)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_codes(path, moments):
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    codes = []
    for moment in moments:
        row = next(row for row in rows if row[0] >= moment)
        bits = [int(value > VDD / 2) for value in row[1:]]
        codes.append(sum(bit << index for index, bit in enumerate(bits)))
    return codes


def test_logic_view_gives_every_code_and_keeps_single_bubbles_within_one_code(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert LOGIC_VIEW.is_file(), f"{LOGIC_VIEW} is missing; run make encoder"
    sequence = words()
    waves = tmp_path / "codes.txt"
    (tmp_path / "logic.sp").write_text(deck(sequence, waves.name))
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr[-2000:]
    moments = [1e-9 * ((RESET_CYCLES + index + LATENCY + 1.4) * PERIOD_NS) for index in range(len(sequence))]
    codes = read_codes(waves, moments)
    clean = [(code, count) for code, (_, count, is_clean) in zip(codes, sequence) if is_clean]
    assert [code for code, _ in clean] == [count for _, count in clean]
    bubbles = [(code, count) for code, (_, count, is_clean) in zip(codes, sequence) if not is_clean]
    assert bubbles and all(abs(code - count) <= 1 for code, count in bubbles), bubbles


@pytest.mark.parametrize("count", [0, 1, 16, 31])
def test_words_are_thermometer_codes_of_their_count(count):
    word, found, clean = words()[count]
    assert clean and found == count and sum(word) == count and word[:count] == [1] * count
