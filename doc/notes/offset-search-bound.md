# Offset bench reported a stuck comparator as an offset

A short test ran the offset deck on a stand-in slice whose q never changed. The bisection then walked to one end of its range and printed an offset of about -40 mV, a number that looks like a bad slice rather than a broken one.

The bisection only moves its bounds, so a comparator that never trips leaves one bound where it started and the other next to it.

The deck now checks that both bounds moved, and prints no offset_mv when the trip point lies outside the range of plus or minus 40 mV. The run then has no value and the row fails. tests/test_slice_benches.py keeps the stuck cases and a trip point beyond the range.
