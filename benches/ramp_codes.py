"""Output codes of a converter run, sampled once a clock period, with missing codes and reversals."""

import math
import os
import sys
from pathlib import Path

CODE_BITS = 5
COLUMNS = ["time", "v(clk)", "v(rst_n)", "v(vin)"] + [f"v(code{bit})" for bit in range(CODE_BITS)]

# Codes registered at the release edge and the next one still carry reset state or a
# mid-rail SR latch from the transient start, so they are not counted.
SETTLING_EDGES = 2

# Sample the code this far ahead of each rising edge, as a share of the period.
SAMPLE_LEAD = 0.1

# A code bit must lie within this share of the supply from a rail.
RAIL_MARGIN = 0.2


class WaveError(Exception):
    """The waveform file is missing, garbled, or shows no usable clock or reset."""


def read_waves(path, names=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != names:
        raise WaveError(f"{path}: header is not {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time does not increase")
    return columns


def rising_crossings(times, values, threshold):
    """Times at which values cross threshold going up, interpolated linearly."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    """Linear interpolation of a waveform at one moment inside the run."""
    if not times[0] <= moment <= times[-1]:
        raise WaveError(f"time {moment:g} s is outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (moment - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def counted_edges(columns, vdd):
    """(edges, period): the rising clock edges from the first whose registered code counts, and the clock period."""
    times, half = columns["time"], vdd / 2
    edges = rising_crossings(times, columns["v(clk)"], half)
    releases = rising_crossings(times, columns["v(rst_n)"], half)
    if not releases:
        raise WaveError("rst_n is never released")
    if len(edges) < 3:
        raise WaveError("fewer than three rising clock edges")
    period = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))[len(edges) // 2 - 1]
    first = next((index for index, edge in enumerate(edges) if edge > releases[0]), None)
    if first is None:
        raise WaveError("no rising clock edge after rst_n is released")
    return edges[first + SETTLING_EDGES:], period


def code_at(columns, moment, vdd, bits=CODE_BITS):
    """The code on the code pins at one moment, each bit near a rail."""
    code = 0
    for bit in range(bits):
        level = value_at(columns["time"], columns[f"v(code{bit})"], moment)
        if RAIL_MARGIN * vdd < level < (1 - RAIL_MARGIN) * vdd:
            raise WaveError(f"code{bit} is {level:.3f} V at {moment:.4g} s, between the rails")
        code |= (level > vdd / 2) << bit
    return code


def sample_codes(columns, vdd):
    """(codes, inputs): one code a period, read just before each rising edge, and vin at the same moment if it was written."""
    times = columns["time"]
    edges, period = counted_edges(columns, vdd)

    # A code registered at edge j is read just before edge j + 1.
    codes, inputs = [], []
    for edge in edges[1:]:
        moment = edge - SAMPLE_LEAD * period
        codes.append(code_at(columns, moment, vdd))
        if "v(vin)" in columns:
            inputs.append(value_at(times, columns["v(vin)"], moment))
    if not codes:
        raise WaveError("no code was registered after the settling edges")
    return codes, inputs


def missing_codes(codes, bits=CODE_BITS):
    return sum(code not in codes for code in range(2 ** bits))


def reversals(codes):
    return sum(later < earlier for earlier, later in zip(codes, codes[1:]))


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / "ramp_waves.txt"
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        print("ramp_codes: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        codes, _ = sample_codes(read_waves(path), vdd)
    except WaveError as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(map(str, codes)))
    print(f"samples = {len(codes)}")
    print(f"missing_codes = {missing_codes(codes)}")
    print(f"reversals = {reversals(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
