# First runs of the model bench

The behavioural model (model/sesfla_model.py) takes its parameters from block simulations of the column, which model/model_bench.py runs on the extracted slice. The agreement bench (model/agreement_bench.py) sets a mismatch-free transistor ramp against the model replaying the same input samples. At first both ran from a configuration of their own, model/model.toml, outside CI. This note records their first whole runs at typical in fast mode, and how the decks were then made cheap enough for CI:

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

The spread did not come from the preamplifiers. The lag deck drives the column's own ladder, and the ramps moved its taps most in the middle of the column, where a slice then appeared to lag. With a 2 pF capacitor from every tap to vrefn, the lags at 0.3 V/ns lie between 154 and 193 ps along the whole column, and the mismatch-free model reads 31.9 dB (doc/notes/tap-disturbance.md).

## Bisected trip points against a moving input

A first version of the regeneration deck stepped each input 1, 4 or 16 mV above the trip point that the bisection had found, after a cycle 20 mV below it. Many slices still decided low at 1 mV, and slices 16 to 18 still did at 4 mV. The bisection holds the input still from an operating point for two cycles, and a moving input sees a trip point several millivolts higher in the middle of the column. The lag deck points the same way, since at the slowest slope the mid-column lag reads as an input offset of about 10 mV. The taps moving with the input would give the same sign and place, but the deck was not run again with the tap capacitors to show it. The regeneration deck now reads tau from the growth of the latch's differential output, which needs no exact overdrive. The agreement row holds all the same, because the endpoint INL takes out a shift common to the column.

## Cheaper decks for CI

The first model runs took 20 to 28 minutes each, and the rows need ten of them, which CI could not hold. At typical in fast mode the lag deck took 14 minutes, the offset search 3, the regeneration deck 2 and the rest under a minute. We changed the decks as follows, against the mismatch-free column at typical unless a corner is named:

| Change | Effect | Time |
|---|---|---|
| Lag deck step from 5 to 20 ps, holds between ramps from 2 to 1 ns | lags within 2 ps at every slice and slope, one outlier of 159 ps at a crossing near a clock edge | 570 s to 294 s |
| Lag deck step 50 ps, slopes 0.1, 0.2 and 0.3 V/ns | the same lags within 2 ps of the 20 ps step | 111 s to 89 s |
| Bisection in 10 steps instead of 12 | offsets within 0.03 mV | 158 s to 129 s |
| Bisection over plus or minus 100 mV in 12 steps (doc/notes/model-offset-range.md) | offset mean -5.607 against -5.604 mV, sigma 0.657 against 0.655 mV | whole run 235 s to 246 s in fast mode |
| Regeneration deck step from 5 to 10 ps | tau 32.97 against 32.98 ps | 113 s to 79 s |
| Low power: regeneration deck on the 4 ns clock, no lag deck | tau 2 to 3% higher at ss_cold (77.7 to 87.6 ps against 75.8 to 85.4 ps on two draws), 78.6 against 78.2 ps at typical, yield and offsets unchanged | |
| The bisection and regeneration decks side by side with the taps, gain, noise and lag decks, later withdrawn (doc/notes/ci-out-of-memory.md) | every parameter the same to the last digit | whole run 339 s to 235 s in fast mode, 545 s to 293 s in low power |

A shorter bisection run that read q after the first decision instead of the second moved the offsets of slices 21 to 31 by up to 0.44 mV, so each step still simulates two cycles.

Dropping the 0.05 V/ns ramp gives every slice crossed slower than 0.1 V/ns the lag at 0.1 V/ns. A sine near Nyquist crosses the end slices at about that slope, and the mismatch-free model SNDR that the agreement bench prints moved from the 22.7 to 23.0 dB above to 23.6 dB, against 24.4 dB from the extracted sine bench. A whole model run, its decks one after the other, takes about 6 minutes on a quiet machine in either mode. In low-power mode no sine row asks for the lag tables, and the model gives its static figures only. The agreement bench, with its four ramp parts and the model bench side by side, took 13 minutes and again read 0.062 LSB. It now runs two parts at a time.
