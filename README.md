# Sesfla

Sesfla is a 5-bit flash ADC hard macro in SKY130 for the equalizer front end of an optical-link receiver. It converts a single-ended input between 0.75 V and 1.55 V (1 LSB = 25 mV) at 250 MS/s, or at 62.5 MS/s when the static `lowpower` pin is high. Each of 31 comparator slices holds one segment of a res_high_po reference ladder, an lvt preamplifier, a StrongARM latch and an SR latch. A thermometer-to-Gray encoder on sky130_fd_sc_hd turns their outputs into a binary code, so that a bubble or a metastable slice costs at most one LSB.

The whole converter is hand-written SPICE on the kit's devices, with the encoder as synthesised sky130_fd_sc_hd cells simulated as the kit's transistors. The comparator slice is also drawn, by a Magic script from the kit's device generators, and every bench simulates its extracted netlist. The bias generator, the clock driver and the encoder are simulated from their SPICE.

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

## Datasheet

doc/datasheet.md holds the ports, the operating conditions, every row of the specification with its figure, corner, source and run, the design figures that no row binds, and the typical curves. Rows not yet met or not yet built are listed with their reasons in `signoff/pending`.

## Model

The behavioural model in model/sesfla_model.py places transition k at ladder tap k plus the offset of slice k, adds the input-referred noise, lets each slice see vin through its preamplifier's rising or falling lag at the input's slope, and lets a latch left with too little overdrive resolve at random, which the majority filter bounds to 1 LSB. It gives yield, DNL, INL and SNDR.

Its parameters come from the model bench (model/model_bench.py), which simulates the extracted column at the corner that it runs at. It bisects the 31 trip points of one mismatch draw together, reads gain, bandwidth and noise from operating points, .ac and .noise, times the latch's regeneration, and in fast mode ramps the column at three slopes for the lag tables. The agreement bench (model/agreement_bench.py) sets a mismatch-free transistor ramp in four parts against the model replaying the same input samples. Both run in CI. The model's figures are in the datasheet, and doc/notes/model-first-runs.md records how the benches were brought to their present cost.

## Slice layout

![sesfla_slice layout](doc/sesfla_slice_layout.png)

The slice is 84.75 um wide and 20 um high (1695 um2), so that 31 slices abut in a column 620 um high. From left to right it holds the two shorting switches in their own well, the ladder segment, the load array, the input pair and its tail, the StrongARM latch with its tail below and its pfets in the well along the top, and the SR latch. q leaves on the right edge towards the encoder.

The bias line decoupling is two MIM capacitors (sky130_fd_pr__cap_mim_m3_2, metal 4 under metal 5) over the devices, with their bottom plates on vssa:

- vbl, 38.5 x 17.5 um, over the switches, the ladder and the loads
- vbp, 9.6 x 17.5 um, over the input pair and its tail

The two top plates face each other across a gap between the loads and the pair, which carries the vssa and vbl straps and the drop from the vbp plate. Metal 4 and metal 5 keep 0.85 um from the top and bottom edges, so that abutting slices stay apart on both layers.

The loads are ten 1.41 um stripes across the cell in the order dummy, A B B A A B B A, dummy, and each side's four units turn at the heads. The input pair is drawn as two-finger units in ABBA order with a dummy finger at each end, whose gate and outer side sit on vssa. The ladder tap, vin, ck, vbp, vbl, lowpower, vdda and vssa run vertically on metal 3 at the same x on both edges, and tap at the top edge meets rlo of the slice above.

| Check | Result | Where |
|---|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 | signoff/slice.toml |
| LVS | 38 devices and 10 ports match | signoff/slice.toml |
| Wiring capacitance | 247 fF | extraction |
| Layout fault, missing load via | caught by LVS | signoff/slice.toml |

In signoff/slice.toml the decision row stays open until the bias generator and the clock driver are drawn, because its bench still runs them as schematics. The same row is met on the extracted slice in signoff/sesfla.toml, where undrawn blocks are simulated from their SPICE. The pair, tail, load, latch-input and capacitor sizes are variables at the top of layout/sesfla_slice.tcl.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification against the benches of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Beside it the machine provides ngspice 45, Icarus Verilog, Yosys with read_slang, the OpenROAD flow scripts in `$FLOW_HOME`, and the sky130A kit in `$PDK_ROOT`. Python 3 with pytest runs the short tests.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make ramp` | builds the encoder and runs the whole-converter ramp at typical in both modes, printing its codes |
| `make sine` | runs the whole converter on a full-scale sine near Nyquist at typical in fast mode, printing SNDR, SFDR, HD2 and HD3 |
| `make check` | installs pytest, builds everything, runs the short tests, then `signoff run signoff/sesfla.toml` and `signoff run signoff/slice.toml` |
| `make layout` | draws the slice into build/layout/sesfla_slice.gds |
| `make signoff-slice` | draws the slice and runs `signoff run signoff/slice.toml` (DRC, LVS, extraction, decision time, the layout fault) |
| `make model` | runs the model bench at typical in fast mode on two mismatch draws, printing the model's parameters, yield, SNDR and DNL share |
| `make agreement` | runs the agreement bench, a mismatch-free transistor ramp in four parts against the model |
| `make plots` | draws the datasheet's curves into doc/plots/ from the runs of `make signoff` and `make sine` (SIGNOFF_RUN and SINE_RUN name other run folders) |

CI runs `bash .ci/run`, which checks the tools, calls `make check` and prints `signoff/pending`. A clean-clone run of `.ci/run` beside the shared documents took 4533 s on 8 cores (commit 0c8a9b5) with nothing else running, well over the 30 minute aim. `signoff run signoff/sesfla.toml` ended in SIGNOFF PASS, and signoff/slice.toml in SIGNOFF OPEN on its pending decision row. The time goes to three parts:

- The rows took 2712 s. The eight whole-converter ramps run side by side first, at about 2.4 GB each, for up to 20 minutes. The ten model runs, the power runs and the agreement bench follow, and the agreement bench, whose four ramp parts run two at a time to stay within memory, ends the phase.
- The faults took 1802 s, nearly all of it the preamplifier fault, whose yield row needs eight model runs. signoff ran them two at a time.
- Tests, builds and signoff/slice.toml take about a minute.

The model benches run their decks in turn to keep memory within the machine (doc/notes/ci-out-of-memory.md), which costs CI time. A cheaper offset search in the model bench would shorten both the rows and the faults, and it is not done yet.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and the row beside it must fail on that copy.

| Patch | Slip | Row that catches it |
|---|---|---|
| preamp_diode_tail_size.patch | the vbp diode drawn at the preamplifier tail's size, so each tail carries 20 uA instead of 150 uA | yield (model) |
| latch_diode_tail_size.patch | the vbl diode drawn at the latch tail's size, so each latch runs on 20 uA | decision_time |
| encoder_no_majority.patch | the majority filter bypassed | encoder_bench |
| encoder_binary_before_register.patch | binary formed ahead of the Gray register | late_tap16 |
| load_via_missing.patch | one via of the load array left out of the drawn slice | LVS (signoff/slice.toml) |

With the preamplifier fault the model bench reads a preamplifier gain of 1.27 to 1.38 instead of 6.7 to 7.1 and an offset sigma of 8.4 to 8.8 mV instead of 2.2 to 3.0 mV at ss_cold in fast mode, and a yield of 48.8 and 56% on the two draws, and a yield of 4.4 and 7.2% at ss_hot in fast mode (`signoff sim signoff/sesfla.toml model --corner ss_cold,ss_hot --at lowpower=0 --samples 2` on a patched copy). In low-power mode the mirror shares its 20 uA among the big diode and three small ones, and the yield stays at 100% at ss_cold and ss_hot. The mismatch-free ramp at typical in fast mode still gives all 32 codes in order on that copy, so the ramp rows do not see the slip.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| rtl/ | the encoder, its synthesis script and its SPICE writer |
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
