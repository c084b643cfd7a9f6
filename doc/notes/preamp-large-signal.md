# Preamplifier too slow for a full-scale input near Nyquist

The first preamplifier pair was 40/0.5 um of nfet_01v8_lvt. In fast mode it lagged a fast, large input, and by more for a falling input than for a rising one. A 200 mV step about tap 1 crossed zero at the output 108 ps after a rising input and 263 ps after a falling one, and a full-scale sine near Nyquist came out of the converter with a third harmonic near -24 dBc.

The falling lag comes from the pair's common source node. When vin falls, the input device turns off and the node can only follow on the tail current, which has to discharge the gate-source capacitance of the pair. A 150 ps difference between the rising and the falling lag is 0.9 LSB at the sine's peak slope of 0.30 V/ns, and we took it for the source of the low harmonics. Later runs showed that most of the distortion came from the ladder taps moving with the input, as the last section says.

## Fix

We kept the topology and the currents and shortened the pair to 28/0.35 um. W/L stays at 80, so gm/ID and the gain hold, while the gate area falls from 20 to 9.8 um2 and halves the capacitance on the common source node. The pair's share of the offset rises from about 1.7 to 2.5 mV.

## Runs

| Run | Netlist | Pair | Figure |
|---|---|---|---|
| sine, typical, fast mode | schematic | 40/0.5 | SNDR 20.6 dB, HD2 -28.4 dBc, HD3 -22.2 dBc |
| sine, typical, fast mode | schematic | 28/0.35 | SNDR 24.3 dB, HD2 -32.2 dBc, HD3 -26.7 dBc |
| sine, typical, fast mode | extracted slice, latch input 4/0.3 | 28/0.35 | SNDR 24.4 dB, HD2 -31.9 dBc, HD3 -26.7 dBc |
| preamp_step, typical, fast mode | schematic | 28/0.35 | lags 63 ps rising, 127 ps falling, rise 184 ps |
| preamp_step, typical, fast mode | extracted slice | 28/0.35 | lags 89 ps rising, 231 ps falling, rise 379 ps |
| offset, ss_cold, fast mode, 30 samples | schematic | 28/0.35 | sigma 2.90 mV |

The sine runs use the deck of `make sine` (128 samples, 61 cycles, 119.1 MHz). The schematic sine runs were made with `make sine` before the slice's layout key was set, and the extracted one in a copy of its run folder, as doc/notes/extracted-preamp-slower.md says. The preamp_step schematic figures come with `--schematic`.

This was the first of three recorded attempts at the aim of 29 dB. The extracted slice gave back much of what the pair won, because its wiring and the pair's dummies added capacitance at the same nodes. The second attempt redrew the slice so that the outputs stay short and the dummies sit on vssa, and the third halved the latch input pair. Both are in doc/notes/extracted-preamp-slower.md. The best figure of the three was 24.4 dB on the extracted slice, short of 29 dB.

## Later finding

The three attempts changed the preamplifier and left the SNDR near 24.4 dB because the preamplifier was not what limited it. The input moved the ladder taps by up to 89 mV at the sampling edges, and a 2 pF capacitor from every tap to vrefn brought the extracted sine to 31.8 dB with the same pair (doc/notes/tap-disturbance.md). The shorter pair stays, since it still gives the shorter step lags.
