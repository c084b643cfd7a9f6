# Extracted preamplifier slower than its schematic

The preamp_step bench (200 mV step about tap 1, typical, fast mode) read a much slower preamplifier on the first extracted slice than on its schematic, which no longer carries wire estimates.

| Netlist | Rising lag | Falling lag | 10 to 90% rise |
|---|---|---|---|
| Schematic, pair 28/0.35 | 63 ps | 127 ps | 184 ps |
| First layout, pair 28/0.35 | 89 ps | 231 ps | 379 ps |

In low-power mode the same runs read 207, 477 and 757 ps on the schematic and 284, 882 and 1433 ps extracted.

The extraction put about 14 fF of wiring on each preamplifier output, 3.4 fF of it between the two outputs, where it counts twice for a differential step. The common source node carried 43 um2 of diffusion against 21 um2 in the schematic, because the pair's end dummies shared their diffusion with it and were tied to it.

## What-if runs

We removed parts of the extracted capacitance from a copy of the first layout's preamp_step run, to see which node costs most. Each row removes one group and keeps the rest.

| Removed | Rising lag | Falling lag | 10 to 90% rise |
|---|---|---|---|
| nothing | 89 ps | 231 ps | 379 ps |
| all wiring | 55 ps | 147 ps | 135 ps |
| wiring on the outputs | 54 ps | 151 ps | 125 ps |
| wiring on the common source | 86 ps | 200 ps | 315 ps |
| coupling between the outputs | 83 ps | 184 ps | 327 ps |
| half the latch input gate (w 8 to 4) | 79 ps | 215 ps | 287 ps |

The outputs' wiring costs the most, and the latch input gates come next.

## Fixes

- The ladder segment now sits left of the loads, so the loads' output heads face the pair, and tap crosses the loads on metal 3.
- The pair's end dummies have their gate and outer side on vssa. Only their inner side is on preamp_source, as in the schematic's xpair_dummy.
- The source and the two outputs run 1.4 um apart over the pair, the tail and the latch.
- The latch input pair is halved to 4/0.3 um. It is the largest load on each output after the wiring.

## Runs

| Layout | Rising lag | Falling lag | 10 to 90% rise | Extracted sine SNDR |
|---|---|---|---|---|
| first layout | 89 ps | 231 ps | 379 ps | not completed |
| loads next to the pair, dummies on vssa | 91 ps | 195 ps | 367 ps | 24.3 dB |
| as above, latch input 4/0.3 | 80 ps | 180 ps | 286 ps | 24.4 dB |

With the latch input at 4/0.3 the schematic reads 53, 114 and 125 ps, and low-power mode reads 296, 714 and 1284 ps extracted. The wiring on each output fell from about 14 to 11.7 fF. Most of what is left couples to preamp_source through the pair's interleaved metal 1 stripes.

The step figures come from `signoff sim signoff/sesfla.toml preamp_step --corner tt --at lowpower=0,1`, with and without `--schematic`. The sine figures come from the extracted `sine` run at typical in fast mode. It ran in a copy of its run folder with `ngspice -b run.sp`, because it takes about 17 minutes beside other runs, and `benches/sine_codes.py` read its output there.

The step improved by a quarter, but the SNDR did not move with it. The third harmonic stays near -27 dBc, so the lag of a 200 mV step is not what sets the distortion of the full-scale sine. This note did not settle what does. Later runs did: the input moved the ladder taps, by up to 89 mV at tap 16, and 2 pF tap capacitors to vrefn raised the extracted sine to 31.8 dB (doc/notes/tap-disturbance.md). The extracted preamplifier is slower than its schematic, as measured here, but that was not what cost SNDR.
