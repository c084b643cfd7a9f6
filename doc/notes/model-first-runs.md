# First runs of the model bench

The behavioural model (model/sesfla_model.py) takes its parameters from block simulations of the column, which model/model_bench.py runs on the extracted slice. The model is not a row yet. This note records what its decks gave on their first runs at typical in fast mode, on the mismatch draw of sample 1 of `signoff sim signoff/sesfla.toml model --corner tt --at lowpower=0 --samples 2`.

## Parameters of the draw

| Parameter | Value | Deck |
|---|---|---|
| Offset mean, 31 slices | -5.65 mV | offsets (bisection, 12 steps) |
| Offset sigma, 31 slices | 3.02 mV | offsets |
| Ladder segment sigma | 0.79% | offsets (taps from the operating point) |
| Preamplifier gain | 5.3 to 5.8 | linear (operating points 1 mV either side of each tap) |
| Preamplifier bandwidth, slice 16 | 1.12 GHz | linear (.ac) |
| Output noise, slice 16, 1 kHz to 100 GHz | 1.66 mV rms | noise (.noise) |
| Input-referred noise | 0.30 mV rms | output noise over the gain |
| Regeneration time constant | 34 ps | decisions (growth of latch_n - latch_p from 50 to 500 mV) |
| Lag at 0.3 V/ns, median of 31 slices | 327 ps rising, 393 ps falling | lags (full-scale ramps, clock running) |

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. It covers the preamplifier, its loads and the ladder, not the latch.

## The lag spread sets the SNDR

The lag of the preamplifier output behind vin depends on the slice. At 0.3 V/ns, slice 1 lags by about 150 to 200 ps, slice 16 by about 400 to 480 ps, and slice 31 by about 200 ps. With these lags a slice by slice, the model gives an SNDR of 22.7 dB (median of 50 instances) against 24.4 dB from the extracted transistor sine bench. With every slice given the median lag, the same draw gives 29.0 dB. So the spread of the lag along the column, more than the difference between a rising and a falling input, is what costs SNDR near Nyquist. The step bench at tap 1 could not show this.

## Bisected trip points against a moving input

A first version of the regeneration deck stepped each input 1, 4 or 16 mV above the trip point that the bisection had found, after a cycle 20 mV below it. Many slices still decided low at 1 mV, and slices 16 to 18 still did at 4 mV. The bisection holds the input still from an operating point for two cycles, and a moving input sees a trip point several millivolts higher in the middle of the column. The lag deck points the same way, since at the slowest slope the mid-column lag reads as an input offset of about 10 mV. The mean offset of -5.65 mV may be part of the same effect. The cause is not found yet. The regeneration deck now reads tau from the growth of the latch's differential output, which needs no exact overdrive.

## Not yet done

- The model bench was not yet run whole through signoff at every corner of the yield and stretch rows, and it takes about 20 minutes a run, most of it in the lag deck.
- The agreement bench (model/agreement_bench.py) splits the mismatch-free ramp into four parts that run side by side.
- The rows of yield and agreement, the model fault and the datasheet stay in signoff/pending.
