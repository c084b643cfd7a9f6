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
| sesfla_bias | spice/sesfla_bias.spice | iref mirror into vbp and vbl, x4 switched by lowpower, MOS decoupling |
| sesfla_clkdrv | spice/sesfla_clkdrv.spice | tapered inverter chain to the 31 latch clocks |
| sesfla_encoder | rtl/sesfla_encoder.sv | therm register, majority filter, Gray register, binary, code register |
| sesfla_adc | spice/sesfla_adc.spice | the column, ladder top segment, bias, clock driver, encoder, wire estimates |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | in | analog input, 0.75 to 1.55 V, driven from 50 ohm |
| vrefp, vrefn | in | ladder ends, 1.55 V and 0.75 V from bench references |
| iref | in | 20 uA bias reference current, sunk by the bias generator |
| clk | in | sample clock, rising edge samples |
| lowpower | in | static mode pin, high selects 62.5 MS/s |
| rst_n | in | synchronous active-low reset of the encoder |
| code[4:0] | out | binary code, registered, valid 3 cycles after the sampling edge |
| vdda, vssa | supply | slices, bias generator, clock driver |
| vddd, vssd | supply | encoder |

## Results

The comparator slice in every bench is the netlist that signoff extracts from the drawn slice (capacitance only). The bias generator, the clock driver and the encoder are simulated from their SPICE, the encoder as synthesised kit cells. The extracted figures come from the runs named beside them. The schematic figures are those of the previous slice (pair 40/0.5 um, wire estimates, decoupling in the bias generator), from the CI run of commit 71dab5f, and are kept for comparison. No mismatch is simulated unless samples are given.

| Row | Limit | Extracted slice | Schematic | Where |
|---|---|---|---|---|
| Ramp, typical: missing codes | 0 | 0 | 0 | ramp, tt, both modes |
| Ramp, typical: codes out of order | 0 | 0 | 0 | ramp, tt, both modes |
| Ramp, every corner: missing codes | 0 | 0 | 0 | ramp, tt, ss_cold, ss_hot, ff_cold, both modes |
| Ramp, every corner: codes out of order | 0 | 0 | 0 | ramp, tt, ss_cold, ss_hot, ff_cold, both modes |
| Comparator offset sigma | 4.0 mV | 2.92 mV (ss_cold, low power) | 2.21 mV | offset, worst of ss_cold and ss_hot and both modes, sigma of 30 samples |
| Offset sigma at the far end (project row) | 4.0 mV | 2.23 mV (ss_cold, fast) | not run | offset, as above |
| Decision time at 12.5 mV | 1.6 ns | 0.74 ns | 0.53 ns | decision, ss_hot, fast mode, worse end of the column |
| vbl kick at the far end (project row, budget) | 10 mV | 8.5 mV | not run | decision, ss_hot, fast mode |
| Power, fast mode | 15 mW | 11.77 mW | 11.71 mW | power, tt |
| Power, low-power mode | 4.5 mW | 3.21 mW | 3.21 mW | power, tt |
| No-missing-code yield | 99% | 100% (model, ss_cold and ss_hot, both modes, two draws) | | model bench, model/model.toml |
| INL agreement, model against transistors | 0.15 LSB | 0.062 LSB | | agreement bench, model/model.toml, tt |
| Encoder bench failures | 0 | 0 | 0 | encoder (Icarus, RTL) |
| Encoder bench failures on the synthesised gates (project row) | 0 | 0 | not run | encoder_gates (Icarus, gate-level netlist with the kit's cell models) |
| Encoder outputs unknown after reset | 0 | 0 | 0 | reset (Icarus, RTL) |
| Encoder setup slack at 250 MHz | 0 ns | 0.554 ns | 0.554 ns | flow, worst of slow and fast |
| Encoder hold slack | 0 ns | 0.066 ns | 0.066 ns | flow, worst of slow and fast |
| Encoder routing violations | 0 | 0 | 0 | flow |
| Codes off by more than 1 LSB with tap 16 resolving late (project row) | 0 | 0 | 0 | late, tt, gates as transistors |

The extracted figures of the rows come from the clean-clone CI run of commit 25523b2 (`signoff run signoff/sesfla.toml`), and agree with `signoff sim signoff/sesfla.toml offset --corner ss_hot,ss_cold`, the same for decision, and `signoff sim signoff/sesfla.toml power --corner tt`. The encoder rows read the same as before, since the encoder did not change. The crossing runs are in doc/crossings.md.

The design figures that no row binds:

| Figure | Value | Where |
|---|---|---|
| SNDR near Nyquist, 119.1 MHz, 128 samples, fast mode | 24.4 dB extracted; 24.3 dB schematic (pair 28/0.35, latch input 8/0.3, no wire estimates); 20.6 dB with the pair 40/0.5 | sine, tt (`make sine`); doc/notes/extracted-preamp-slower.md |
| Preamplifier lag after a 200 mV step, rising and falling | 80 and 180 ps extracted, 53 and 114 ps schematic | preamp_step, tt, fast mode |
| Preamplifier 10 to 90% rise after the step | 286 ps extracted, 125 ps schematic | preamp_step, tt, fast mode |
| vbl kick at a clock edge, near and far end | 8.9 and 9.1 mV (extracted) | decision, tt, fast mode |
| Decision time at 12.5 mV, typical | 0.53 ns (extracted) | decision, tt, fast mode |
| Clock edge, 10 to 90% at the far slice | 94 ps | clkdrv, tt |
| Clock skew along the column | 16 ps | clkdrv, tt |
| Wake-up after power-up, bias lines within 1% | 1.59 us (fast), 1.17 us (low power) | bias, tt |
| Mode change, bias lines within 1% | 0.31 us (to low power), 0.62 us (to fast) | bias, tt |
| Latency, sampling edge to code | 3 clock cycles | encoder |

Rows not yet met or not yet built are listed with their reasons in `signoff/pending`.

## Model

The behavioural model in model/sesfla_model.py places transition k at ladder tap k plus the offset of slice k, adds the input-referred noise, lets each slice see vin through its preamplifier's rising or falling lag at the input's slope, and lets a latch left with too little overdrive resolve at random, which the majority filter bounds to 1 LSB. It gives yield, DNL, INL and SNDR. Its parameters come from the model bench, which simulates the extracted column at the corner it runs at. Both model benches run from model/model.toml and not yet in CI, because the model rows need twelve runs of about 23 minutes. Their first runs are in doc/notes/model-first-runs.md.

| Figure (model, typical, fast mode) | Value | Where |
|---|---|---|
| SNDR near Nyquist, stretch row 29 dB | 23.0 and 23.1 dB on two draws, 22.7 to 23.0 dB mismatch-free | `make model`, `make agreement` |
| Instances with every DNL within 0.5 LSB, stretch row 50% | 91.2 and 99.7% | `make model` |
| Input-referred noise, estimate from .noise | 0.29 mV rms | `make model` |
| Regeneration time constant | 33 to 36 ps | `make model` |

## Slice layout

![sesfla_slice layout](doc/sesfla_slice_layout.png)

The slice is 98.26 um wide and 20 um high (1965 um2), so that 31 slices abut in a column 620 um high. From left to right it holds the two shorting switches in their own well, the ladder segment, the load array, the input pair with the vbp decoupling under it and its tail, the StrongARM latch with its tail below and its pfets in the well along the top, the SR latch and the vbl decoupling. q leaves on the right edge towards the encoder.

The loads are ten 1.41 um stripes across the cell in the order dummy, A B B A A B B A, dummy, and each side's four units turn at the heads. The input pair is drawn as two-finger units in ABBA order with a dummy finger at each end, whose gate and outer side sit on vssa. The ladder tap, vin, ck, vbp, vbl, lowpower, vdda and vssa run vertically on metal 3 at the same x on both edges, and tap at the top edge meets rlo of the slice above.

| Check | Result | Where |
|---|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 | signoff/slice.toml |
| LVS | 38 devices and 10 ports match | signoff/slice.toml |
| Wiring capacitance | 175 fF | extraction |
| Layout fault, missing load via | caught by LVS | signoff/slice.toml |

In signoff/slice.toml the decision row stays open until the bias generator and the clock driver are drawn, because its bench still runs them as schematics. The same row is met on the extracted slice in signoff/sesfla.toml, where undrawn blocks are simulated from their SPICE. The pair, tail, load and latch-input sizes are variables at the top of layout/sesfla_slice.tcl.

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

CI runs `bash .ci/run`, which checks the tools, calls `make check` and prints `signoff/pending`. A clean-clone run of `.ci/run` beside the shared documents took 1474 s on 8 cores (commit 1223cff) with nothing else running, within the 30 minute aim. Almost all of it is `signoff run signoff/sesfla.toml`: its rows took 1302 s, set by the eight whole-converter ramps, which run side by side at about 2.4 GB each on the extracted slice, and the three circuit and logic faults took 155 s. The power runs follow the ramps. signoff/slice.toml takes under a minute. The rows' figures above come from the run of commit 25523b2 and read the same in the later runs. The model benches are not in CI yet.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| rtl/ | the encoder, its synthesis script and its SPICE writer |
| layout/ | the Magic script of the slice, its make rules and its plot script |
| benches/ | ngspice decks and the benches' own scripts |
| model/ | the behavioural model, its command benches and their configuration |
| flow/ | ORFS configuration, SDC and the flow script of the encoder |
| signoff/ | sesfla.toml, slice.toml, the copied limits, pending |
| tests/ | short tests of the project's own measurements, the encoder benches |
| doc/ | design review, design notes |

## Documents

- doc/design_review.rst holds the review of the plan, each case with its fix and the run that covers it.
- doc/notes/ holds one short note for each design failure met so far, with its cause and fix.
- doc/crossings.md records the runs at the crossings of the supply, temperature, process and resistor ranges.
