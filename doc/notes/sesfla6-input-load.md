# Sesfla6 slice load on vin

Each slice loads vin through its calibration switch. The switch's channel and its vin-side junctions sit on vin directly, and the pair's gate node sits behind the switch's on-resistance. That node holds the pair's gate, half of which the common source follows, the pair's gate-drain capacitance multiplied by the preamplifier's gain, and the gate-side junctions of both switches. The input bandwidth allows about 20 fF a slice (vin_load, a stretch row), and the converter's input pole must reach 1.5 GHz (vin_pole).

## Limits that bind the switch

- The switch pole, from vin to the pair's gate, must stay at 1.25 GHz or more at ss_cold in both modes. Low power is the harder mode, since the pair's larger gain multiplies its gate-drain capacitance further.
- The tap-side switch must match the vin-side one. With a smaller tap-side switch the latch's kick meets a higher source resistance in calibration than in conversion, and the residue after the search moves off centre.
- The untrimmed offset sigma must stay under 5 mV, and the pair sets most of it. The pair's area therefore cannot shrink to make room for the switch.

## Attempts

All figures come from the noise bench at ss_cold and ss_hot in both modes, with no mismatch. The load is the range over the four runs and the pole is the lowest of the four. Switch sizes are nfet_01v8_lvt and pfet_01v8 widths at 0.15 um.

| Pair | vin switch | tap switch | Load on vin | Switch pole | Noise, worst |
|---|---|---|---|---|---|
| 12/0.25 | 4 and 5 | 4 and 5 | 38.2 to 42.0 fF | 1.30 GHz | 647 uV |
| 12/0.25 | 2 and 2.5 | 2 and 2.5 | 28.3 to 30.7 fF | 0.99 GHz | 664 uV |
| 12/0.25 | 1 and 2.5 | 1 and 2.5 | 24.3 to 27.4 fF | 0.46 GHz | 687 uV |
| 12/0.25 | 4 and 5 | 1 and 1 | 34.2 to 37.9 fF | 1.51 GHz | 648 uV |
| 12/0.25 | 3 and 4 | 2 and 2.5 | 32.2 to 35.4 fF | 1.28 GHz | 654 uV |
| 12/0.25 | 3 and 4 | 1.5 and 2 | 31.7 to 34.9 fF | 1.32 GHz | 654 uV |
| 12/0.25 | 2.5 and 3.5 | 1.5 and 2 | 30.0 to 32.9 fF | 1.23 GHz | 659 uV |
| 12/0.25 | 3 and 3 | 1.5 and 2 | 30.6 to 33.3 fF | 1.10 GHz | 655 uV |
| 12/0.25 | 3 and 4 | 3 and 4 | 33.6 to 36.9 fF | 1.21 GHz | 653 uV |
| 12/0.3 | 3 and 4 | 3 and 4 | 35.3 to 38.5 fF | 1.18 GHz | 670 uV |
| 12/0.3 | 3.5 and 4.5 | 3.5 and 4.5 | 37.5 to 41.1 fF | 1.23 GHz | 667 uV |
| 12/0.3 | 3 and 5 | 3 and 5 | 36.8 to 40.6 fF | 1.33 GHz | 670 uV |
| 12/0.3 | 2.5 and 5 | 2.5 and 5 | 35.2 to 39.1 fF | 1.35 GHz | 674 uV |
| 12/0.3 | 2 and 5 | 2 and 5 | 33.6 to 37.5 fF | 1.05 GHz | 679 uV |
| 12/0.3 | 2 and 4 | 2 and 4 | 32.1 to 35.4 fF | 1.08 GHz | 680 uV |
| 6/0.5 | 4 and 5 | 4 and 5 | 33.2 to 37.2 fF | 1.51 GHz | 943 uV |
| 12/0.25 | 0.42 and 0.42 | 0.42 and 0.42 | 13.9 to 19.1 fF | 0.14 GHz | 744 uV |
| 6/0.5 | 0.42 and 0.42 | 0.42 and 0.42 | 12.5 to 15.7 fF | 0.18 GHz | 1030 uV |

The last two rows bound what the pair alone costs. With minimum switches the slice still loads vin with 14 to 19 fF, so a series switch of any useful size cannot bring the slice to 20 fF with a pair of this area.

The pfet carries the middle of the range, where the pole is lowest, so it cannot shrink below about 5 um. The nfet matters only near the bottom of the range, and at 2.5 um it still holds the pole. Shrinking the tap-side switch alone gave the most pole per femtofarad, but with 3 and 4 um on the vin side and 2 and 2.5 um on the tap side the mean residue of 8 samples at ss_cold in fast mode moved from -0.16 to -0.43 mV, so we kept the two sides equal.

A narrower pair of the same area (6/0.5 um) halves its overlap capacitance but lowers its gm, and its noise rose to 943 uV against 700.

## Offset trials

The paired runs below use the same 8 samples at ss_cold in fast mode, so the devices that did not change keep their draws.

| Change from the 12/0.25 pair with 4 and 5 um switches | Untrimmed sigma, 8 samples |
|---|---|
| none | 4.82 mV |
| switches 3 and 4 um on both sides | 4.82 mV |
| latch input 4/0.5 um, switches 3 and 4 on the vin side, 2 and 2.5 on the tap side | 5.21 mV |
| latch input 6/0.3 um | 5.15 mV |
| pair 12/0.3 um, switches 3 and 4 um on both sides | 4.31 mV |

A larger latch input did not help. With 30 samples the 4/0.5 um latch read 5.09 to 5.17 mV, so it was dropped. A longer pair was the only change that bought margin, at a cost of about 2 fF on vin.

## Chosen design

The slice keeps a 12/0.3 um pair and switches of 2.5 um nfet beside 5 um pfet on both sides. It loads vin with 35 to 39 fF. This is closer to the budget than the previous 38 to 42 fF, but still nearly twice it, and vin_load stays a known miss. The converter's input pole on this slice is in doc/notes/sesfla6-slice.md.

Reaching 20 fF a slice needs a different input structure rather than a different size. The pair alone costs 14 to 19 fF, and every switch that holds the pole adds about as much again.
