"""SNDR, SFDR and harmonics of the codes of a coherent sine record."""

import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramp_codes  # noqa: E402

RECORD = 128
CYCLES = 61

# Levels below this are printed at it, so that an empty bin does not print as minus infinity.
FLOOR_DBC = -120.0

# TAP DISTURBANCE
TAPS = (8, 16, 24)
TAP_COLUMNS = ["time", "v(xadc.xcolumn.ck16)"] + [f"tap{tap}_move" for tap in TAPS]


def spectrum(samples):
    """Power in each bin from DC to half the sample rate, both sides folded together."""
    count = len(samples)
    mean = sum(samples) / count
    powers = []
    for index in range(count // 2 + 1):
        total = sum((value - mean) * cmath.exp(-2j * math.pi * index * position / count) for position, value in enumerate(samples))
        share = 1 if index in (0, count // 2) else 2
        powers.append(share * abs(total / count) ** 2)
    return powers


def folded_bin(harmonic, cycles, count):
    """Bin of a harmonic after it aliases into the first Nyquist zone."""
    place = harmonic * cycles % count
    return min(place, count - place)


def figures(samples, cycles=CYCLES):
    """sndr_db, sfdr_db, hd2_dbc and hd3_dbc of a coherent record with the tone in bin cycles."""
    count = len(samples)
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    powers = spectrum(samples)
    signal = powers[cycles]
    others = [power for index, power in enumerate(powers) if index not in (0, cycles)]
    if signal <= 0 or not any(others):
        raise ValueError("the record holds no tone or no error to measure")
    level = lambda power: max(FLOOR_DBC, 10 * math.log10(power / signal) if power > 0 else FLOOR_DBC)
    return {
        "sndr_db": -level(sum(others)),
        "sfdr_db": -level(max(others)),
        "hd2_dbc": level(powers[folded_bin(2, cycles, count)]),
        "hd3_dbc": level(powers[folded_bin(3, cycles, count)]),
    }


def tap_disturbance(columns, vdd, start):
    """Largest movement of each tap from its value at rest, at the rising edges of ck16 after start, in mV."""
    times = columns["time"]
    edges = [edge for edge in ramp_codes.rising_crossings(times, columns["v(xadc.xcolumn.ck16)"], vdd / 2) if edge > start]
    if not edges:
        raise ramp_codes.WaveError("ck16 has no rising edge in the record")
    return {tap: 1e3 * max(abs(ramp_codes.value_at(times, columns[f"tap{tap}_move"], edge)) for edge in edges) for tap in TAPS}


def record_shape(environment):
    """Samples and sine cycles of the record, the deck's own unless the run sets them."""
    try:
        length = int(float(environment.get("SIGNOFF_RECORD", RECORD)))
        cycles = int(float(environment.get("SIGNOFF_CYCLES", CYCLES)))
    except ValueError:
        raise ValueError("SIGNOFF_RECORD and SIGNOFF_CYCLES must be whole numbers") from None
    return length, cycles


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / "sine_waves.txt"
    taps_path = Path(arguments[1]) if len(arguments) > 1 else path.with_name("sine_taps.txt")
    if "SIGNOFF_VDD" not in os.environ:
        print("sine_codes: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        length, cycles = record_shape(os.environ)
        waves = ramp_codes.read_waves(path)
        codes, _ = ramp_codes.sample_codes(waves, vdd)
        if len(codes) < length:
            raise ramp_codes.WaveError(f"{len(codes)} codes, fewer than the record of {length}")
        record = codes[:length]
        results = figures(record, cycles)
        start = ramp_codes.counted_edges(waves, vdd)[0][0]
        moves = tap_disturbance(ramp_codes.read_waves(taps_path, TAP_COLUMNS), vdd, start)
    except (ramp_codes.WaveError, ValueError) as error:
        print(f"sine_codes: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(map(str, record)))
    print(f"samples = {len(record)}")
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    for tap, move in moves.items():
        print(f"tap{tap}_disturbance_mv = {move:.2f}")
    print(f"tap_disturbance_mv = {max(moves.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
