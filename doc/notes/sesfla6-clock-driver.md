# Sesfla6 clock driver too slow for 63 latch clocks

The 5-bit clock driver, copied unchanged, drove both columns of the folded floorplan with a far-slice edge of 145 ps at typical, against a budget of 100 ps. Its last stage (32/96 um) was sized for the 31 latch clocks of one column and now carries 63 of them, the two column feeds and twice the ck strap.

## Fix

We doubled every stage of the chain and kept its taper, so the last stage is 64/192 um and the driver's gain from stage to stage is unchanged. The clk pin now sees about 8 fF in place of 4 fF.

The bench loads the driver as the floorplan places it: a feed of 140 um of 2 um metal 3 to the foot of each column, then one pitch of 0.6 um metal 3 ck strap (1.57 ohm), 5.5 fF of slice wiring and one latch's clocked nfet and four reset pfets for each slice. The left column holds slices 1 to 31 and the right column slices 63 down to 32.

| Corner | Far-slice edge | Skew along a column | clk pin to far slice | Clock power, fast mode |
|---|---|---|---|---|
| tt | 91.1 ps | 12.6 ps | 249 ps | 1.37 mW |
| ss_cold | 113.6 ps | 11.5 ps | 334 ps | 1.05 mW |
| ss_hot | 112.4 ps | 12.2 ps | 324 ps | 1.10 mW |
| ff_cold | 74.8 ps | 13.0 ps | 185 ps | 1.65 mW |

The two columns' far slices lie within 0.9 ps of each other. The edge budget applies at typical only. Clock power at typical is 1.37 mW against 1.0 mW in the fast-mode power budget, because the load is the 63 latch clocks and their wire and the driver only passes it on. The latch's clocked devices in the slice set it.

These figures are on the schematic driver. Once the driver is drawn, its extracted netlist must be run on the same bench, since the 5-bit driver lost about 10 ps of edge to its own wiring.
