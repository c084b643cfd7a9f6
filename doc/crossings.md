# Crossing runs

The locked corners pair slow transistors with high resistors and fast transistors with low resistors and a high supply. The ranges allow other pairings, and some of them are harder on a block than any locked corner. We ran each block's shortest bench once at four such crossings, outside CI, before the corners count as closed.

| Crossing | Process | vdd | Temperature | Resistors and capacitors | Why |
|---|---|---|---|---|---|
| ss_cold_low_r | ss | 1.62 V | -40 C | low | the lowest preamplifier gain, with the least tail headroom at tap 1 |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low | fast devices at the low supply and the high temperature |
| tt_high_r | tt | 1.8 V | 27 C | high | passives against typical transistors |
| tt_low_r | tt | 1.8 V | 27 C | low | passives against typical transistors |

The corners are defined in benches/crossings.toml, which includes signoff/sesfla.toml and so runs the same benches and netlists as CI. It is not in signoff/, so CI never runs it. The runs before the last section simulate the extracted slice and the schematics of sesfla_bias and sesfla_clkdrv with the kit's models. Those of the last section simulate all three extracted, after both blocks were drawn. No run simulates mismatch unless 30 samples are named.

## Clock driver and bias generator

The clock driver and the bias generator hold no kit resistor or capacitor, so tt_high_r and tt_low_r give the same figures to the last digit. Both benches take the mode, and the clock driver's edges do not depend on it, since only the clock period changes.

The far-slice clock edge is 94.2 ps at both typical crossings, against its budget of 100 ps. At ss_cold_low_r it is 117.7 ps and at ff_hot_low_vdd 102.3 ps. The budget applies at typical only, and no row binds the edge, so neither is a case. The skew along the column stays between 14.3 and 15.9 ps.

The clock driver bench models each slice's clock load by its clocked device and four reset switches, which did not change with the last slice, so its runs were not repeated. The bias runs in the results table were made on the MOS decoupling.

With the MOS decoupling, the bias lines settled within 1% in at most 1.65 us after power-up (ff_hot_low_vdd, fast mode), against 1.59 us at typical. The MIM decoupling holds its full capacitance from 0 V, where a MOS gate holds little, so the lines now take longer to wake (see MIM decoupling below). No budget binds these times, and the datasheet takes its figures from these runs and the locked corners.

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
| bias | ss_cold_low_r | fast | wake-up 1.54 us, change to low power 0.26 us | none | | `signoff sim benches/crossings.toml bias --corner ss_cold_low_r --at lowpower=0,1 -j 1 --out build/crossings/bias-ss_cold_low_r` |
| bias | ss_cold_low_r | low power | wake-up 1.18 us, change to fast 0.53 us | none | | same run |
| bias | ff_hot_low_vdd | fast | wake-up 1.65 us, change to low power 0.35 us | none | | `signoff sim benches/crossings.toml bias --corner ff_hot_low_vdd --at lowpower=0,1 -j 1 --out build/crossings/bias-ff_hot_low_vdd` |
| bias | ff_hot_low_vdd | low power | wake-up 1.20 us, change to fast 0.70 us | none | | same run |
| bias | tt_high_r | fast | wake-up 1.59 us, change to low power 0.31 us | none | | `signoff sim benches/crossings.toml bias --corner tt_high_r --at lowpower=0,1 -j 1 --out build/crossings/bias-tt_high_r` |
| bias | tt_high_r | low power | wake-up 1.17 us, change to fast 0.62 us | none | | same run |
| bias | tt_low_r | fast | wake-up 1.59 us, change to low power 0.31 us | none | | `signoff sim benches/crossings.toml bias --corner tt_low_r --at lowpower=0,1 -j 1 --out build/crossings/bias-tt_low_r` |
| bias | tt_low_r | low power | wake-up 1.17 us, change to fast 0.62 us | none | | same run |
| decision | ss_cold_low_r | fast | 0.669 ns (far end), kick 7.2 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.93 ns | `signoff sim benches/crossings.toml decision --corner ss_cold_low_r --at lowpower=0,1 -j 1 --out build/crossings/decision-ss_cold_low_r` |
| decision | ss_cold_low_r | low power | 1.118 ns (near end), kick 5.8 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.48 ns | same run |
| decision | ff_hot_low_vdd | fast | 0.593 ns (near end), kick 9.2 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 1.01 ns | `signoff sim benches/crossings.toml decision --corner ff_hot_low_vdd --at lowpower=0,1 -j 1 --out build/crossings/decision-ff_hot_low_vdd` |
| decision | ff_hot_low_vdd | low power | 0.885 ns (near end), kick 7.6 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.71 ns | same run |
| decision | tt_high_r | fast | 0.527 ns (near end), kick 9.0 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 1.07 ns | `signoff sim benches/crossings.toml decision --corner tt_high_r --at lowpower=0,1 -j 1 --out build/crossings/decision-tt_high_r` |
| decision | tt_high_r | low power | 0.883 ns (near end), kick 7.5 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.72 ns | same run |
| decision | tt_low_r | fast | 0.542 ns (near end), kick 9.1 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 1.06 ns | `signoff sim benches/crossings.toml decision --corner tt_low_r --at lowpower=0,1 -j 1 --out build/crossings/decision-tt_low_r` |
| decision | tt_low_r | low power | 0.892 ns (near end), kick 7.5 mV far | 1.6 ns (the row binds fast mode), kick 10 mV | 0.71 ns | same run |
| offset, 30 samples | ss_cold_low_r | fast | sigma 2.83 mV near, 2.38 mV far | 4.0 mV | 1.17 mV | `signoff sim benches/crossings.toml offset --corner ss_cold_low_r --at lowpower=0,1 --samples 30 -j 1 --out build/crossings/offset-ss_cold_low_r` |
| offset, 30 samples | ss_cold_low_r | low power | sigma 3.02 mV near, 2.03 mV far | 4.0 mV | 0.98 mV | same run |
| offset, 30 samples | ff_hot_low_vdd | fast | sigma 2.97 mV near, 2.24 mV far | 4.0 mV | 1.03 mV | `signoff sim benches/crossings.toml offset --corner ff_hot_low_vdd --at lowpower=0,1 --samples 30 -j 1 --out build/crossings/offset-ff_hot_low_vdd` |
| offset, 30 samples | ff_hot_low_vdd | low power | sigma 3.34 mV near, 2.38 mV far | 4.0 mV | 0.66 mV | same run |
| offset, 30 samples | tt_high_r | fast | sigma 3.04 mV near, 2.23 mV far | 4.0 mV | 0.96 mV | `signoff sim benches/crossings.toml offset --corner tt_high_r --at lowpower=0,1 --samples 30 -j 1 --out build/crossings/offset-tt_high_r` |
| offset, 30 samples | tt_high_r | low power | sigma 2.94 mV near, 2.08 mV far | 4.0 mV | 1.06 mV | same run |
| offset, 30 samples | tt_low_r | fast | sigma 3.29 mV near, 2.36 mV far | 4.0 mV | 0.71 mV | `signoff sim benches/crossings.toml offset --corner tt_low_r --at lowpower=0,1 --samples 30 -j 1 --out build/crossings/offset-tt_low_r` |
| offset, 30 samples | tt_low_r | low power | sigma 3.05 mV near, 2.22 mV far | 4.0 mV | 0.95 mV | same run |

## Slice

The decision and offset runs above were made on the slice as drawn with the latch input pair at 4/0.3 um, after the last preamplifier attempt. The decision time stays under 1.12 ns at every crossing in both modes, and the vbl kick under 10 mV at both ends of the column. The lowest preamplifier gain is at ff_hot_low_vdd (4.35 to 4.92 over 30 samples in fast mode) and tt_low_r (4.49 to 5.16), not at ss_cold_low_r (4.80 to 5.65). The largest offset sigma is 3.34 mV, at the near end at ff_hot_low_vdd in low-power mode, which leaves 0.66 mV against the 4.0 mV row. No crossing leaves less than 0.5 mV of offset margin, so none becomes a row of its own.

## MIM decoupling

The decision and bias runs were repeated once the slice's decoupling became MIM capacitors, sized to hold at least the MOS gates' capacitance at the low capacitance corner. The kick is lower or equal at every crossing, and the decision times move by less than 0.02 ns. The wake-up grows, because a MOS gate charges through depletion with little capacitance and the MIM holds all of it from 0 V.

| Crossing | Mode | Decision time | Kick far | Wake-up | Change of mode |
|---|---|---|---|---|---|
| ss_cold_low_r | fast | 0.658 ns | 7.1 mV | 2.12 us | 0.26 us |
| ss_cold_low_r | low power | 1.102 ns | 5.7 mV | 1.75 us | 0.53 us |
| ff_hot_low_vdd | fast | 0.580 ns | 8.8 mV | 2.07 us | 0.37 us |
| ff_hot_low_vdd | low power | 0.877 ns | 7.3 mV | 1.61 us | 0.73 us |
| tt_high_r | fast | 0.521 ns | 7.2 mV | 2.59 us | 0.40 us |
| tt_high_r | low power | 0.891 ns | 6.0 mV | 2.06 us | 0.80 us |
| tt_low_r | fast | 0.535 ns | 8.9 mV | 2.07 us | 0.32 us |
| tt_low_r | low power | 0.887 ns | 7.2 mV | 1.65 us | 0.64 us |

The commands are those of the results table, with decision and bias as the bench. The offset and ramp runs were not repeated.

## Ramp

The whole-converter ramp ran at each crossing in both modes, on the same slice. Each run holds 145 samples over the full scale.

| Crossing | Mode | Missing codes | Codes out of order | Limit | Command |
|---|---|---|---|---|---|
| ss_cold_low_r | fast | 0 | 0 | 0 and 0 | `signoff sim benches/crossings.toml ramp --corner ss_cold_low_r --at lowpower=0,1 -j 2 --out build/crossings/ramp-ss_cold_low_r` |
| ss_cold_low_r | low power | 0 | 0 | 0 and 0 | same run |
| ff_hot_low_vdd | fast | 0 | 0 | 0 and 0 | `signoff sim benches/crossings.toml ramp --corner ff_hot_low_vdd --at lowpower=0,1 -j 2 --out build/crossings/ramp-ff_hot_low_vdd` |
| ff_hot_low_vdd | low power | 0 | 0 | 0 and 0 | same run |
| tt_high_r | fast | 0 | 0 | 0 and 0 | `signoff sim benches/crossings.toml ramp --corner tt_high_r --at lowpower=0,1 -j 2 --out build/crossings/ramp-tt_high_r` |
| tt_high_r | low power | 0 | 0 | 0 and 0 | same run |
| tt_low_r | fast | 0 | 0 | 0 and 0 | `signoff sim benches/crossings.toml ramp --corner tt_low_r --at lowpower=0,1 -j 2 --out build/crossings/ramp-tt_low_r` |
| tt_low_r | low power | 0 | 0 | 0 and 0 | same run |

Each ramp run took about 2.4 GB and 11 to 14 minutes of wall time, beside other simulations on the same machine.

## Drawn bias generator and clock driver

Once the bias generator and the clock driver were drawn, with the wider lowpower switches, the wider last clock stage and the slice benches' pitch estimates taken from the extracted slice, we repeated the clkdrv, bias, decision and offset runs at every crossing with the commands of the results table (the offset runs with -j 6). The ramp runs were not repeated. signoff/column.toml runs the ramp on the extracted column at typical in fast mode.

| Crossing | Mode | Clock edge, skew | Wake-up, change of mode | Decision time, kick far | Offset sigma near, far | Offset margin |
|---|---|---|---|---|---|---|
| ss_cold_low_r | fast | 113.6 ps, 10.8 ps | 2.12 us, 0.25 us | 0.683 ns, 7.0 mV | 3.22 mV, 2.01 mV | 0.78 mV |
| ss_cold_low_r | low power | 113.6 ps, 10.8 ps | 1.74 us, 0.54 us | 1.148 ns, 5.5 mV | 3.07 mV, 2.05 mV | 0.93 mV |
| ff_hot_low_vdd | fast | 98.9 ps, 11.7 ps | 2.08 us, 0.35 us | 0.622 ns, 9.0 mV | 3.27 mV, 2.11 mV | 0.73 mV |
| ff_hot_low_vdd | low power | 98.9 ps, 11.7 ps | 1.60 us, 0.74 us | 0.931 ns, 7.1 mV | 3.12 mV, 2.13 mV | 0.88 mV |
| tt_high_r | fast | 90.7 ps, 11.7 ps | 2.59 us, 0.38 us | 0.524 ns, 7.1 mV | 3.23 mV, 2.24 mV | 0.77 mV |
| tt_high_r | low power | 90.7 ps, 11.7 ps | 2.05 us, 0.81 us | 0.874 ns, 5.8 mV | 3.11 mV, 2.10 mV | 0.89 mV |
| tt_low_r | fast | 90.7 ps, 11.7 ps | 2.07 us, 0.31 us | 0.542 ns, 8.8 mV | 3.34 mV, 2.79 mV | 0.66 mV |
| tt_low_r | low power | 90.7 ps, 11.7 ps | 1.64 us, 0.65 us | 0.878 ns, 7.0 mV | 3.31 mV, 2.36 mV | 0.69 mV |

The clock edge meets its 100 ps budget at both typical crossings, where the budget applies, and also at ff_hot_low_vdd. The decision time stays under 1.15 ns and the kick under 10 mV. The smallest offset margin is 0.66 mV, at tt_low_r in fast mode, so no crossing becomes a row. In low-power mode the preamplifier tail at slice 16 reads 36.6 uA at ss_cold_low_r and 38.8 uA at ff_hot_low_vdd, within 3.5% of its 37.5 uA budget.

