# Sesfla6 SNDR near Nyquist below its aim

The calibrated converter must read at least 35 dB SNDR on a full-scale sine at 121.1 MHz, 64 samples, on transistors at typical in fast mode. An ideal 6-bit quantizer gives about 37.9 dB.

## First run

The first calibrated run of the whole converter (benches/sesfla6_converter.sp at typical, fast mode) put every one of the 64 code centres on its code and raised ready 81 clock edges after the release of rst_n, but read 27.0 dB SNDR, with HD2 at -28.6 dBc and HD3 at -42.9 dBc. It ran the first slice (the NAND SR latch, before its memory was removed) and the first converter netlist.

We read the cause off the run's own waves:

- The voltage at the vin pin was a clean sine at the sampling edges. Its own HD2 was -47.9 dBc, and its residue at the edges was 1.7 mV rms and did not follow the input's level. The input network was not the cause.
- The code errors followed the product of the input's level and its slope (correlation 0.82), which is a sampling delay that grows with the level, about 100 ps across the range.
- The slice alone on its fixture, driven by the same sine crossing its tap at the sampling edge, decided 213 ps after the clock at tap 1, 171 ps at tap 32 and 206 ps at tap 63 (the mean of rising and falling crossings). That bow is even in the level and explains the third harmonic, not the second.

## Array without the logic

The whole array with the logic held in reset (every trim at code 32, no calibration, benches read the 63 decisions directly) on the slice with the NOR SR latch read 33.7 dB SNDR, HD2 -42.1 dBc and HD3 -44.6 dBc at typical in fast mode. The second harmonic of the first run did not come back, so we take it for the first slice's memory, which the NOR latch removed. We did not rerun the first slice to prove it.

## Later runs

| Run | Slice | SNDR | HD2 | HD3 |
|---|---|---|---|---|
| array, logic in reset, tt, fast (sesfla6_sine_array) | pair 12/0.25, switches 4 and 5 um | 35.95 dB | -54.9 dBc | -41.4 dBc |
| array, logic in reset, tt, fast | pair 12/0.3, switches 2.5 and 5 um | 35.89 dB | -51.1 dBc | -41.2 dBc |
| calibrated converter, tt, fast, 64 samples | pair 12/0.25, switches 4 and 5 um, with the centring cell | 34.25 dB | -47.1 dBc | -37.1 dBc |
| calibrated converter, tt, fast, 64 samples, commit cb90176 | pair 12/0.3, switches 2.5 and 5 um | 34.62 dB | -44.5 dBc | -38.9 dBc |

The second harmonic stays low in every later run, so the third harmonic now sets the SNDR. The aperture bench (benches/sesfla6_aperture.sp) puts the slice's decision 191 ps after the clock at tap 1, 157 ps at tap 32 and 191 ps at tap 63, and neither halving the preamplifier load nor halving the sine's frequency flattened that bow (doc/notes/sesfla6-slice.md). The earlier array figure of 33.7 dB came from a run whose deck and slice were not kept, and the same bench on the committed slices reads 35.9 dB. The row stays pending at 34.62 dB with its cause open.
