# Sesfla6 trim DAC

## Design

The trim is a 6-bit binary current-steering DAC at the preamplifier outputs. Cells of 0.5, 1, 2, 4, 8 and 16 units hang from one source node above a common nfet, all with their gates on vbp. Bit i steers cell i into preamp_p when set and into preamp_n when clear, so the sum of the two sinks does not move with the code and neither does the outputs' common mode. A set bit pulls preamp_p down and raises the trip point. Code c moves the trip point by (c - 31.5) steps, with code 32 half a step up and code 31 half a step down.

We left out the fixed pfet source into each output that would return the DAC's mean current. It would lower the loads' mean current by about 7.7 uA a side and allow a 17% larger load, but it needs a pfet bias in every slice and adds the pfets' noise and mismatch. Instead the loads were sized for the tail plus the DAC's mean, and the IR drop on the fully trimmed side still meets its budget. The cost is about 15 uA a slice in fast mode, which the power budget's 15 mW carries.

The common device sets the DAC's total, about 15 uA in fast mode. The cells sit in weak inversion above it and only divide that total. In low power the common device's current falls by less than the tail's quarter, so the step in low power stays within 20% of the fast one with no mode switch in the DAC.

Each bit steers through two nfets with their gates at the supply or at the bit's complement from a minimum inverter in the slice. Both act as cascodes, so a cell's drain sits at the same voltage whichever side it feeds.

## Failure: carries at the slow corners

The first DAC used cells of 0.42 to 13.44 um at 1.4 um length, made of 0.84 um fingers, with an nfet on one side and a pfet on the other. It was monotonic at typical but not at the slow corners. At ss_cold in fast mode the worst step error was 1.5 steps, and in low power the trip point fell at a carry.

Two causes added up:

- The kit bins its nfet models by total width, and the slow corner's adjustments differ from bin to bin. At ss_cold a device of 16 fingers of 0.84 um carried 8% more a finger than a single 0.84 um finger, and 4% more at two fingers. At typical the ratios were exact.
- A pfet on one side passed preamp_n's voltage to the cell's drain, while the nfet on the other side held it one threshold below the supply. In weak inversion the cell's current depends on its drain voltage through DIBL, so each cell sank a different current on each side.

We drew every cell device 7 um wide or more at 1.9 um length, which puts them all in the kit's widest bin, and made the half unit of two unit devices in series. The 16-unit cell is two devices of 56 um, since that bin ends at 100 um. Both sides now steer through nfets.

## Results

The trim bench finds each code's preamplifier trip point from two operating points, with both pair gates at tap 63 and no mismatch. The IR drop and the saturation margin are read with both gates at the tap and the trim at code 0 and code 63.

| Corner | Mode | Step up (mV) | Step down (mV) | Worst step error (steps) | IR drop (V) | Trimmed-side margin (mV) |
|---|---|---|---|---|---|---|
| ss_cold | fast | 0.91 | 0.92 | 0.17 | 0.41 | 391 |
| ss_cold | low power | 0.76 | 0.76 | 0.20 | 0.31 | 456 |
| ss_hot | fast | 1.17 | 1.18 | 0.09 | 0.44 | 269 |
| ss_hot | low power | 1.00 | 1.01 | 0.11 | 0.34 | 332 |

No code's trip point fell below the one beneath it at any corner.
