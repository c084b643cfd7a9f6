# Sesfla

Sesfla is a 5-bit flash ADC hard macro in SKY130 for the equalizer front end of an optical-link receiver. It converts a single-ended input between 0.75 V and 1.55 V (1 LSB = 25 mV) at 250 MS/s, or at 62.5 MS/s when the static `lowpower` pin is high. Each of 31 comparator slices holds one segment of a res_high_po reference ladder, an lvt preamplifier, a StrongARM latch and an SR latch. A thermometer-to-Gray encoder on sky130_fd_sc_hd turns their outputs into a binary code, so that a bubble or a metastable slice costs at most one LSB.

The analog blocks are hand-written SPICE on the kit's devices. The encoder is synthesised onto sky130_fd_sc_hd. The power and late benches simulate its cells as the kit's transistors, and the long whole-converter runs (ramp, agreement, sine) simulate the same gate-level netlist as XSPICE logic (rtl/netlist_to_xspice.py). The comparator slice is also drawn, by a Magic script from the kit's device generators, and every bench simulates its extracted netlist. The bias generator and the clock driver are simulated from their SPICE.

## Block diagram

```
 vrefp ─R32─┬─ tap31 ──────────────┐
            R31                    │  sesfla_slice x31           therm[30:0]   sesfla_encoder
            ...     vin ─50 ohm────┼─ preamp ─ StrongARM ─ SR ───────────────► register ─ majority ─ Gray
            R1                     │      ▲          ▲                         ─ register ─ binary ─ register ─► code[4:0]
 vrefn ─────┴─ (tap k in slice k)  │      │ vbp      │ vbl, ck                   ▲
                                   │  sesfla_bias ◄─ iref, lowpower             │ clk, rst_n
 clk ──────────────────────────────┴─ sesfla_clkdrv ─ ck ───────────────────────┘
```

| Block | File | Contents |
|---|---|---|
| sesfla_slice | spice/sesfla_slice.spice | ladder segment, preamplifier, StrongARM latch, SR latch |
| sesfla_bias | spice/sesfla_bias.spice | iref mirror into vbp and vbl, x4 switched by lowpower (the decoupling sits in the slices) |
| sesfla_clkdrv | spice/sesfla_clkdrv.spice | tapered inverter chain to the 31 latch clocks |
| sesfla_encoder | rtl/sesfla_encoder.sv | therm register, majority filter, Gray register, binary, code register |
| sesfla_adc | spice/sesfla_adc.spice | the column, ladder top segment, bias, clock driver, encoder, wire estimates |

## Main results

The figures come from the clean-clone CI run of commit a56e190. The datasheet holds every row, with its corners and modes.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Ramp at tt, ss_cold, ss_hot and ff_cold, both modes | 32 codes in order | 0 missing, 0 reversals | extracted slice |
| Comparator offset sigma, worst corner and mode | at most 4 mV | 3.12 mV (ss_hot, fast) | extracted slice, 30 samples |
| Decision time at 12.5 mV, worst corner | at most 1.6 ns | 0.76 ns (ss_hot) | extracted slice |
| Power, fast mode, tt | at most 15 mW | 11.77 mW | extracted slice, encoder as transistors |
| Power, low-power mode, tt | at most 4.5 mW | 3.21 mW | extracted slice, encoder as transistors |
| No-missing-code yield, ss_cold and ss_hot | at least 99% | 100% | model, 2 draws each |
| INL agreement, model against transistors | at most 0.15 LSB | 0.060 LSB | model and extracted slice |
| SNDR near Nyquist (stretch) | at least 29 dB | 31.25 and 31.27 dB | model, 2 draws |
| SNDR near Nyquist, tt, fast mode (project row) | at least 29 dB | 33.6 dB on 64 samples at 121.1 MHz | extracted slice |
| Tap disturbance at the sampling edges (project row) | at most 10 mV | 5.1 mV | extracted slice |
| Supply drop at the worst slice, tt, fast mode (project row) | at most 5 mV | 2.8 mV on vdda, 0.5 mV on vssa | column strap estimates |
| Encoder setup and hold slack at 250 MHz | at least 0 ns | 0.554 and 0.066 ns | routed encoder |

The SNDR row runs a coherent record of 64 samples with 31 sine cycles, which costs half the 128-sample record with 61 cycles of `make sine`. The longer record reads 31.8 dB on the extracted slice, against 31.5 to 31.9 dB for an ideal 5-bit quantizer (doc/notes/tap-disturbance.md).

## Datasheet

doc/datasheet.md holds the ports, the operating conditions, every row of the specification with its figure, corner, source and run, the design figures that no row binds, and the typical curves. Rows not yet met or not yet built are listed with their reasons in `signoff/pending`.

## Model

The behavioural model in model/sesfla_model.py places transition k at ladder tap k plus the offset of slice k, adds the input-referred noise, lets each slice see vin through its preamplifier's rising or falling lag at the input's slope, and lets a latch left with too little overdrive resolve at random, which the majority filter bounds to 1 LSB. It gives yield, DNL, INL and SNDR.

Its parameters come from the model bench (model/model_bench.py), which simulates the extracted column at the corner that it runs at. In one ngspice session it bisects the 31 trip points of one mismatch draw together, reads gain and bandwidth from operating points and .ac, times the latch's regeneration, and in fast mode ramps the column at three slopes for the lag tables. A second session estimates the noise with .noise. The agreement bench (model/agreement_bench.py) sets a mismatch-free transistor ramp in four parts, run at once, against the model replaying the same input samples. Both run in CI. The model's figures are in the datasheet. doc/notes/model-first-runs.md and doc/notes/ci-budget.md record how the benches were brought to their present cost.

## Slice layout

![sesfla_slice layout](doc/sesfla_slice_layout.png)

The slice is 149.55 um wide and 20 um high (2991 um2), so that 31 slices abut in a column 620 um high. From left to right it holds the tap capacitor, the two shorting switches in their own well, the ladder segment, the load array, the input pair and its tail, the StrongARM latch with its tail below and its pfets in the well along the top, and the SR latch. q leaves on the right edge towards the encoder.

The slice holds three MIM capacitors (sky130_fd_pr__cap_mim_m3_2, metal 4 under metal 5):

- tap to vrefn, 57 x 17.5 um, at the left end, where no device lies under it
- vbl to vssa, 38.5 x 17.5 um, over the switches, the ladder and the loads
- vbp to vssa, 9.6 x 17.5 um, over the input pair and its tail

The tap capacitor's top plate drops beside the switches and reaches the ladder's top head on metal 2. The two bias top plates face each other across a gap between the loads and the pair, which carries the vssa and vbl straps and the drop from the vbp plate. Top plates keep 0.85 um from the top and bottom edges, so that the metal 5 of abutting slices stays apart. Bottom plates run to both edges, so that abutting slices join them into column straps.

The column's supplies and the tap capacitor's return run on metal 4 through the full height:

| Net | Strap | Width |
|---|---|---|
| vrefn | bottom plate of the tap capacitor | 60.49 um |
| vssa | bottom plate of the vbl capacitor and the strap beside it | 42.59 um |
| vssa | bottom plate of the vbp capacitor | 13.09 um |
| vdda | strap over the SR latch and the right end of the latch | 8 um |

The vssa and vdda straps meet their first metal rails through rows of stacked vias, and also through via3 rows on the 0.6 um metal 3 vdda and vssa lines. vrefn carries no slice current.

The loads are ten 1.41 um stripes across the cell in the order dummy, A B B A A B B A, dummy, and each side's four units turn at the heads. The input pair is drawn as two-finger units in ABBA order with a dummy finger at each end, whose gate and outer side sit on vssa. The ladder tap, vin, ck, vbp, vbl and lowpower run vertically on metal 3 at the same x on both edges, and tap at the top edge meets rlo of the slice above.

| Check | Result | Where |
|---|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 | signoff/slice.toml |
| LVS | 39 devices and 11 ports match | signoff/slice.toml |
| Wiring capacitance | 366 fF | extraction |
| Layout fault, missing load via | caught by LVS | signoff/slice.toml |

In signoff/slice.toml the decision row stays open until the bias generator and the clock driver are drawn, because its bench still runs them as schematics. The same row is met on the extracted slice in signoff/sesfla.toml, where undrawn blocks are simulated from their SPICE. The pair, tail, load, latch-input and capacitor sizes and the vdda strap width are variables at the top of layout/sesfla_slice.tcl.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification against the benches of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Beside it the machine provides ngspice 45, Icarus Verilog, Yosys with read_slang, the OpenROAD flow scripts in `$FLOW_HOME`, and the sky130A kit in `$PDK_ROOT`. Python 3 with pytest runs the short tests.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make ramp` | builds the encoder and runs the whole-converter ramp at typical in both modes, printing its codes |
| `make sine` | runs the whole converter on a full-scale sine near Nyquist at typical in fast mode, 128 samples, printing SNDR, SFDR, HD2, HD3 and the tap disturbance |
| `make check` | installs pytest, builds everything, runs the short tests, then `signoff run signoff/sesfla.toml` and `signoff run signoff/slice.toml` |
| `make layout` | draws the slice into build/layout/sesfla_slice.gds |
| `make signoff-slice` | draws the slice and runs `signoff run signoff/slice.toml` (DRC, LVS, extraction, decision time, the layout fault) |
| `make model` | runs the model bench at typical in fast mode on two mismatch draws, printing the model's parameters, yield, SNDR and DNL share |
| `make agreement` | runs the agreement bench, a mismatch-free transistor ramp in four parts against the model |
| `make plots` | draws the datasheet's curves into doc/plots/ from the runs of `make signoff` and `make sine` (SIGNOFF_RUN and SINE_RUN name other run folders) |

## CI and its cost

CI runs `bash .ci/run`, which checks the tools, calls `make check`, prints its wall time and the CPU time of every process that it started, and prints `signoff/pending`. The budget is 30 minutes on 8 cores and 180 CPU-minutes in all, so that CI also ends within two hours on a machine with 2 cores.

The clean-clone run of commit a56e190 beside the shared documents took 1641 s on 8 cores and 149.7 CPU-minutes, with nothing else running. `signoff run signoff/sesfla.toml` ended in SIGNOFF PASS, with the rows in 1102 s and the faults in 526 s, and signoff/slice.toml in SIGNOFF OPEN on its pending decision row. Tests and builds took under a minute.

Each time below is the wall time of one run in that CI run, from the first and last file times of its folder, while up to eight runs shared the cores. Every run is one ngspice process at a time, except the agreement bench, whose model run and four ramp parts run at once, and the flow, which uses 2 cores.

| Bench | Runs for rows | Runs for faults | Time a run | Process time in all |
|---|---|---|---|---|
| ramp | 8 | 0 | 407 s (396 to 446 s) | 3307 s |
| agreement | 1 | 0 | 509 s; model run 205 s, ramp parts 449 to 508 s | 2148 s |
| model | 10 | 8 (preamplifier fault) | 121 s median for rows (82 to 220 s), 126 s for the fault | 2494 s |
| power | 2 | 0 | 259 and 330 s | 589 s |
| offset | 120 | 0 | 4.1 s | 497 s |
| sine | 1 | 0 | 291 s | 291 s |
| late | 1 | 1 (binary fault) | 181 s and 107 s | 288 s |
| flow | 1 | 0 | 113 s on 2 cores | 226 s |
| decision | 2 | 2 (latch diode fault) | 2 s | 7 s |
| encoder, encoder_gates, reset | 1 each | 1 (majority fault) | under 1 s | 1 s |
| signoff/slice.toml: extraction, DRC, LVS, decision, layout fault | 1 | 1 | under 10 s each | about 20 s |

The sum, 9868 s or 164 minutes, is somewhat above the CPU time that `.ci/run` measured, because a run waits for a core part of the time when more than eight processes share the machine. doc/notes/ci-budget.md records how the benches were brought to this cost: the encoder as XSPICE logic in the long whole-converter runs, MIM decoupling in the slice, the model bench in one ngspice session with KLU, and KLU in the offset and late decks.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and the row beside it must fail on that copy.

| Patch | Slip | Row that catches it |
|---|---|---|
| preamp_diode_tail_size.patch | the vbp diode drawn at the preamplifier tail's size, so each tail carries 20 uA instead of 150 uA | yield (model) |
| latch_diode_tail_size.patch | the vbl diode drawn at the latch tail's size, so each latch runs on 20 uA | decision_time |
| encoder_no_majority.patch | the majority filter bypassed | encoder_bench |
| encoder_binary_before_register.patch | binary formed ahead of the Gray register | late_tap16 |
| load_via_missing.patch | one via of the load array left out of the drawn slice | LVS (signoff/slice.toml) |

With the preamplifier fault the model bench reads a preamplifier gain of 1.08 to 1.38 and an offset sigma of 8.2 to 13.6 mV in fast mode, against 5.8 to 7.2 and 2.7 to 3.2 mV without it, and a yield of 13.5 and 61.7% at ss_cold and 2.7 and 39.2% at ss_hot on the two draws (CI run of commit 9edf73e). In low-power mode the mirror shares its 20 uA among the big diode and three small ones, and the yield stays at 99.8 to 100%. The mismatch-free ramp at typical in fast mode still gives all 32 codes in order on that copy, so the ramp rows do not see the slip.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| rtl/ | the encoder, its synthesis script, and the writers of its SPICE and XSPICE views |
| layout/ | the Magic script of the slice, its make rules and its plot script |
| benches/ | ngspice decks and the benches' own scripts |
| model/ | the behavioural model and its command benches |
| flow/ | ORFS configuration, SDC and the flow script of the encoder |
| signoff/ | sesfla.toml, slice.toml, the copied limits, pending |
| tests/ | short tests of the project's own measurements, the encoder benches |
| doc/ | datasheet and its plot script, design review, design notes |

## Documents

- doc/design_review.rst holds the review of the plan, each case with its fix and the run that covers it.
- doc/notes/ holds one short note for each design failure met so far, with its cause and fix.
- doc/crossings.md records the runs at the crossings of the supply, temperature, process and resistor ranges.
