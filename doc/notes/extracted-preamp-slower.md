# Extracted preamplifier slower than its schematic

The preamp_step bench (200 mV step about tap 1, typical, fast mode) reads a much slower preamplifier on the extracted slice than on its schematic, which no longer carries wire estimates.

| Netlist | Rising lag | Falling lag | 10 to 90% rise |
|---|---|---|---|
| Schematic, pair 28/0.35 | 63 ps | 127 ps | 184 ps |
| Extracted slice, pair 28/0.35 | 89 ps | 231 ps | 379 ps |

In low-power mode the same runs read 207, 477 and 757 ps on the schematic and 284, 882 and 1433 ps extracted.

The extraction puts about 12 fF of wiring on each preamplifier output, 3.4 fF of it between the two outputs, where it counts twice for a differential step. The common source node carries 43 um2 of diffusion against 21 um2 in the schematic, because the pair's end dummies share their diffusion with it and are tied to it. Both add to exactly the capacitance that F3 of the design review is about.

This is not fixed yet. The next pass over the layout should tie the pair's dummies to vssa on their own diffusion, and bring the loads next to the pair so that the outputs run a few microns instead of across the load array. The figures come from `signoff sim signoff/sesfla.toml preamp_step --corner tt --at lowpower=0,1`, with and without `--schematic`.
