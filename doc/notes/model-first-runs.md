# First runs of the model bench

The behavioural model (model/sesfla_model.py) takes its parameters from block simulations of the column, which model/model_bench.py runs on the extracted slice. The agreement bench (model/agreement_bench.py) sets a mismatch-free transistor ramp against the model replaying the same input samples. Both run from model/model.toml and are not yet in CI. This note records their first whole runs at typical in fast mode:

- `signoff sim model/model.toml model --corner tt --at lowpower=0 --samples 2 -j 2`
- `signoff sim model/model.toml agreement --corner tt --at lowpower=0`
- `signoff sim model/model.toml model --corner ss_hot,ss_cold --at lowpower=0,1 --samples 2 -j 8`, the yield row's own corners and modes

The typical runs took about 23 minutes of wall time with the two side by side, most of it in the lag deck and the ramp parts. The eight slow-corner runs, side by side, took up to 28 minutes each.

## Results

| Figure | Row | Sample 1 | Sample 2 | Mismatch-free |
|---|---|---|---|---|
| Yield over 2000 instances | at least 99% | 100% | 100% | |
| Instances with every DNL within 0.5 LSB (stretch) | at least 50% | 91.2% | 99.7% | |
| SNDR near Nyquist, median of 50 instances (stretch) | at least 29 dB | 23.1 dB | 23.0 dB | 22.7 to 23.0 dB |
| Largest INL difference, model against transistor ramp | at most 0.15 LSB | | | 0.062 LSB |

At ss_hot and ss_cold, in both modes and on both draws, the yield is 100%, the DNL share 83 to 99.9%, and the offset sigma of the 31 slices 2.1 to 3.3 mV. The SNDR in fast mode reads 21.9 to 22.7 dB there. The regeneration time constant is 46 to 47 ps at ss_hot and 34 to 36 ps at ss_cold in fast mode, and about 76 to 97 ps in low-power mode.

The mismatch-free SNDR comes from the model replaying the agreement bench's parameters over three noise draws and sine phases. The extracted transistor sine bench reads 24.4 dB for the same record, so the model is 1.4 to 1.7 dB low. The worst INL of the transistor ramp is 0.118 LSB and that of the model 0.112 LSB.

## Parameters of sample 1

| Parameter | Value | Deck |
|---|---|---|
| Offset mean, 31 slices | -5.65 mV | offsets (bisection, 12 steps) |
| Offset sigma, 31 slices | 3.02 mV | offsets |
| Ladder segment sigma | 0.79% | offsets (taps from the operating point) |
| Preamplifier gain | 5.3 to 5.8 | linear (operating points 1 mV either side of each tap) |
| Preamplifier bandwidth, slice 16 | 1.12 GHz | linear (.ac) |
| Input-referred noise, slice 16 | 0.29 mV rms | noise (.noise of the output, 1 kHz to 100 GHz, over the gain) |
| Regeneration time constant | 34 ps | decisions (growth of latch_n - latch_p from 50 to 500 mV) |
| Lag at 0.3 V/ns, median of 31 slices | 327 ps rising, 393 ps falling | lags (full-scale ramps, clock running) |

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It covers the preamplifier, its loads and the ladder, not the latch.

The mismatch-free column still spreads its offsets by 0.66 mV about a mean of -5.61 mV, so most of the mean is systematic.

## The lag spread sets the SNDR

The lag of the preamplifier output behind vin depends on the slice. In the mismatch-free run at 0.3 V/ns, slice 1 lags by 149 ps rising and 201 ps falling, slice 16 by 387 and 486 ps, and slice 31 by 223 and 179 ps. With every slice given the median lag, the mismatch-free model reads 29.7 to 30.0 dB instead of 22.7 to 23.0 dB. So the spread of the lag along the column, more than the difference between a rising and a falling input, is what costs SNDR near Nyquist. The step bench at tap 1 could not show this.

## Bisected trip points against a moving input

A first version of the regeneration deck stepped each input 1, 4 or 16 mV above the trip point that the bisection had found, after a cycle 20 mV below it. Many slices still decided low at 1 mV, and slices 16 to 18 still did at 4 mV. The bisection holds the input still from an operating point for two cycles, and a moving input sees a trip point several millivolts higher in the middle of the column. The lag deck points the same way, since at the slowest slope the mid-column lag reads as an input offset of about 10 mV. The cause is not found yet. The regeneration deck now reads tau from the growth of the latch's differential output, which needs no exact overdrive. The agreement row holds all the same, because the endpoint INL takes out a shift common to the column.

## Not yet done

- The benches join signoff/sesfla.toml once their runs fit the CI budget. The yield and stretch rows need twelve model runs at four corners, and each run takes 23 to 28 minutes on the extracted column.
- The stretch rows have not been run at ff_cold.
- The model fault and the datasheet are not built.
