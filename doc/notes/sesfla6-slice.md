# Sesfla6 slice

## Design

The slice keeps the three stages of the 5-bit slice and adds the calibration switch and the trim.

| Block | Devices | Reason |
|---|---|---|
| Calibration switch | two transmission gates, nfet_01v8_lvt 2.5/0.15 um and pfet_01v8 5/0.15 um each, driven from a NAND and a NOR of calen and its delayed copy | break before make, pole above 1.25 GHz at ss_cold, see doc/notes/sesfla6-input-load.md |
| Pair | nfet_01v8_lvt 12/0.3 um, 3.6 um2 a side | untrimmed offset with margin, gate area on vin |
| Tail | nfet_01v8 30/0.5 um in four fingers, 3.75 times the vbp diode | 75 uA in fast mode, a quarter in low power |
| Loads | res_high_po_1p41, 22 um below and 55 um above the mode switch | gain near 4 and the IR drop with the trim at full range, load 3.5 times higher in low power |
| Trim DAC | 6-bit binary steering DAC, see doc/notes/sesfla6-trim.md | 0.76 to 1.20 mV a step |
| StrongARM and latch tail | as in the 5-bit slice | |
| SR latch | two equal inverters, then NOR2 gates | no memory, see doc/notes/sesfla6-comparator-memory.md |

The fixture (benches/sesfla6_slice_fixture.spice) puts the slice at the far end of one of two columns of 32 positions, with 62 clocked latch tails and their decoupling on vbl and ck, sesfla_bias and sesfla6_clkdrv. The rest of the ladder is lumped into one resistor below and one above the slice, and the deck parameter tap_index puts the slice at tap 1 or tap 63.

## Calibration in the deck

The offset bench runs the logic's search: from code 32, each bit from the most significant is set on trial and kept when at least 3 of 5 decisions are high, with calen high. The trip point at the final code then comes from a bisection with vin on the pair. The untrimmed offset is that trip point less the trim's shift at the final code, read from the preamplifier's trip points at codes 31, 32 and the final code.

The search keeps the highest code whose trip point lies below the tap, so the residue lies between minus one step and zero and centres on minus half a step, about -0.5 mV, whatever the half unit. That is the same shift for every slice and does not move a code width.

## Results

Rows at ss_cold and ss_hot in both modes, on the schematic, from the last runs. Sigma rows use 30 samples.

| Row | Limit | Worst |
|---|---|---|
| Untrimmed offset sigma, tap 1 | 5 mV | 4.53 mV (ss_hot, fast) |
| Trim range less two steps less the offset | 0 mV or more | 17.6 mV |
| Offset sigma after calibration | 1.5 mV | 0.35 mV |
| Mean residue after calibration | | -0.12 to 0.13 mV |
| Trim step, up and down, tap 63 | 0.5 to 1.6 mV | 0.76 to 1.20 mV |
| Codes out of order | 0 | 0 |
| Worst step error | 0.5 steps | 0.20 steps |
| IR drop, trim at full range, tap 63 | 0.45 V | 0.44 V (ss_hot, fast) |
| Trimmed-side saturation margin, tap 63 | 0 mV or more | 256 mV |
| Memory after a low or a high run | 0.25 steps | 0.11 steps |
| Decision time at 6.25 mV, fast | 1.6 ns | 0.66 ns |
| Input-referred noise | 0.7 mV | 0.67 mV (ss_hot, fast) |
| Switch pole | 1.25 GHz or more | 1.35 GHz (ss_cold, fast) |
| Load on vin (stretch) | 20 fF | 39 fF (ss_hot, fast) |

The load on vin is still about twice its share. doc/notes/sesfla6-input-load.md gives the trials and why a series switch in front of this pair cannot reach 20 fF.

## Input pole on the converter

The vin_pole bench on spice/sesfla6_adc.spice with this slice reads 2.79 pF on vin and a lowest pole of 892 MHz at tt, and 2.88 pF and 865 MHz at ss_hot, both in fast mode (248 CPU-s for both runs). The row asks for 1.5 GHz and stays a known miss. The previous cut, with low-threshold switches of 4/0.15 and 6/0.35 um, read 673 and 644 MHz.

## Aperture across the ladder

A full-scale sine near Nyquist meets each tap with a different slope, and a slice that decides later at some taps than at others bends the converter's transfer and raises its odd harmonics. The aperture bench (benches/sesfla6_aperture.sp) puts the fixture's slice at taps 1, 32 and 63, bisects the time at which a 121.1 MHz full-scale sine crosses the tap so that the decision at the sampling edge lies midway, and averages a rising and a falling crossing. It prints the delay from the clock source's edge at each tap and their spread. One run at tt in fast mode costs 45 CPU-s.

| Slice, tt, fast mode | Tap 1 | Tap 32 | Tap 63 | Spread |
|---|---|---|---|---|
| 12/0.25 um pair, 4 and 5 um switches | 203.0 ps | 162.7 ps | 195.5 ps | 40.3 ps |
| 12/0.3 um pair, 2.5 and 5 um switches | 191.0 ps | 156.8 ps | 190.8 ps | 34.2 ps |
| the same with the lower load resistors halved | 219.9 ps | 184.3 ps | 216.8 ps | 35.6 ps |

The last row was a trial run on a changed copy of the slice, which was not kept. The ends decide later than the middle, though the noise bench finds the switch slowest in the middle of the range (its pole at tt is 7.3 GHz at the bottom, 3.1 GHz in the middle and 6.9 GHz at the top). The switch therefore takes some of the bow away rather than causing it. Halving the preamplifier's load delays every tap by about 28 ps and leaves the spread as it was, so the preamplifier's output time constant is not its cause either. A run with the sine at half the frequency (60.5 MHz), which halves the slope at every tap, read 182.3, 144.6 and 172.1 ps, a spread of 37.7 ps. The bow therefore does not grow as the slope falls, so it is a delay that depends on the input level rather than an offset that the slope turns into time. Its cause is still open.

## Whole array on a sine

The sine array bench (benches/sesfla6_sine_array.sp with benches/sesfla6_sine_array.py) runs the converter netlist with the logic's view held in reset, so every trim stays at code 32, and reads the 63 therm bits half a period after each of 64 sampling edges of a 121.1 MHz full-scale sine. One run at tt in fast mode costs about 600 CPU-s.

| Slice, tt, fast mode | SNDR | SFDR | HD2 | HD3 |
|---|---|---|---|---|
| 12/0.25 um pair, 4 and 5 um switches | 35.95 dB | 41.44 dB | -54.88 dBc | -41.44 dBc |
| 12/0.3 um pair, 2.5 and 5 um switches | 35.89 dB | 41.19 dB | -51.08 dBc | -41.19 dBc |

This record has no calibration, so it holds the untrimmed offsets as well as the aperture bow. HD3 sets the SFDR. The aperture spread fell from 40.3 to 34.2 ps between the two slices while HD3 stayed near -41 dBc, so the spread does not stand in for the SNDR, and the aperture bench has no row.

## Cost

The slice has 86 transistors.

| Bench | Runs | CPU seconds |
|---|---|---|
| offset, 30 samples | 120 | 1229 |
| memory | 4 | 122 |
| trim | 4 | 52 |
| decision | 2 | 10 |
| noise | 4 | 7 |

All slice rows together take about 24 CPU-minutes, 95% of it in the sampled offset runs.
