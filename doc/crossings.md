# Crossing runs

The locked corners pair slow transistors with high resistors and fast transistors with low resistors and a high supply. The ranges allow other pairings, and some of them are harder on a block than any locked corner. We ran each block's shortest bench once at four such crossings, outside CI, before the corners count as closed.

| Crossing | Process | vdd | Temperature | Resistors and capacitors | Why |
|---|---|---|---|---|---|
| ss_cold_low_r | ss | 1.62 V | -40 C | low | the lowest preamplifier gain, with the least tail headroom at tap 1 |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low | fast devices at the low supply and the high temperature |
| tt_high_r | tt | 1.8 V | 27 C | high | passives against typical transistors |
| tt_low_r | tt | 1.8 V | 27 C | low | passives against typical transistors |

The corners are defined in benches/crossings.toml, which includes signoff/sesfla.toml and so runs the same benches and netlists as CI. It is not in signoff/, so CI never runs it. Every run simulates the extracted slice and the schematics of sesfla_bias and sesfla_clkdrv with the kit's models, and no mismatch unless 30 samples are named.

## Clock driver and bias generator

The clock driver and the bias generator hold no kit resistor or capacitor, so tt_high_r and tt_low_r give the same figures to the last digit. Both benches take the mode, and the clock driver's edges do not depend on it, since only the clock period changes.

The far-slice clock edge is 94.2 ps at both typical crossings, against its budget of 100 ps. At ss_cold_low_r it is 117.7 ps and at ff_hot_low_vdd 102.3 ps. The budget applies at typical only, and no row binds the edge, so neither is a case. The skew along the column stays between 14.3 and 15.9 ps.

The bias lines settle within 1% in at most 1.65 us after power-up (ff_hot_low_vdd, fast mode), against 1.59 us at typical. A change to fast mode settles in at most 0.70 us (ff_hot_low_vdd), and a change to low power in at most 0.35 us. No budget binds these times, and the datasheet takes its figures from these runs and the locked corners.

At ss_cold_low_r in fast mode the preamplifier tail at slice 1 carries 127.8 uA with 0.141 V on its drain, and 142.8 uA mid-column. The latch tail carries 270.7 uA at ss_cold_low_r and 272.0 uA at ff_hot_low_vdd, against 302.3 uA at typical. Both lower currents come from the 1.62 V supply, and the decision runs below show what they cost.

## Results

| Bench | Crossing | Mode | Figure | Limit or budget | Margin | Command |
|---|---|---|---|---|---|---|
| clkdrv | ss_cold_low_r | fast | edge 117.7 ps, skew 14.3 ps | edge 100 ps at typical only, skew 20 ps | skew 5.7 ps | `signoff sim benches/crossings.toml clkdrv --corner ss_cold_low_r --at lowpower=0,1 -j 2 --out build/crossings/clkdrv-ss_cold_low_r` |
| clkdrv | ss_cold_low_r | low power | edge 117.7 ps, skew 14.3 ps | edge 100 ps at typical only, skew 20 ps | skew 5.7 ps | same run |
| clkdrv | ff_hot_low_vdd | fast | edge 102.3 ps, skew 15.9 ps | edge 100 ps at typical only, skew 20 ps | skew 4.1 ps | `signoff sim benches/crossings.toml clkdrv --corner ff_hot_low_vdd --at lowpower=0,1 -j 2 --out build/crossings/clkdrv-ff_hot_low_vdd` |
| clkdrv | ff_hot_low_vdd | low power | edge 102.3 ps, skew 15.9 ps | edge 100 ps at typical only, skew 20 ps | skew 4.1 ps | same run |
| clkdrv | tt_high_r | fast | edge 94.2 ps, skew 15.9 ps | edge 100 ps, skew 20 ps | 5.8 ps, 4.1 ps | `signoff sim benches/crossings.toml clkdrv --corner tt_high_r --at lowpower=0,1 -j 2 --out build/crossings/clkdrv-tt_high_r` |
| clkdrv | tt_high_r | low power | edge 94.2 ps, skew 15.9 ps | edge 100 ps, skew 20 ps | 5.8 ps, 4.1 ps | same run |
| clkdrv | tt_low_r | fast | edge 94.2 ps, skew 15.9 ps | edge 100 ps, skew 20 ps | 5.8 ps, 4.1 ps | `signoff sim benches/crossings.toml clkdrv --corner tt_low_r --at lowpower=0,1 -j 2 --out build/crossings/clkdrv-tt_low_r` |
| clkdrv | tt_low_r | low power | edge 94.2 ps, skew 15.9 ps | edge 100 ps, skew 20 ps | 5.8 ps, 4.1 ps | same run |
| bias | ss_cold_low_r | fast | wake-up 1.54 us, change to low power 0.26 us | none | | `signoff sim benches/crossings.toml bias --corner ss_cold_low_r --at lowpower=0,1 -j 2 --out build/crossings/bias-ss_cold_low_r` |
| bias | ss_cold_low_r | low power | wake-up 1.18 us, change to fast 0.53 us | none | | same run |
| bias | ff_hot_low_vdd | fast | wake-up 1.65 us, change to low power 0.35 us | none | | `signoff sim benches/crossings.toml bias --corner ff_hot_low_vdd --at lowpower=0,1 -j 2 --out build/crossings/bias-ff_hot_low_vdd` |
| bias | ff_hot_low_vdd | low power | wake-up 1.20 us, change to fast 0.70 us | none | | same run |
| bias | tt_high_r | fast | wake-up 1.59 us, change to low power 0.31 us | none | | `signoff sim benches/crossings.toml bias --corner tt_high_r --at lowpower=0,1 -j 2 --out build/crossings/bias-tt_high_r` |
| bias | tt_high_r | low power | wake-up 1.17 us, change to fast 0.62 us | none | | same run |
| bias | tt_low_r | fast | wake-up 1.59 us, change to low power 0.31 us | none | | `signoff sim benches/crossings.toml bias --corner tt_low_r --at lowpower=0,1 -j 2 --out build/crossings/bias-tt_low_r` |
| bias | tt_low_r | low power | wake-up 1.17 us, change to fast 0.62 us | none | | same run |
| decision | ss_cold_low_r | fast | 0.664 ns (far end), kick 7.3 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.94 ns | `signoff sim benches/crossings.toml decision --corner ss_cold_low_r --at lowpower=0,1 -j 2 --out build/crossings/decision-ss_cold_low_r` |
| decision | ss_cold_low_r | low power | 1.250 ns (far end), kick 5.8 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.35 ns | same run |
| decision | ff_hot_low_vdd | fast | 0.570 ns (near end), kick 9.3 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 1.03 ns | `signoff sim benches/crossings.toml decision --corner ff_hot_low_vdd --at lowpower=0,1 -j 2 --out build/crossings/decision-ff_hot_low_vdd` |
| decision | ff_hot_low_vdd | low power | 0.935 ns (near end), kick 7.7 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.67 ns | same run |
| decision | tt_high_r | fast | 0.523 ns (near end), kick 9.2 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 1.08 ns | `signoff sim benches/crossings.toml decision --corner tt_high_r --at lowpower=0,1 -j 2 --out build/crossings/decision-tt_high_r` |
| decision | tt_high_r | low power | 0.955 ns (near end), kick 7.5 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.65 ns | same run |
| decision | tt_low_r | fast | 0.539 ns (near end), kick 9.3 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 1.06 ns | `signoff sim benches/crossings.toml decision --corner tt_low_r --at lowpower=0,1 -j 2 --out build/crossings/decision-tt_low_r` |
| decision | tt_low_r | low power | 0.963 ns (near end), kick 7.5 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.64 ns | same run |
| offset, 30 samples | ss_cold_low_r | fast | sigma 2.36 mV near, 2.79 mV far | 4.0 mV | 1.21 mV | `signoff sim benches/crossings.toml offset --corner ss_cold_low_r --at lowpower=0,1 --samples 30 -j 2 --out build/crossings/offset-ss_cold_low_r` |
| offset, 30 samples | ss_cold_low_r | low power | sigma 2.32 mV near, 2.62 mV far | 4.0 mV | 1.38 mV | same run |
| offset, 30 samples | ff_hot_low_vdd | fast | sigma 2.50 mV near, 2.87 mV far | 4.0 mV | 1.13 mV | `signoff sim benches/crossings.toml offset --corner ff_hot_low_vdd --at lowpower=0,1 --samples 30 -j 2 --out build/crossings/offset-ff_hot_low_vdd` |
| offset, 30 samples | ff_hot_low_vdd | low power | sigma 2.50 mV near, 2.68 mV far | 4.0 mV | 1.32 mV | same run |
| offset, 30 samples | tt_high_r | fast | sigma 2.36 mV near, 2.81 mV far | 4.0 mV | 1.19 mV | `signoff sim benches/crossings.toml offset --corner tt_high_r --at lowpower=0,1 --samples 30 -j 2 --out build/crossings/offset-tt_high_r` |
| offset, 30 samples | tt_high_r | low power | sigma 2.27 mV near, 2.50 mV far | 4.0 mV | 1.50 mV | same run |
| offset, 30 samples | tt_low_r | fast | sigma 2.50 mV near, 3.06 mV far | 4.0 mV | 0.94 mV | `signoff sim benches/crossings.toml offset --corner tt_low_r --at lowpower=0,1 --samples 30 -j 2 --out build/crossings/offset-tt_low_r` |
| offset, 30 samples | tt_low_r | low power | sigma 2.33 mV near, 2.63 mV far | 4.0 mV | 1.37 mV | same run |

## Slice

The decision time stays under 1.3 ns at every crossing in both modes, and the vbl kick under 10 mV at both ends of the column. The lowest preamplifier gain is at ff_hot_low_vdd (4.3 to 4.9 over 30 samples) and tt_low_r (4.5 to 5.2), not at ss_cold_low_r (4.8 to 5.7). The largest offset sigma is 3.06 mV, at the far end at tt_low_r in fast mode, which leaves 0.94 mV against the 4.0 mV row. No crossing leaves less than 0.5 mV of offset margin, so none becomes a row of its own.

## Not run

The whole-converter ramp was not run at the crossings. On the extracted slice a ramp takes about 2.4 GB and over 25 CPU-minutes, and the runs that were started ran out of memory beside the CI runs on the same machine, so no figure came from them. The crossing item stays in signoff/pending until they are run.
