# Comparator memory in the Sesfla6 slice

The first Sesfla6 slice kept the 5-bit slice's NAND SR latch on latch_p and latch_n. On the fixture it showed the memory that the 5-bit converter had shown, and we traced it to that latch.

## What we saw

We set the trim to code 26 in a mismatch-free run at typical in fast mode, put vin at five levels from 0.5 mV below the tap to 1.5 mV above it, and ran eight cycles from an operating point for each, with calen high and then low.

- With calen high the input does not reach the pair, yet q stayed at 1 for all eight cycles in two runs and at 0 in the other three. Each run kept the state that its operating point had left in the SR latch.
- With calen low, q was 1 at 0.5 mV below the tap and 0 at the tap and 0.5 mV above it. At 1 mV above it, q stayed 0 for three cycles before it turned to 1.

So the slice decided in favour of its last decision over a window of about 2 mV, which is two trim steps.

## Cause

Each input of a NAND2 SR latch sees a gate capacitance that depends on the latch's state, because the nfet's source is grounded or floating according to the other input. latch_p and latch_n are therefore loaded unequally, and the StrongARM leans toward the side that its last decision left lightly loaded. Near the trip point this lean is larger than the input.

The 5-bit note's other suspects did not show here. The preamplifier's common mode and the bias lines move the trip point by the same amount whatever the previous decisions were (see below), and the fixture's ideal ladder makes no tap kick.

## Fix

The StrongARM now drives two equal inverters, and the SR latch is built from NOR2 gates on their outputs (set and reset rise when latch_p or latch_n falls). In every reset phase both latch outputs are high and both inverters are in the same state, so the StrongARM sees the same load whatever q holds. The change adds four devices and one gate delay to q.

## Results

The memory bench bisects the trip point three times at tap 1 and the reset code: after seven decisions with vin at the test level, after seven with vin 50 mV below it and after seven with vin 50 mV above it. The difference is given in trim steps.

| Corner | Mode | After a low run (steps) | After a high run (steps) |
|---|---|---|---|
| ss_cold | fast | 0.00 | -0.05 |
| ss_cold | low power | -0.07 | -0.07 |
| ss_hot | fast | 0.05 | 0.00 |
| ss_hot | low power | 0.00 | 0.00 |

The bisection resolves 62 uV, about 0.05 steps.

## Two effects that look like memory

- The first decision after an operating point trips 1.4 mV away from every later one at typical in fast mode, in the same direction whatever the input did before. It is a start-up state of the fixture and not a memory of decisions. The benches drop that decision, and the bench's reference is a run at the test level itself.
- At ss_cold in fast mode a latch whose input lies within about 0.3 mV of its trip point can still be unresolved 1.25 ns after ck rises. A read at that time returns the SR latch's old state and looked like 0.27 steps of memory. The benches read q just before the next evaluation, where the logic registers it.

A slow calibration switch also read as memory at ss_cold. It is described in doc/notes/sesfla6-calibration-switch.md.
