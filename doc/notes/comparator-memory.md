# The comparator remembers a large input for several cycles

While making the model bench cheaper we tried to bisect the 31 trip points in one transient, stopping it in the reset phase after each decision, altering the inputs and resuming, instead of starting every step from an operating point. At typical in fast mode on the first mismatch draw, that search placed trip points up to 2.9 mV above the ones that the bench's own search finds, and the result did not change with one or two cycles a step or with three settling cycles first.

Two runs of the same column, both outside CI, show that the slices remember their last decisions:

- Every input held from the operating point midway between the two searches' trip points gave the same decision in all 49 cycles of a 200 ns run, and the decision agreed with the bench's own search.
- Every input held 50 mV below its trip point for three cycles and then stepped to 1 mV above it left 27 of the 31 slices deciding low for the seven cycles that followed.

So after a run of low decisions the trip point of a slice sits more than 1 mV higher than after a start from rest, for at least 28 ns. We have not isolated the cause. In the stepped run the differential output of slice 1's preamplifier settled within two cycles, while its common mode was still rising by about 0.2 mV a cycle 24 ns after the step. Two suspects remain: the SR latch loads latch_p and latch_n unequally in its two states, and the bias lines recover slowly from a step that all 31 inputs take together. A third came later: such a step kicks the ladder taps through the input pairs, and before the tap capacitors the ladder's slowest mode took tens of nanoseconds to pull them back (doc/notes/tap-disturbance.md). These runs were not repeated with the tap capacitors.

The model bench keeps its search, in which every step starts from an operating point and reads q after the second decision at its level. A rising ramp meets each slice after a run of low decisions, so it can see trip points above the bisected ones, which fits the shift that a moving input showed in doc/notes/model-first-runs.md. The cause and its size at the corners are still open.
