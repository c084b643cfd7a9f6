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
