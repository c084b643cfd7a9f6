# Sesfla6 input pole below 1.5 GHz

The input must reach 1.5 GHz from 50 ohm with the 63 pairs, their calibration switches and the vin wire. The vin_pole bench drives vin from 50 ohm with the slices at their operating point (clk low, trims at code 32, calen low) and reads the lowest -3 dB frequency at the pin and at the far slice of each column, with the input near both ends of the range and at mid-scale.

## What we saw

On the first Sesfla6 slice, with the 5-bit column's 0.6 um metal 3 vin strap, the far slices' pole read 1.06 GHz at typical in fast mode. The pin itself read 1.36 GHz. The capacitance on vin at 10 MHz was 1.91 pF, under the 2.1 pF that a plain 50 ohm pole allows.

## Cause

Two things hold the pole below what the capacitance alone gives.

- The strap's resistance. Each far slice sat behind 52 ohm of feed and strap, as much as the source.
- The calibration switch. Each pair's gate is reached through the switch's on-resistance, so every slice loads vin with a capacitance in series with a resistance. At 1.16 GHz the pin's admittance has 4.4 mS of conductance beside 11 mS of susceptance, and the loss, which grows with frequency, pulls the pin's -3 dB point down to 1.36 to 1.46 GHz.

## Fix so far

We widened the vin strap to 2 um metal 3 (0.47 ohm a pitch) and its feeds from the band to 4 um, which puts 16 ohm between the pin and the far slices. The estimate for each pitch keeps the 8.3 fF that the drawn 5-bit slice holds on vin, plus the wider strap's area.

| Run, tt, fast mode | vin strap | Capacitance on vin | Pin | Far slices |
|---|---|---|---|---|
| first cut | 0.6 um | 1.91 pF | 1.36 GHz | 1.06 GHz |
| wider strap | 2 um | 1.94 pF | 1.36 GHz | 1.25 GHz |
| wider strap, no wire resistance at all | 2 um | 1.94 pF | 1.38 GHz | 1.38 GHz |
| wider strap, half the wire capacitance | 2 um | 1.65 pF | 1.57 GHz | 1.41 GHz |
| wider strap, vin switch three times wider | 2 um | 2.72 pF | 0.98 GHz | 0.94 GHz |

The last three rows were trial runs on changed copies of the netlist or the slice. The wire alone cannot close the gap, and a wider switch adds more capacitance than it removes loss. A plain 1.94 pF would put the pin's pole at 1.64 GHz, so the 2.1 pF allowance holds for a lossless load only.

With the 2 um strap the bench reads at each corner. Only the tt and ss_hot runs in fast mode carry the full capacitance of the feeds where they meet at the source. The other runs in this note were made before it was counted and hold 9.5 fF less.

| Corner | Mode | Capacitance on vin | Lowest pole |
|---|---|---|---|
| tt | fast | 1.95 pF | 1.25 GHz |
| tt | low power | 1.87 pF | 1.27 GHz |
| ss_cold | fast | 1.94 pF | 1.37 GHz |
| ss_hot | fast | 2.01 pF | 1.20 GHz |

The row runs at tt and ss_hot in fast mode and still misses. Closing it needs about 0.3 pF less on vin, as the half-wire trial shows, taken from the slices (less gate behind each switch) or from a drawn vin strap well under the 5-bit slice's 8.3 fF a pitch. The row stays in as a known miss until then.

## Larger calibration switches

The slice's next cut (low-threshold switches of 4/0.15 um nfet and 6/0.35 um pfet on each side) was run on the same netlist. vin then holds 3.80 pF at typical and 3.89 pF at ss_hot, and the lowest pole falls to 673 MHz and 644 MHz, under half of the budget. The switch's channel and junctions on vin now outweigh the pair, so the switch must shrink again, or move to where it loads vin less, before this row can pass.
