"""The XSPICE view of sesfla6_logic against the RTL on the same recorded inputs."""

import argparse
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PERIOD_NS = 4.0
FIRST_EDGE_NS = 2.0
SAMPLE_DELAY_NS = 1.5
EDGE_NS = 0.05
VDD = 1.8
RESET_CYCLES = 4
CONVERSION_COUNTS = [0, 1, 2, 17, 31, 32, 33, 47, 62, 63, 40, 24]
SEED = 6


class CheckError(Exception):
    """A run failed, or its output could not be read."""


# STIMULUS
def stimulus(calibration_cycles):
    """(rst_n, cal, lowpower, therm word) of every cycle: reset, a calibration on biased random
    decisions, then clean thermometer codes held for two cycles each."""
    chooser = random.Random(SEED)
    cycles = [(0, 0, 0, 0)] * RESET_CYCLES
    for _ in range(calibration_cycles):
        word = sum(1 << k for k in range(63) if chooser.random() < (k + 1) / 64)
        cycles.append((1, 0, 0, word))
    for count in CONVERSION_COUNTS:
        cycles += [(1, 0, 0, (1 << count) - 1)] * 2
    return cycles


def write_stimulus(cycles, path):
    lines = [f"{(rst_n << 65) | (cal << 64) | (lowpower << 63) | word:017x}" for rst_n, cal, lowpower, word in cycles]
    Path(path).write_text("\n".join(lines) + "\n")


# RTL
def run_rtl(cycles, work):
    stimulus_path = work / "stimulus.hex"
    write_stimulus(cycles, stimulus_path)
    program = work / "replay.vvp"
    sources = [ROOT / "tests/sesfla6/replay_tb.sv", ROOT / "rtl/sesfla_encoder.sv", ROOT / "rtl/sesfla6_logic.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-s", "replay_tb", "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode or built.stderr.strip():
        raise CheckError(f"iverilog: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus_path}", f"+cycles={len(cycles)}"],
                         capture_output=True, text=True, timeout=120)
    return read_rtl(ran.stdout, len(cycles))


def read_rtl(text, count):
    """{cycle: (calen, ready, code, trim)} from the replay's lines; X or Z stays as text."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\d+) ([01xz]) ([01xz]) ([0-9a-fxz]{2}) ([0-9a-fxz]{95})", line.strip())
        if match:
            cycle, calen, ready, code, trim = match.groups()
            found[int(cycle)] = (calen, ready, code, trim)
    if f"replayed = {count}" not in text or len(found) != count:
        raise CheckError(f"the RTL replay gave {len(found)} of {count} cycles")
    return found


# XSPICE VIEW
def pwl(levels):
    """A PWL source of one input, each cycle's level set 2 ns before its rising edge."""
    points = [f"0 {VDD * levels[0]:g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = cycle * PERIOD_NS
            points += [f"{start:g}n {VDD * levels[cycle - 1]:g}", f"{start + EDGE_NS:g}n {VDD * levels[cycle]:g}"]
    return f"pwl({' '.join(points)})"


def deck(cycles, view, waves):
    stop = len(cycles) * PERIOD_NS + FIRST_EDGE_NS
    columns = ["rst_n", "cal", "lowpower"] + [f"therm{k}" for k in range(63)]
    levels = {name: [] for name in columns}
    for rst_n, cal, lowpower, word in cycles:
        levels["rst_n"].append(rst_n)
        levels["cal"].append(cal)
        levels["lowpower"].append(lowpower)
        for k in range(63):
            levels[f"therm{k}"].append((word >> k) & 1)
    outputs = ["calen", "ready"] + [f"code{b}" for b in range(6)] + [f"trim{b}" for b in range(378)]
    ports = ["clk"] + columns + ["calen"] + [f"trim{b}" for b in range(378)] + ["ready"] + [f"code{b}" for b in range(6)]
    lines = ["XSPICE view of sesfla6_logic against the RTL", f".include {view}", f".param vdd={VDD}",
             f"vclock clk 0 pulse(0 {VDD} {FIRST_EDGE_NS - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)"]
    lines += [f"v{name} {name} 0 {pwl(levels[name])}" for name in columns]
    lines += ["xlogic " + " ".join(ports) + " vddd 0 sesfla6_logic", f"vddd vddd 0 {VDD}"]
    lines += [f"cload_{name} {name} 0 5f" for name in outputs]
    lines += [".options interp", f".tran 0.25n {stop:g}n", ".control", "set num_threads=1", "run",
              "set wr_singlescale", f"wrdata {waves} " + " ".join(f"v({name})" for name in outputs),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_view(cycles, view, work):
    waves = work / "outputs.txt"
    (work / "view.sp").write_text(deck(cycles, view, waves.name))
    ran = subprocess.run(["ngspice", "-b", "view.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "view.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or re.search(r"\berror\b", ran.stdout + ran.stderr, re.I):
        raise CheckError(f"ngspice failed, see {work / 'view.log'}")
    return read_view(waves, len(cycles))


def read_view(path, count):
    """{cycle: (calen, ready, code, trim)} sampled 1.5 ns after each rising edge."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError:
            raise CheckError(f"{path}:{number}: cannot read {line[:60]!r}") from None
        if len(rows[-1]) != 1 + 2 + 6 + 378:
            raise CheckError(f"{path}:{number}: {len(rows[-1])} columns")
    found = {}
    for cycle in range(count):
        moment = 1e-9 * (FIRST_EDGE_NS + cycle * PERIOD_NS + SAMPLE_DELAY_NS)
        row = next((row for row in rows if row[0] >= moment - 1e-13), None)
        if row is None:
            raise CheckError(f"{path} ends before cycle {cycle}")
        bits = [int(value > VDD / 2) for value in row[1:]]
        code = sum(bit << b for b, bit in enumerate(bits[2:8]))
        trim = sum(bit << b for b, bit in enumerate(bits[8:]))
        found[cycle] = (str(bits[0]), str(bits[1]), f"{code:02x}", f"{trim:095x}")
    return found


# COMPARISON
def compare(rtl, view, first):
    mismatches = []
    for cycle in sorted(rtl):
        if cycle < first:
            continue
        if rtl[cycle] != view[cycle]:
            names = [name for name, left, right in zip(("calen", "ready", "code", "trim"), rtl[cycle], view[cycle])
                     if left != right]
            mismatches.append(f"cycle {cycle}: {', '.join(names)} differ")
    return mismatches


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the XSPICE view of sesfla6_logic with its RTL.")
    parser.add_argument("view", help="the view from rtl/netlist_to_xspice.py")
    parser.add_argument("work", help="a folder for the runs")
    parser.add_argument("--calibration-cycles", type=int, default=84)
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    cycles = stimulus(arguments.calibration_cycles)
    try:
        rtl = run_rtl(cycles, work)
        view = run_view(cycles, Path(arguments.view).resolve(), work)
    except (CheckError, subprocess.TimeoutExpired, OSError) as error:
        print(f"xspice_check: {error}", file=sys.stderr)
        return 1
    mismatches = compare(rtl, view, first=RESET_CYCLES - 1)
    for line in mismatches[:20]:
        print(line)
    ready = [cycle for cycle in sorted(rtl) if rtl[cycle][1] == "1"]
    print(f"cycles = {len(cycles)}")
    print(f"ready_cycle = {ready[0] if ready else -1}")
    print(f"mismatches = {len(mismatches)}")
    return 0 if not mismatches and ready else 1


if __name__ == "__main__":
    sys.exit(main())
