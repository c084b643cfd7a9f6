# Ladder taps moved by the input

Near Nyquist the converter read 24.4 to 24.7 dB SNDR on the extracted slice, and the earlier notes put the loss on the preamplifier's large-signal lag. The cause was the ladder. A full-scale sine reaches every tap through the gate-source and gate-drain capacitance of its input pair, and 100 ohm segments cannot hold the taps still against it. At 117 MHz tap 16 moved by up to 89 mV at the sampling edges and tap 8 by 71 mV. The slices in the middle of the column, where the ladder is softest, then compared the input with a tap that had moved with it, and so appeared to lag.

## Fix

Every slice carries a 2 pF MIM capacitor (cap_mim_m3_2, 57 x 17.5 um) from its tap to vrefn. vrefn carries no slice current, so the taps do not take up the bounce of vssa at the clock edges. The capacitor's bottom plate runs through the full height of the slice, so the column's plates form the vrefn strap, 60.5 um of metal 4. The capacitor sits at the left end of the slice, which grows from 84.75 to 149.55 um.

The ladder settles more slowly after power-up. Tap 16 reaches 1/16 LSB of its final value 130 ns after the references start to rise, well inside the 2.3 us that the bias lines take.

## Runs

All runs are at typical in fast mode with the column's strap resistances in place.

| Run | Slice | Largest tap move at the sampling edges | SNDR | HD3 |
|---|---|---|---|---|
| `make sine` on commit 9edf73e, 128 samples at 119.1 MHz | extracted, no tap capacitor | not printed then | 24.7 dB | |
| copy of that run folder with the capacitor added to the extracted netlist | extracted, ideal 2 pF | 5.3 mV (tap 8) | 31.7 dB | -51.4 dBc |
| `make sine`, 128 samples | drawn and extracted | 5.1 mV (tap 8), 4.6 mV (tap 16), 4.2 mV (tap 24) | 31.8 dB | -54.3 dBc |
| sine with record 64 and cycles 31, 121.1 MHz, as CI runs it | drawn and extracted | 5.1 mV | 33.6 dB | -56.0 dBc |

An ideal 5-bit quantizer gives 31.5 to 31.9 dB for the 128-sample record and 31.3 to 31.9 dB for the 64-sample one, over 20 phases of the sine through `sine_codes.figures`. The 128-sample record therefore sits at the quantizer's own figure. The 64-sample record reads above that range, so it serves as a check against the row and not as a measure of resolution. The aim of 29 dB was met at the first attempt.

The model bench (`signoff sim signoff/sesfla.toml model --corner tt --at lowpower=0 --samples 2`) shows the same change in its lag tables. At 0.3 V/ns slice 16 used to lag by 387 ps rising and 486 ps falling, against 149 and 201 ps at slice 1 (doc/notes/model-first-runs.md). With the tap capacitors the lags are 154 to 183 ps rising and 162 to 193 ps falling along the whole column, and slice 16 lags by 181 and 187 ps. The model's mismatch-free SNDR for the same 128-sample record reads 31.9 dB against 31.8 dB on the transistors. Over 50 mismatch instances its median is 31.3 dB.
