# Low-power tail current 9% high

The drawn bias generator met its tail row, but in low-power mode the preamplifier tail at slice 16 read 7.4% above 37.5 uA at typical and 8.7% above at ss_hot. The lowpower switch of each line diode (nfet w=4 l=0.15) dropped 2.9 mV at typical and 4.0 mV at ss_hot, not the 2 mV that its comment gave. That drop lifts the sources of the three switched diodes, so the always-on diode, which the tails copy, takes more than its quarter of the 20 uA.

## Fix

Both switches are now nfet w=40 l=0.15 in ten fingers of 4 um, in the schematic and the drawing. They drop 0.29 mV at typical and 0.41 mV at ss_hot. A wider switch does not help further, because without any drop the tail still sits about 2% high at ss_hot and 3% low at ss_cold, so a wider switch only moves the error between corners.

| Switch width | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 4 um | +7.37% | +2.87% | +8.67% | +5.28% |
| 10 um | +4.05% | -0.74% | +4.58% | +2.41% |
| 20 um | +2.95% | -1.90% | +3.24% | +1.70% |
| 40 um | +2.40% | -2.47% | +2.59% | +1.35% |
| 80 um | +2.13% | -2.76% | +2.26% | +1.18% |

The sweep ran the bias bench on the schematic in low-power mode at each corner (`signoff sim signoff/sesfla.toml bias --corner tt,ss_cold,ss_hot,ff_cold --at lowpower=1`). On the extracted cell with w=40 the error is within 2.6% at every corner and mode, and the fast-mode figures did not move (`signoff run signoff/bias.toml`).
