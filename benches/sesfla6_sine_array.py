import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sine_codes  # noqa: E402

RECORD = 64
CYCLES = 31
SLICES = 63


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        print("sesfla6_sine_array: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    lowpower = float(os.environ.get("SIGNOFF_LOWPOWER", "0"))
    period = 16e-9 if lowpower > 0.5 else 4e-9
    waves = np.loadtxt(folder / "array_waves.txt", skiprows=1)
    if waves.ndim != 2 or waves.shape[1] != SLICES + 2:
        print(f"sesfla6_sine_array: array_waves.txt has {waves.shape} values, not {SLICES + 2} columns", file=sys.stderr)
        return 1
    times, clock = waves[:, 0], waves[:, 1]

    # SAMPLING EDGES
    # The record starts with the first rising edge after the sine has run for one period.
    half = vdd / 2
    rising = np.nonzero((clock[:-1] < half) & (clock[1:] >= half))[0]
    edges = times[rising] + (half - clock[rising]) / (clock[rising + 1] - clock[rising]) * (times[rising + 1] - times[rising])
    edges = edges[edges > 3 * period]
    if len(edges) < RECORD:
        print(f"sesfla6_sine_array: {len(edges)} clock edges in the record, {RECORD} needed", file=sys.stderr)
        return 1

    # CODES
    # Each slice's q is read half a period after its edge, where the SR latch holds the decision.
    codes = []
    for edge in edges[:RECORD]:
        ones = sum(np.interp(edge + period / 2, times, waves[:, 2 + slice_index]) > half for slice_index in range(SLICES))
        codes.append(int(ones))
    print("codes: " + " ".join(str(code) for code in codes))
    for name, value in sine_codes.figures(codes, CYCLES).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
