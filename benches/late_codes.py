"""Codes of the late-tap-16 run, which must stay within 1 LSB of the two counts that the input takes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramp_codes  # noqa: E402

COLUMNS = ["time", "v(clk)", "v(rst_n)"] + [f"v(code{bit})" for bit in range(ramp_codes.CODE_BITS)]
ALLOWED = (15, 16)


def failures(codes):
    """Codes that are neither count, or an error where the run never reached both."""
    if not all(count in codes for count in ALLOWED):
        raise ramp_codes.WaveError(f"the codes never took both {ALLOWED[0]} and {ALLOWED[1]}, so no case was exercised")
    return sum(code not in ALLOWED for code in codes)


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / "late_waves.txt"
    if "SIGNOFF_VDD" not in os.environ:
        print("late_codes: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        codes, _ = ramp_codes.sample_codes(ramp_codes.read_waves(path, COLUMNS), float(os.environ["SIGNOFF_VDD"]))
        count = failures(codes)
    except ramp_codes.WaveError as error:
        print(f"late_codes: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(map(str, codes)))
    print(f"samples = {len(codes)}")
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
