# Sesfla

Sesfla is a 5-bit flash ADC hard macro in SKY130 for the equalizer front end of an optical-link receiver. It converts a single-ended input between 0.75 V and 1.55 V (1 LSB = 25 mV) at 250 MS/s, or at 62.5 MS/s when the static `lowpower` pin is high. Each of 31 comparator slices holds one segment of a res_high_po reference ladder, an lvt preamplifier, a StrongARM latch and an SR latch. A thermometer-to-Gray encoder on sky130_fd_sc_hd turns their outputs into a binary code, so that a bubble or a metastable slice costs at most one LSB.

The analog blocks are hand-written SPICE on the kit's devices. The encoder is synthesised onto sky130_fd_sc_hd. The power and late benches simulate its cells as the kit's transistors, and the long whole-converter runs (ramp, agreement, sine) simulate the same gate-level netlist as XSPICE logic (rtl/netlist_to_xspice.py). The comparator slice, the bias generator, the clock driver and the column that joins them are drawn by Magic scripts from the kit's device generators. Every bench of signoff/sesfla.toml simulates the extracted slice, bias generator and clock driver inside the column's SPICE, and signoff/column.toml runs the whole-converter ramp on the extracted column. The column and the routed encoder are drawn as one cell, sesfla_adc, with a LEF abstract, a Liberty timing view and a behavioural SystemVerilog view (signoff/macro.toml and views.toml).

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
| sesfla_column | spice/sesfla_column.spice | 31 slices, ladder segment 32, bias generator, clock driver, the column's wire and strap estimates |
| sesfla_adc | spice/sesfla_adc.spice, layout/sesfla_adc.tcl | the column, the encoder, the thermometer wires between them, drawn as one cell |

## Main results

The figures come from the clean-clone CI run of commit 800890e. The datasheet holds every row, with its corners and modes. "Extracted blocks" are the slice, the bias generator and the clock driver as extracted from their layouts, with their parallel fingers merged, joined by the column's SPICE.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Ramp at tt, ss_cold, ss_hot and ff_cold, both modes | 32 codes in order | 0 missing, 0 reversals | extracted blocks |
| Ramp at tt, fast mode, on the drawn column | 32 codes in order | 0 missing, 0 reversals | extracted column |
| Comparator offset sigma, worst corner and mode | at most 4 mV | 2.73 mV (ss_cold, fast) | extracted blocks, 30 samples |
| Decision time at 12.5 mV, worst corner | at most 1.6 ns | 0.76 ns (ss_hot) | extracted blocks |
| Power, fast mode, tt | at most 15 mW | 11.77 mW | extracted blocks, encoder as synthesised gates without its clock tree, hold buffers or routed wiring |
| Power, low-power mode, tt | at most 4.5 mW | 3.11 mW | extracted blocks, encoder as synthesised gates without its clock tree, hold buffers or routed wiring |
| No-missing-code yield, ss_cold and ss_hot | at least 99% | 100% | model, 2 draws each |
| INL agreement, model against transistors | at most 0.15 LSB | 0 LSB | model and extracted blocks |
| SNDR near Nyquist (stretch) | at least 29 dB | 31.37 and 31.32 dB | model, 2 draws |
| SNDR near Nyquist, tt, fast mode (project row) | at least 29 dB | 32.27 dB on 64 samples at 121.1 MHz | extracted blocks |
| Tap disturbance at the sampling edges (project row) | at most 10 mV | 5.1 mV | extracted blocks |
| Supply drop at the worst slice, tt, fast mode (project row) | at most 5 mV | 2.8 mV on vdda | column strap estimates |
| Encoder setup and hold slack at 250 MHz | at least 0 ns | 0.350 and 0.053 ns | routed encoder |
| Codes at the 32 code centres, tt, fast mode (project row) | all right | 0 wrong | extracted macro |

The drawn cells' own rows (decision time with all three drawn, the bias generator's tail current, the clock edge and skew) are under Layout. The SNDR row runs a coherent record of 64 samples with 31 sine cycles, which costs half the 128-sample record with 61 cycles of `make sine`. The longer record read 31.9 dB on the extracted blocks on commit 167b5c0, with their fingers extracted one by one, against 31.5 to 31.9 dB for an ideal 5-bit quantizer (doc/notes/tap-disturbance.md).

## Sesfla6

Sesfla6 is the family's 6-bit converter: the same input range, rates, supply and temperature range as Sesfla, 1 LSB = 12.5 mV, and a foreground offset calibration. Each of its 63 slices carries a calibration switch and a 6-bit current trim, and the logic trims all 63 in parallel after reset or on request and then converts. With the offsets trimmed, the pairs no longer need the area that the offset row asked of the 5-bit slice, and the plan was for 63 slices to fit in about the power of 31. The runs below fall short of that. Sesfla6 is built as schematics with its logic synthesised and routed. It has no layout yet, and its rows are the project's own (signoff/sesfla6.toml and signoff/sesfla6_converter.toml), none of them locked.

```
 vrefp ─R64─┬─ tap63 ───────────────────┐
            ...                         │ sesfla6_slice x63                          q[62:0]
 vrefn ─────┴─ (tap k in slice k)       ├─ calibration switch ─ preamp ─ StrongARM ─ SR ──► sesfla6_logic ─► code[5:0], ready
                      vin ─50 ohm───────┘          ▲            ▲ trim[k][5:0]   ▲ vbl, ck     │  encoder (majority, Gray, binary)
                                                   │ calen      └────────────────┼─────────────┤  calibration (63 searches in parallel)
                                             sesfla_bias ◄─ iref, lowpower       │             │
 clk ──────────────────────────────────────── sesfla6_clkdrv (63 latch clocks) ──┘ ◄─ clk, rst_n, cal, lowpower
```

| Block | File | Contents |
|---|---|---|
| sesfla6_slice | spice/sesfla6_slice.spice | ladder segment, tap capacitor, break-before-make calibration switch, lvt preamplifier with a 6-bit steering trim, StrongARM latch with buffered outputs, NOR SR latch |
| sesfla_bias | spice/sesfla_bias.spice | the 5-bit bias generator, unchanged: 63 tails change only its lines' charging time |
| sesfla6_clkdrv | spice/sesfla6_clkdrv.spice | the 5-bit driver with every stage doubled, into two columns of latch clocks |
| sesfla6_logic | rtl/sesfla6_logic.sv | rtl/sesfla_encoder.sv at BITS = 6 and the calibration, routed by the stock flow at 4 ns (flow/sesfla6/) |
| sesfla6_adc | spice/sesfla6_adc.spice, written by spice/sesfla6_adc.py | two columns of 32 positions facing the logic, ladder up the left and down the right, with wire estimates for that floorplan |

### Calibration and its sequence

A calibration starts at the release of rst_n or at a rising edge of cal, taken through two flip-flops, so that cal held high starts exactly one. calen then puts each slice's own tap on both gates of its pair. After 32 cycles for the switches and trims to settle, the logic sets the six trim bits of all 63 slices by successive approximation from the sign bit down, 7 cycles a bit, and keeps a bit when at least three of the slice's five decisions on it are high. These are read from the registered therm bits ahead of the majority filter. calen falls 74 cycles after it rose and ready rises 4 cycles later. code stays 0 while ready is low. A change of lowpower drops ready, since the offsets and the trim step differ between the modes, and the host starts a new calibration with cal.

The trim is offset binary: code c moves the trip point by about c - 31.5 steps, so code 32 is half a step up and the search's first trial is the sign. A search that keeps the highest code below the tap leaves every slice up to a step low, so a half-unit cell in the slice lowers the trip point by half a step while calen is high and gives it back afterwards. The residue after calibration then centres on the tap.

The 32 cycles cover the switches and trims, not the bias lines. The host must wait for the lines to come within 1% of their settled values, and the ladder within 1/16 LSB, before it releases rst_n or raises cal:

| Event | Wait at typical | Source |
|---|---|---|
| power-up, fast mode | 4.90 us | benches/sesfla6_bias.sp on the schematic, `signoff sim signoff/sesfla6_converter.toml sesfla6_bias --corner tt --at lowpower=0,1` on commit e4ce90e |
| power-up, low-power mode | 3.87 us | same |
| lowpower from fast to low power | 0.73 us | same |
| lowpower from low power to fast | 1.53 us | same |

### Results at typical

The slice's rows come from `signoff run signoff/sesfla6.toml` on commit cb90176 (schematic, worst of ss_cold and ss_hot in both modes, sigmas of 30 samples). The converter's rows come from one run of its bench at typical in each mode on the same commit, `signoff sim signoff/sesfla6_converter.toml converter --corner tt` with the SNDR record in fast mode and the short record in low power. The converter bench starts from the operating point, with the bias lines settled, and then releases rst_n, so it does not see the wake-up wait. Every figure is from the schematic.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Code centres after calibration, tt, fast mode | 64 codes in order | 0 missing, 0 reversals, every centre on its own code | converter bench |
| Code centres after calibration, tt, low-power mode | 64 codes in order | 0 missing, 0 reversals, every centre on its own code | converter bench |
| Clock edges from the release of rst_n to ready | at most 256 | 81 in both modes | converter bench (the logic bench counts 80, from the first edge that samples the release) |
| SNDR near Nyquist, 64 samples at 121.1 MHz, tt, fast mode | at least 35 dB | 34.62 dB (HD2 -44.5 dBc, HD3 -38.9 dBc) | converter bench |
| Tap disturbance at the sampling edges, any of the 63 taps | at most 5 mV | 2.70 mV (tap 10) | converter bench |
| Power after ready, fast mode, ladder excluded | at most 15 mW | 21.74 mW: 15.86 mW analog and 5.88 mW logic | converter bench (vdda) and logic_flow bench (routed logic, typical Liberty) |
| Power after ready, low-power mode, ladder excluded | at most 4.5 mW | 5.69 mW: 4.22 mW analog and 1.47 mW logic | same |
| Input pole from 50 ohm | at least 1.5 GHz | 892 MHz at tt (2.79 pF), 865 MHz at ss_hot | sesfla6_vin_pole bench |
| Untrimmed offset sigma, tap 1 | at most 5 mV | 4.53 mV | slice fixture |
| Trim range less two steps less the offset, every sample | at least 0 | 17.6 mV | slice fixture |
| Offset sigma after calibration | at most 1.5 mV | 0.35 mV | slice fixture, the search in the deck |
| Trim step, both directions | 0.5 to 1.6 mV | 0.76 to 1.20 mV, monotonic, carries within 0.20 step | slice fixture |
| Preamplifier IR drop with the trim at full range | at most 0.45 V | 0.439 V | slice fixture |
| Trip point after a run of opposite decisions | within 0.25 step | 0.106 step | slice fixture |
| Decision time at 6.25 mV, fast mode | at most 1.6 ns | 0.66 ns | slice fixture |
| Input-referred noise | at most 0.7 mV | 0.674 mV | slice fixture, .noise |
| Clock edge and skew at the far slices, tt | 100 ps and 20 ps | 91.1 ps and 12.6 ps | clock driver bench |
| Logic setup and hold slack at 250 MHz, slow and fast | at least 0 ns | 0.127 and 0.058 ns, no route violation | stock flow |
| Logic bench, reset test, gate-level bench | no failure | 0, 0 and 0 | Icarus |


### Rows and where they run

signoff/sesfla6.toml runs in CI. It holds the slice's rows on the fixture at ss_cold and ss_hot in both modes (untrimmed offset and its margin to the trim range, trim step up and down, monotonicity and carries, offset after calibration with the deck's own copy of the search, IR drop and the trimmed side's margin at tap 63, memory after runs of low and high decisions, decision time at 6.25 mV, input noise, the switch's pole), the logic's rows (bench and reset test on RTL and gates, flow slack and violations, power after ready) and the clock driver's edge and skew and the input pole at typical, with two planted faults.

signoff/sesfla6_converter.toml holds the calibrated converter and the other runs of the whole converter, each of which needs about 4.3 GB and, for the calibrated run, about 40 CPU-minutes (10.2 CPU-s a clock cycle in fast mode and 11.5 in low power, measured on the runs above). They do not fit CI beside the 5-bit product, so `make sesfla6-converter` runs this configuration and `make sesfla6-corners` runs its converter bench at ss_cold, ss_hot and ff_cold in both modes. signoff/pending lists both.

`make sesfla6-corners` has not yet run in full. The runs made so far:

| Corner and mode | Commit | Codes at the centres | Ready | Other figures |
|---|---|---|---|---|
| tt, fast | cb90176 | 64 in order | 81 | as above |
| tt, low power | cb90176 | 64 in order | 81 | as above |
| ss_cold, fast | cb90176 | codes 13 to 18 read one low, code 18 missing | 81 | 16-sample SNDR 13.8 dB, analog power 13.2 mW (doc/notes/sesfla6-ss-cold.md) |
| ss_hot and ff_cold, fast; ss_cold, ss_hot and ff_cold, low power | | not run | | each run needs 4.3 GB and about 40 CPU-minutes, and five at once exhausted the machine's memory (doc/notes/sesfla6-converter-memory.md) |

### Known misses

- The input pole is 892 MHz at typical against 1.5 GHz, since each slice's calibration switch and pair load vin with 35 to 39 fF against about 20 fF. Sizing the switch and the pair cannot close it (doc/notes/sesfla6-input-load.md), and a different input structure is needed.
- The routed logic takes 5.88 mW after ready in fast mode against the 1.3 mW of the power budget, so the converter draws 21.7 mW against 15 mW. The analog part alone is 15.86 mW, also above 15 mW (doc/notes/sesfla6-logic-power.md).
- SNDR near Nyquist is 34.62 dB against 35 dB. The third harmonic comes from an aperture delay that is about 34 ps longer at the ends of the ladder than in its middle, whose cause is open (doc/notes/sesfla6-sndr.md).
- At ss_cold in fast mode six neighbouring code centres read one code low and one code is missing, cause open (doc/notes/sesfla6-ss-cold.md).
- Nothing of Sesfla6 is drawn yet.

signoff/pending lists each of these with its reason.

## Datasheet

doc/datasheet.md holds the ports, the operating conditions, every row of the specification with its figure, corner, source and run, the design figures that no row binds, and the typical curves. Rows not yet met or not yet built are listed with their reasons in `signoff/pending`.

## Model

The behavioural model in model/sesfla_model.py places transition k at ladder tap k plus the offset of slice k, adds the input-referred noise, lets each slice see vin through its preamplifier's rising or falling lag at the input's slope, and lets a latch left with too little overdrive resolve at random, which the majority filter bounds to 1 LSB. It gives yield, DNL, INL and SNDR.

Its parameters come from the model bench (model/model_bench.py), which simulates the column of extracted blocks at the corner that it runs at. In one ngspice session it bisects the 31 trip points of one mismatch draw together, reads gain and bandwidth from operating points and .ac, times the latch's regeneration, and in fast mode ramps the column at three slopes for the lag tables. A second session estimates the noise with .noise. The agreement bench (model/agreement_bench.py) sets a mismatch-free transistor ramp in four parts, run at once, against the model replaying the same input samples. Both run in CI. The model's figures are in the datasheet. doc/notes/model-first-runs.md and doc/notes/ci-budget.md record how the benches were brought to their present cost.

## Layout

The slice, the bias generator, the clock driver and the column are each drawn by one Magic script in layout/, from the kit's device generators and the drawing helpers in layout/draw.tcl. `make layout` writes them to build/layout/, and `make layout-plot` redraws the PNGs below from those files. The macro's script places the column and the routed encoder in one cell (`make macro`).

Each drawn cell has a configuration of its own, which checks it with both DRC decks and LVS and holds its rows on the extracted netlist. The figures come from the CI run of commit 800890e:

| Cell | Configuration | DRC, KLayout and Magic | LVS | Row |
|---|---|---|---|---|
| sesfla_slice | signoff/slice.toml | 0 | 39 devices, 11 ports | decision time, 0.78 ns at ss_hot with the drawn bias generator and clock driver |
| sesfla_bias | signoff/bias.toml | 0 | 24 devices, 6 ports | tail at slice 16 within 10% of 150 and 37.5 uA, worst -4.8% (ss_cold, fast) |
| sesfla_clkdrv | signoff/clkdrv.toml | 0 | 8 devices, 4 ports | far-slice edge 90.7 ps (at most 100), skew 11.7 ps (at most 20), tt, fast mode |
| sesfla_column | signoff/column.toml | 0 | 1243 devices, 39 ports | ramp at tt in fast mode, all 32 codes in order |
| sesfla_adc | signoff/macro.toml | 0 | 3890 devices, 16 ports | the 32 code centres at tt in fast mode, 0 wrong |

### Slice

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

Its extracted netlist holds 366 fF of wiring. The pair, tail, load, latch-input and capacitor sizes and the vdda strap width are variables at the top of layout/sesfla_slice.tcl.

### Bias generator

![sesfla_bias layout](doc/sesfla_bias_layout.png)

The bias generator is 65.2 um wide and 16.8 um high (1095 um2). Every unit is one finger on its own diffusion at one pitch, and each row ends in dummies tied to its rail:

- along vssa, from the left: the vbl switch, the vbl diode among its three switched units, the reference row, the vbp diode among its three switched units, and the vbp switch
- the reference row is a dummy, four iref units with the copy at the centre, and a dummy
- the vbp row is the vbl row's mirror image, so the two sit symmetric about the reference
- along vdda: the pfet diode over the copy, with the four vbp sources and the four vbl sources interleaved about it

The two lowpower switches are ten 4 um fingers each, so they drop under 0.5 mV (doc/notes/bias-lowpower-switch.md). vbp, vbl and lowpower leave on metal 3 at the top edge and iref at the bottom edge. vssa and vdda run on metal 4 straps at the two ends.

### Clock driver

![sesfla_clkdrv layout](doc/sesfla_clkdrv_layout.png)

The clock driver is 20.04 um wide and 27.15 um high (544 um2), one row a stage with stage 4 at the top beside the ck port. The nfets sit on the left and the pfets on the right in one n-well, and a metal 1 spine between them takes each stage's output to the next stage's gates. At l = 0.15 the generator contacts each gate at one end only, so every device is split into fingers of about 4 um.

| Stage | nfet | pfet |
|---|---|---|
| 1 | 0.8 um | 2 um |
| 2 | 3 um | 8 um, 2 fingers |
| 3 | 9 um, 2 fingers | 26 um, 8 fingers |
| 4 | 32 um, 8 fingers | 96 um, 24 fingers |

clk enters on metal 3 at the bottom edge and ck leaves on metal 3 at the top edge. vssa and vdda run on metal 4 over the two halves.

### Column

![sesfla_column layout](doc/sesfla_column_layout.png)

The column is 149.55 um wide and 669.15 um high (100,071 um2), the macro's analog part. From the bottom it holds:

- a 30 um band with the bias generator at the left and the clock driver at the right, whose ck port sits under slice 1's ck strap
- a 9 um channel, where short metal 2 and metal 3 wires take vbp, vbl and lowpower to slice 1's straps, and slice 1's rlo meets vrefn
- the 31 slices, abutted on the 20 um pitch
- segment 32 in a 10 um band at the top, drawn like a slice's segment, its upper head on vrefp

vdda reaches the bottom edge on a metal 5 feed over the clock driver, vssa on a 49 um metal 4 feed, and vrefn on a 7.5 um metal 4 feed left of the bias generator. The vdda and vssa straps also run out to the top edge, so that the macro can feed them from both ends.

| Port | Edge | Metal |
|---|---|---|
| vin, iref, clk, lowpower | bottom | 3 |
| vrefn, vdda, vssa | bottom | 4 |
| vrefp | top | 3 |
| therm0 to therm30, slice k's q as therm(k-1) | right | 2 |

### Macro

![sesfla_adc layout](doc/sesfla_adc_layout.png)

The macro sesfla_adc is one drawn cell of 198.85 um x 669.15 um (133,060 um2). layout/sesfla_adc.tcl places the drawn column at the origin and the encoder's routed GDS 1 um to its right, where each therm pin on the encoder's left edge faces the q port of its slice. It draws a straight stub for each of the 31 therm wires, one for clk from the column's bottom pin to the encoder's clock pin, and the encoder's rightmost vddd and vssd stripes down to the bottom edge, and labels every port at the macro's edge. No router is used. The script stops where a therm pin no longer faces its slice.

The slices' substrate taps and the encoder's tap cells meet in the p-substrate. The script draws the kit's substrate marker over the encoder, so vssd extracts as a net of its own and LVS matches each ground to its port, and the datasheet asks that both grounds be held at one potential. doc/notes/macro-assembly.md records why the schematic could not join them instead.

signoff/macro.toml holds the macro to both DRC decks, to LVS against the column's netlist joined with the encoder's gate-level netlist from the flow (spice/drawn_adc.py), to extraction and to the LEF check. Its one row runs the extracted macro alone: vin from 50 ohm at the centre of each of the 32 codes at typical in fast mode, every code read at the code pins three cycles later, so the therm stubs, the encoder's own transistors and the clk stub are all in the path. The macro's extraction drops couplings under 0.01 fF, most of them zero-valued ones between the encoder's nets.

| Check | Result, signoff/macro.toml in the CI run of commit 800890e |
|---|---|
| DRC, KLayout and Magic | 0 |
| LVS | 3890 devices, 16 ports |
| Extraction | 16.2 pF of wiring |
| LEF | size, 16 pins, every metal covered |
| Codes wrong at the 32 code centres | 0 |

### Views

Each view is made from the sources at build time and never committed.

| View | What it is | How it is made | What checks it |
|---|---|---|---|
| GDS | the column and the routed encoder, stubs and pins | `make macro`, layout/sesfla_adc.tcl | DRC, LVS and the code-centre row in signoff/macro.toml |
| LEF | CLASS BLOCK abstract, each port a pin on its drawn metal, the rest obstruction | `make macro`, Magic's `lef write -hide` in layout/sesfla_adc_lef.tcl | signoff's lef check in signoff/macro.toml |
| Liberty, slow and fast | clk as the clock, setup and hold of rst_n, clk to code[4:0], the column's load on clk and lowpower, the analog pins as plain pins | `make views`: OpenROAD on the routed encoder at each of the flow's corners (rtl/encoder_timing_model.tcl), ngspice on the drawn column for its pin loads (rtl/column_pins.py), rtl/macro_liberty.py | signoff/views.toml, and `make views-check` for the arcs that signoff leaves out |
| Timing netlist | the drawn column with merged fingers and the routed encoder's kit cells, each extracted from the kit's layout, with the flow's net capacitance | `make views` | simulated by signoff/views.toml's clock_to_code bench |
| Behavioural SystemVerilog | rtl/sesfla_adc_behavioral.sv, with real-valued vin, vrefp and vrefn, the 3-cycle latency, reset and lowpower | written by hand | tests/views/test_behavioral_view.py against the codes of a transistor ramp at tt in both modes |

signoff/views.toml simulates the whole macro at the flow's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners, with vin stepping between codes 15 and 16 so that every code bit switches at each edge. In the CI run of commit 800890e, on the drawn column's extraction joined with the routed encoder's kit cells, each extracted from the kit's layout, and the flow's net capacitance, clock to code read 1.59 ns at slow and 0.69 ns at fast, against 3.0 ns, with no wrong code. OpenSTA and Yosys read both Liberty files. signoff checks neither the presence nor the values of the arcs of a cell whose Liberty has no function, so rtl/macro_liberty_check.py holds each corner to its clk arcs, the setup and hold of rst_n and the pins. The Liberty's clk to code lies 20.9% above the simulation at slow and 9.4% under it at fast, against 10%, and that row stays pending after three attempts (doc/notes/macro-liberty-delay.md). The setup and hold of rst_n are taken from the flow's timing and not simulated.

The behavioural view's cases in tests/cases/ are the codes of one transistor ramp at typical in both modes on the extracted blocks with merged fingers, run on the converter of commit 60f9733 and written by `make views-case` (benches/ramp_case.py), whose first line names the command. A code of the view must equal the transistors' or be its neighbour with vin within 0.1 LSB of that transition. In fast mode 10 of 145 samples are neighbours, all within 0.067 LSB, and in low-power mode 3, within 0.018 LSB.

### Column wire estimates

signoff/sesfla.toml lists the slice, the bias generator and the clock driver with their layouts, so its whole-converter benches simulate their extracted netlists inside the column's SPICE (spice/sesfla_column.spice, which spice/sesfla_adc.spice includes). The column's own wiring there is an estimate. signoff/column.toml simulates the extracted column, so the two can be compared net by net. Each figure below sums every capacitor on the net in the netlists that `signoff extract` wrote for each configuration on commit 167b5c0 (`python3 layout/net_capacitance.py`).

| Net | Drawn column, extracted | 31 extracted slices, bias generator and clock driver | Estimate in the column's SPICE | Estimate before the column was drawn |
|---|---|---|---|---|
| vin | 264.5 fF | 256.7 fF | 8 fF at the feed, 1.57 ohm a pitch | 2 fF and 1 ohm a pitch |
| ck | 198.0 fF | 198.9 fF (29.98 in the driver) | 1.57 ohm a pitch | 3 fF and 2.5 ohm a pitch, 10 fF at the driver |
| vbp | 982.1 fF | 985.0 fF | 1.57 ohm a pitch | 3 fF and 5 ohm a pitch |
| vbl | 2097.6 fF | 2135.3 fF | 1.57 ohm a pitch | 3 fF and 5 ohm a pitch |
| tap, mean of 31 | 107.5 fF | 104.8 fF (tap and the next slice's rlo) | 3 fF | 3 fF |
| vdda, vssa | one node each | | straps 0.1175 and 0.022 ohm a pitch, feeds 0.14 and 0.03 ohm | the same straps, feeds of one pitch |
| vrefn | one node | | strap 0.0155 ohm a pitch, feed 0.25 ohm, ladder foot 0.47 ohm | the same strap, feed of one pitch, ladder foot 0.5 ohm |

The earlier estimates counted each strap's capacitance a second time, because the extracted slice already holds its straps (doc/notes/column-wire-estimates.md). The column adds only the vin feed and the rlo heads beside the slices' own wiring, so those are all that the estimate keeps. The resistances are the drawn 0.6 um metal 3 straps at 0.047 ohm a square.

Extraction stays capacitance only. Each supply of the extracted column is then one node, and no bench of signoff/column.toml sees the straps' resistance. The supply drop is held by the drawn strap widths and the estimates taken from them, which the power bench of signoff/sesfla.toml simulates in its supply_drop row.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification against the benches of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Beside it the machine provides ngspice 45, Icarus Verilog, Yosys with read_slang, the OpenROAD flow scripts in `$FLOW_HOME`, and the sky130A kit in `$PDK_ROOT`. Python 3 with pytest runs the short tests.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make ramp` | builds the encoder and runs the whole-converter ramp at typical in both modes, printing its codes |
| `make sine` | runs the whole converter on a full-scale sine near Nyquist at typical in fast mode, 128 samples, printing SNDR, SFDR, HD2, HD3 and the tap disturbance |
| `make check` | installs pytest, builds everything, runs the short tests, the Liberty's own check and the Sesfla6 XSPICE view's check, then `signoff run` on signoff/sesfla.toml, slice.toml, bias.toml and clkdrv.toml, with signoff/column.toml, views.toml, macro.toml and sesfla6.toml beside them |
| `make layout` | draws the slice, the bias generator, the clock driver and the column into build/layout/, and writes the column's netlist for LVS into build/spice/ |
| `make layout-plot` | redraws the layout PNGs in doc/ from build/layout/ |
| `make macro` | routes the encoder if it is not yet routed, draws the macro into build/layout/sesfla_adc.gds, and writes its LVS netlist, its extraction with merged fingers and its LEF |
| `make macro-plot` | redraws doc/sesfla_adc_layout.png from the macro's GDS |
| `make views` | writes the macro's Liberty at slow and fast and its timing netlist into build/views/ |
| `make views-check` | holds both Liberty files to their clk arcs, the setup and hold of rst_n and the pins |
| `make views-case` | runs the transistor ramp at typical in both modes and rewrites the behavioural view's cases in tests/cases/ |
| `make signoff-slice` | draws the slice and runs `signoff run signoff/slice.toml` (DRC, LVS, extraction, decision time, the layout fault) |
| `make model` | runs the model bench at typical in fast mode on two mismatch draws, printing the model's parameters, yield, SNDR and DNL share |
| `make agreement` | runs the agreement bench, a mismatch-free transistor ramp in four parts against the model |
| `make plots` | draws the datasheet's curves into doc/plots/ from the runs of `make signoff` and `make sine` (SIGNOFF_RUN and SINE_RUN name other run folders) |
| `make sesfla6` | synthesises the Sesfla6 logic and writes its XSPICE view into build/sesfla6/ |
| `make sesfla6-check` | runs the Sesfla6 logic bench and reset test on the RTL and on the synthesised gates |
| `make sesfla6-view-check` | runs the XSPICE view in ngspice through reset, a calibration and some codes against the RTL |
| `make sesfla6-flow` | routes the Sesfla6 logic with the stock flow into build/sesfla6/flow |
| `make sesfla6-converter` | runs signoff/sesfla6_converter.toml: the calibrated converter at typical in both modes, the input pole at ss_hot and the bias wake-up |
| `make sesfla6-corners` | runs the calibrated converter at ss_cold, ss_hot and ff_cold in both modes into build/sesfla6-corners (SESFLA6_CORNERS names fewer) |

## CI and its cost

CI runs `bash .ci/run`, which checks the tools, calls `make check`, prints its wall time and the CPU time of every process that it started, and prints `signoff/pending`. The whole budget is 30 minutes on 8 cores and 180 CPU-minutes, so that CI also ends within two hours on a machine with 2 cores. The 5-bit product's configurations keep to 22 minutes and 130 CPU-minutes of it, which leaves room for the 6-bit product's rows at typical.

The clean-clone run of commit 85fbed2 with an empty HOME took 2255 s on 8 cores and 202.8 CPU-minutes, over both budgets. signoff/sesfla.toml ended in SIGNOFF PASS, with its rows in 1279 s and its three faults in 173 s, the two encoder patches regenerated for the encoder made generic in its bits among them. signoff/sesfla6.toml ran beside it and took 1785 s for its rows and 80 s for its faults, and it ended in SIGNOFF OPEN on its two pending rows. Every other configuration ended as before. The run of commit f887b6f had taken 1594 s and 150.0 CPU-minutes, with the 5-bit converter's faults failing because neither encoder patch applied. We have not measured which runs make up the difference between the two.

The clean-clone run of commit 800890e with an empty HOME took 1259 s on 8 cores and 114.3 CPU-minutes, with nothing else running. Builds and short tests took the first 253 s, the encoder's flow, the macro's drawing and extraction and the views among them. `signoff run signoff/sesfla.toml` then ended in SIGNOFF PASS after 973 s, with the rows in 854 s and the faults in 120 s. signoff/column.toml, views.toml and macro.toml ran beside it from its start and ended after 377, 265 and 420 s. signoff/slice.toml, bias.toml and clkdrv.toml followed it, each within 20 s. Every configuration but views.toml ended in SIGNOFF PASS, and views.toml in SIGNOFF OPEN on its two pending items.

Each time below is the wall time of one run in that CI run, from the first and last file times of its folder, while more runs than cores shared the machine. Every run is one ngspice process at a time, except the agreement bench, whose model run and four ramp parts run at once, the flow, which uses 2 cores, and DRC, whose KLayout and Magic decks run side by side.

| Bench | Runs for rows | Runs for faults | Time a run | Wall time in all |
|---|---|---|---|---|
| ramp | 8 | 0 | 387 s (352 to 439 s) | 3109 s |
| model | 10 | 0 | 132 s median (108 to 137 s) | 1276 s |
| power | 2 | 0 | 255 and 288 s | 543 s |
| offset | 120 | 0 | 3.3 s | 407 s |
| agreement | 1 | 0 | 291 s, model run and four ramp parts at once | 291 s |
| late | 1 | 1 (binary fault) | 171 s and 119 s | 290 s |
| sine | 1 | 0 | 155 s | 155 s |
| flow | 1, and 1 at build time | 0 | 127 s on 2 cores | 127 s |
| decision | 2, and 2 in signoff/slice.toml | 2 (latch diode fault) | 1 to 2 s | 12 s |
| encoder, encoder_gates, reset | 1 each | 1 (majority fault) | under 1 s | 3 s |
| ramp on the extracted column, signoff/column.toml | 1 | 0 | 353 s | 353 s |
| code centres on the extracted macro, signoff/macro.toml | 1 | 0 | 339 s | 339 s |
| clock_to_code on the macro, signoff/views.toml | 2 | 0 | 197 and 264 s | 462 s |
| DRC, extraction and LVS of the column and the macro | 1 each | 0 | 44 and 68 s for DRC, 24 and 80 s for extraction and LVS | about 216 s |
| bias | 8 in signoff/bias.toml | 8 (preamplifier fault) | 4 s | 36 s and 7 s |
| clkdrv | 1 in signoff/clkdrv.toml | 0 | 3 s | 3 s |
| DRC, extraction and LVS of the slice, bias generator and clock driver, and the layout fault | 1 each in their configurations | 1 | under 10 s each | about 30 s |

Wall times add up to more than the CPU time that `.ci/run` measured, because a run waits for a core part of the time when more processes than cores share the machine. doc/notes/ci-budget.md records how the benches were brought to this cost: the encoder as XSPICE logic in the long whole-converter runs, MIM decoupling in the slice, the model bench in one ngspice session with KLU, KLU in the offset and late decks, the drawn blocks simulated with their parallel fingers merged, and the preamplifier fault caught on the bias generator's own row. The run of commit c1a6786, before the last two, took 1861 s and 191.3 CPU-minutes.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and the row beside it must fail on that copy.

| Patch | Slip | Row that catches it |
|---|---|---|
| preamp_diode_tail_size.patch | the vbp diode at the preamplifier tail's size in the schematic and the drawing, so each tail carries 20 uA instead of 150 uA | tail_pre_middle_error (signoff/bias.toml) |
| latch_diode_tail_size.patch | the vbl diode at the latch tail's size in the schematic and the drawing, so each latch runs on 20 uA | decision_time |
| encoder_no_majority.patch | the majority filter bypassed | encoder_bench |
| encoder_binary_before_register.patch | binary formed ahead of the Gray register | late_tap16 |
| load_via_missing.patch | one via of the load array left out of the drawn slice | LVS (signoff/slice.toml) |
| sesfla6_stale_vote.patch | the Sesfla6 search's vote window opened one edge early, so each bit counts the decision made before its trial reached the slice | logic_bench (signoff/sesfla6.toml) |
| sesfla6_trim_bit4_inverted.patch | the steering gates of trim bit 4 swapped in the Sesfla6 slice, so the trip point falls at each carry into bit 4 | trim_monotonic (signoff/sesfla6.toml) |

Each bias fault plants its slip in both spice/sesfla_bias.spice and layout/sesfla_bias.tcl and rebuilds the cell, so the copy passes LVS and only the simulation shows it (doc/notes/bias-faults-drawn.md). With the preamplifier fault the bias bench reads the tail at slice 16 60 to 87% under its value at every corner in both modes, against 10%. The same copy read 22.21 dB near Nyquist on the sine bench at typical in fast mode, against 29 dB, and a sigma of 9.36 mV on the offset bench at ss_hot in fast mode. On the schematic copy an earlier run of the mismatch-free ramp at typical in fast mode still gave all 32 codes in order (CI run of commit 9edf73e), so the ramp rows do not see the slip.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits, and the writers of the column's and the macro's netlists for LVS |
| rtl/ | the encoder, its synthesis script, the writers of its SPICE and XSPICE views, the macro's behavioural view and the writers of its Liberty |
| layout/ | one Magic script a drawn cell, their drawing helpers, make rules, plot script and capacitance reader |
| benches/ | ngspice decks and the benches' own scripts |
| model/ | the behavioural model and its command benches |
| flow/ | ORFS configuration, SDC and the flow script of the encoder, and of the Sesfla6 logic in flow/sesfla6/ |
| signoff/ | sesfla.toml, slice.toml, bias.toml, clkdrv.toml, column.toml, macro.toml, views.toml, the copied limits, Sesfla6's sesfla6.toml, sesfla6_converter.toml and the corners and blocks that both include (sesfla6.blocks.toml), pending |
| tests/ | short tests of the project's own measurements, the encoder benches, the Sesfla6 logic benches, the behavioural view's test and its cases |
| doc/ | datasheet and its plot script, design review, design notes |

## Documents

- doc/design_review.rst holds the review of the plan, each case with its fix and the run that covers it.
- doc/notes/ holds one short note for each design failure met so far, with its cause and fix.
- doc/crossings.md records the runs at the crossings of the supply, temperature, process and resistor ranges.
