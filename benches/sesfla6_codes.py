"""Calibration time, code centres, sine record and tap disturbance of a Sesfla6 converter run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramp_codes  # noqa: E402
import sine_codes  # noqa: E402

CODE_BITS = 6
CODES = 2 ** CODE_BITS
TAPS = CODES - 1
COLUMNS = ["time", "v(clk)", "v(rst_n)", "v(ready)", "v(vin)"] + [f"v(code{bit})" for bit in range(CODE_BITS)]
TAP_NAMES = [f"v(xadc.tap{tap})" for tap in range(1, TAPS + 1)]
TAP_COLUMNS = ["time", "v(xadc.ck32)"] + TAP_NAMES
TIMELINE = ("period", "steps_start", "sine_start", "record", "cycles")

# Each step starts this share of a period after a rising clock edge, and the code that the
# next rising edge samples leaves the output register this many cycles later.
STEP_DELAY = 0.6
LATENCY = 3


def read_timeline(path):
    """The deck's own timing, printed by its .control block as 'name = value' lines."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if value:
            values[name.strip()] = float(value)
    missing = [name for name in TIMELINE if name not in values]
    if missing:
        raise ramp_codes.WaveError(f"{path}: no value for {' '.join(missing)}")
    return values


def clock_edges(columns, vdd):
    return ramp_codes.rising_crossings(columns["time"], columns["v(clk)"], vdd / 2)


def first_edge_after(edges, moment):
    found = next((edge for edge in edges if edge > moment), None)
    if found is None:
        raise ramp_codes.WaveError(f"no rising clock edge after {moment:.4g} s")
    return found


def cycles_to_ready(columns, vdd):
    """Rising clock edges from the release of rst_n up to the one that raised ready."""
    times, half = columns["time"], vdd / 2
    releases = ramp_codes.rising_crossings(times, columns["v(rst_n)"], half)
    if not releases:
        raise ramp_codes.WaveError("rst_n is never released")
    readies = [moment for moment in ramp_codes.rising_crossings(times, columns["v(ready)"], half) if moment > releases[0]]
    if not readies:
        raise ramp_codes.WaveError("ready never rises after rst_n is released")
    return sum(releases[0] < edge <= readies[0] for edge in clock_edges(columns, vdd)), readies[0]


def output_code(columns, sampling_edge, period, vdd):
    """The code of the sample taken at one edge, read just before the output register's next edge."""
    moment = sampling_edge + (LATENCY + 1 - ramp_codes.SAMPLE_LEAD) * period
    return ramp_codes.code_at(columns, moment, vdd, CODE_BITS)


def step_codes(columns, timeline, vdd):
    """One code for each of the 64 code centres."""
    edges, period = clock_edges(columns, vdd), timeline["period"]
    codes = []
    for step in range(CODES):
        edge = first_edge_after(edges, timeline["steps_start"] + (step + STEP_DELAY) * period)
        codes.append(output_code(columns, edge, period, vdd))
    return codes


def sine_record(columns, timeline, vdd):
    """The sine's codes, from the second rising edge after it starts."""
    edges, period = clock_edges(columns, vdd), timeline["period"]
    first = edges.index(first_edge_after(edges, timeline["sine_start"])) + 1
    sampling = edges[first:first + int(timeline["record"])]
    if len(sampling) < timeline["record"]:
        raise ramp_codes.WaveError(f"{len(sampling)} sampling edges in the sine, fewer than its record")
    return [output_code(columns, edge, period, vdd) for edge in sampling], sampling


def read_rest(path):
    """Each tap's level at the operating point, from a one-row wrdata file."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or [name.lower() for name in lines[0][1:]] != TAP_NAMES or len(lines[1]) != TAPS + 1:
        raise ramp_codes.WaveError(f"{path}: not one row of the {TAPS} taps")
    return dict(zip(range(1, TAPS + 1), map(float, lines[1][1:])))


def tap_disturbance(columns, rest, sampling, vdd):
    """Largest move of each tap from rest at the middle slice's ck edges of the sine record, in mV, by tap."""
    times = columns["time"]
    edges = ramp_codes.rising_crossings(times, columns["v(xadc.ck32)"], vdd / 2)
    chosen = [first_edge_after(edges, edge) for edge in sampling]
    return {tap: 1e3 * max(abs(ramp_codes.value_at(times, columns[f"v(xadc.tap{tap})"], edge) - rest[tap]) for edge in chosen)
            for tap in range(1, TAPS + 1)}


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        print("sesfla6_codes: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        timeline = read_timeline(folder / "converter_timeline.txt")
        waves = ramp_codes.read_waves(folder / "converter_waves.txt", COLUMNS)
        cycles, ready_moment = cycles_to_ready(waves, vdd)
        if ready_moment > timeline["steps_start"]:
            raise ramp_codes.WaveError(f"ready rises at {ready_moment:.4g} s, after the code centres start")
        codes = step_codes(waves, timeline, vdd)
        record, sampling = sine_record(waves, timeline, vdd)
        results = sine_codes.figures(record, int(timeline["cycles"]))
        rest = read_rest(folder / "converter_rest.txt")
        moves = tap_disturbance(ramp_codes.read_waves(folder / "converter_taps.txt", TAP_COLUMNS), rest, sampling, vdd)
    except (ramp_codes.WaveError, ValueError, OSError) as error:
        print(f"sesfla6_codes: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(map(str, codes)))
    print(f"cycles_to_ready = {cycles}")
    print(f"missing_codes = {ramp_codes.missing_codes(codes, CODE_BITS)}")
    print(f"reversals = {ramp_codes.reversals(codes)}")
    print(f"codes_wrong = {sum(code != step for step, code in enumerate(codes))}")
    print("sine codes: " + " ".join(map(str, record)))
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    worst = max(moves, key=moves.get)
    print(f"worst_tap = {worst}")
    print(f"tap_disturbance_mv = {moves[worst]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
