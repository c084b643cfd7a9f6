# Sesfla datasheet

Sesfla is a 5-bit flash ADC hard macro in SKY130 that converts a single-ended input between 0.75 V and 1.55 V at 250 MS/s, or at 62.5 MS/s with the static `lowpower` pin high. Its 31 comparator slices each hold one segment of a res_high_po reference ladder, an lvt preamplifier with res_high_po loads, a StrongARM latch and an SR latch. A thermometer-to-Gray encoder on sky130_fd_sc_hd registers their outputs, so that a bubble or a metastable slice costs at most one LSB. There is no trim.

## Features

- 5 bits, 1 LSB = 25 mV over a 0.8 V span set by external references
- 250 MS/s in fast mode, 62.5 MS/s in low-power mode, chosen by a static pin
- 11.8 mW in fast mode and 3.1 mW in low-power mode at typical, reference ladder excluded, with the encoder's synthesised gates before clock-tree synthesis and routing
- no missing code on transistors at typical, at the slow and fast corners and at the crossings of the supply and temperature ranges, in both modes
- 100% no-missing-code yield in the model at slow process and 1.62 V, at both temperature ends
- code valid 3 clock cycles after the sampling edge
- analog column drawn and extracted, 149.55 um x 669.15 um (0.100 mm2): 31 slices abutted, segment 32, the bias generator and the clock driver
- macro drawn as one cell, 198.85 um x 669.15 um (0.133 mm2), with the column and the routed encoder
- LEF abstract, Liberty at the flow's slow and fast corners, and a behavioural SystemVerilog view

## Ports

| Port | Direction | Edge and layer | Description |
|---|---|---|---|
| vin | in | bottom, metal 3 | analog input, 0.75 to 1.55 V, driven from 50 ohm |
| vrefp | in | top, metal 3 | upper ladder end, 1.55 V from an external reference |
| vrefn | in | bottom, metal 4 | lower ladder end, 0.75 V from an external reference |
| iref | in | bottom, metal 3 | 20 uA bias reference current, sunk by the bias generator |
| clk | in | bottom, metal 3 | sample clock, the rising edge samples |
| lowpower | in | bottom, metal 3 | static mode pin, high selects 62.5 MS/s |
| rst_n | in | bottom, metal 4 | synchronous active-low reset of the encoder |
| code[4:0] | out | bottom, metal 4 | binary code, registered |
| vdda, vssa | supply | bottom and top, metal 4 | slices, bias generator, clock driver |
| vddd, vssd | supply | bottom, metal 4 | encoder |

vssa and vssd meet in the p-substrate under the slices and the encoder's tap cells. Hold both grounds at one potential outside the macro.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| vrefn | | 0.75 | | V |
| vrefp | | 1.55 | | V |
| iref | | 20 | | uA |
| Sample rate, fast mode | | | 250 | MS/s |
| Sample rate, low-power mode | | | 62.5 | MS/s |
| Input source resistance | | 50 | | ohm |

The bias lines settle within 1% of their final value in 2.32 us after power-up in fast mode and in 1.84 us in low-power mode (bias bench, tt, on commit 167b5c0). After a change of `lowpower` they settle in 0.34 us towards low power and in 0.73 us towards fast mode. The worst of the crossing runs in doc/crossings.md is 2.59 us after power-up and 0.81 us after a change. The ladder's taps, each with its 2 pF capacitor, settle to 1/16 LSB 130 ns after the references rise (bias bench, tt, tap 16), well inside those times. Codes follow the input once the bias lines have settled, and each code leaves the encoder 3 cycles after the edge that sampled it.

## Rows of the specification

Every row is judged by `signoff run signoff/sesfla.toml` in CI. The source column says what the bench simulates: extracted blocks are the netlists that signoff extracts from the drawn slice, bias generator and clock driver, joined by the column's SPICE and its wire estimates, and the extracted column is the whole drawn column. The encoder is its synthesised gate-level netlist, simulated as the kit's transistors in the power bench and as XSPICE logic in the ramp and agreement benches. The model rows run the behavioural model on parameters that the model bench simulates on the extracted column at the same corner.

The figures come from the clean-clone CI run of commit 800890e, in which every drawn block is simulated with its parallel fingers merged. No mismatch is simulated unless samples are named.

| Row | Limit | Figure | Corner and mode | Source | Bench |
|---|---|---|---|---|---|
| Ramp, typical: missing codes | 0 | 0 | tt, both modes | extracted blocks | ramp |
| Ramp, typical: codes out of order | 0 | 0 | tt, both modes | extracted blocks | ramp |
| Ramp, every corner: missing codes | 0 | 0 | tt, ss_cold, ss_hot, ff_cold, both modes | extracted blocks | ramp |
| Ramp, every corner: codes out of order | 0 | 0 | tt, ss_cold, ss_hot, ff_cold, both modes | extracted blocks | ramp |
| Comparator offset sigma | at most 4 mV | 2.73 mV | worst of ss_cold and ss_hot, both modes, 30 samples (ss_cold, fast) | extracted blocks | offset |
| Decision time at 12.5 mV overdrive | at most 1.6 ns | 0.76 ns | worst of ss_cold and ss_hot, fast mode (ss_hot) | extracted blocks | decision |
| Power, fast mode, ladder excluded | at most 15 mW | 11.77 mW | tt | extracted blocks, encoder as synthesised gates without its clock tree, hold buffers or routed wiring | power |
| Power, low-power mode, ladder excluded | at most 4.5 mW | 3.11 mW | tt | extracted blocks, encoder as synthesised gates without its clock tree, hold buffers or routed wiring | power |
| No-missing-code yield over 2000 instances | at least 99% | 100% | ss_cold and ss_hot, both modes, 2 samples each | model | model |
| INL agreement, model against mismatch-free transistor ramp | at most 0.15 LSB | 0 LSB | tt, fast mode | model and extracted blocks | agreement |
| SNDR near Nyquist (stretch) | at least 29 dB | 31.37 and 31.32 dB | tt, fast mode, 2 samples | model | model |
| Instances with every DNL within 0.5 LSB (stretch) | at least 50% | 93.4 and 92.5% | tt, fast mode, 2 samples | model | model |
| Encoder bench failures | 0 | 0 | | RTL | encoder |
| Encoder outputs unknown after reset | 0 | 0 | | RTL | reset |
| Encoder setup slack at 250 MHz, 5% derate | at least 0 ns | 0.350 ns | slow and fast, stock flow | routed encoder | flow |
| Encoder hold slack, 5% derate | at least 0 ns | 0.053 ns | slow and fast, stock flow | routed encoder | flow |
| Encoder routing violations | 0 | 0 | | routed encoder | flow |

The power bench drives vin with a full-scale sine at 13/32 of the sample rate and simulates the encoder as its synthesised gates, so the routed encoder's clock tree, hold buffers and wires are not in the power figures.

The project adds seven rows of its own, all met in the same run:

| Row | Limit | Figure | Corner and mode | Source | Bench |
|---|---|---|---|---|---|
| Offset sigma at the far end of the column | at most 4 mV | 2.56 mV | ss_cold and ss_hot, both modes, 30 samples (ss_hot, low power) | extracted blocks | offset |
| vbl kick at a clock edge, far end | at most 10 mV | 6.57 mV | ss_cold and ss_hot, fast mode (ss_hot) | extracted blocks | decision |
| Codes off by more than 1 LSB while tap 16 resolves late | 0 | 0 | tt | gates as transistors | late |
| Encoder bench on the synthesised gates | 0 | 0 | | gate-level netlist | encoder_gates |
| SNDR near Nyquist, 64 samples at 121.1 MHz | at least 29 dB | 32.27 dB | tt, fast mode | extracted blocks | sine |
| Largest move of taps 8, 16 and 24 at the sampling edges | at most 10 mV | 5.11 mV | tt, fast mode, the same run | extracted blocks | sine |
| Mean supply drop at the worst slice, vdda or vssa | at most 5 mV | 2.85 mV (vdda) | tt, fast mode | extracted blocks, strap estimates | power |

The SNDR stretch row is met. Every tap carries 2 pF to vrefn, which holds it within about 5 mV of rest at the sampling edges while a full-scale sine near Nyquist drives the 31 input pairs. Without the capacitors the taps moved by up to 89 mV, the mid-column slices seemed to lag, and the transistors read 24.7 dB. The earlier notes put that loss on the preamplifier's large-signal lag, and doc/notes/tap-disturbance.md corrects them. For the 128-sample record at 119.1 MHz the transistors now read 31.9 dB on the extracted blocks (`make sine`), and the model on the mismatch-free parameters 31.9 dB, against 31.5 to 31.9 dB for an ideal 5-bit quantizer. The project's SNDR row runs a 64-sample record at 121.1 MHz, which costs half as much in CI.

The supply drop row holds the column's straps: vdda on 8 um of metal 4 and vssa on the 42.6 um bottom plate of the vbl capacitor, both fed from both ends of the column. The column wire estimates in spice/sesfla_column.spice carry their drawn resistance a pitch and the drawn feeds, so every whole-converter bench sees the drop. The extracted column joins each supply into one node, so the drop is held by these estimates and not by the extraction.

## Drawn blocks

Each drawn cell has its own configuration, which runs both DRC decks, LVS and its rows on the extracted cell. All were met in the CI run of commit 800890e.

| Cell | Size | Row | Limit | Figure | Corner and mode | Bench |
|---|---|---|---|---|---|---|
| sesfla_slice | 149.55 x 20 um | Decision time at 12.5 mV overdrive, with the drawn bias generator and clock driver | at most 1.6 ns | 0.78 ns (ss_hot) | ss_cold and ss_hot, fast mode | decision |
| sesfla_bias | 65.2 x 16.8 um | Preamplifier tail at slice 16 against 150 uA fast and 37.5 uA low power | within 10% | -4.8% (ss_cold, fast), up to +2.6% in low power | every corner, both modes | bias |
| sesfla_clkdrv | 20.04 x 27.15 um | Clock edge at the far slice, 10 to 90% | at most 100 ps | 90.7 ps | tt, fast mode | clkdrv |
| sesfla_clkdrv | | Clock skew along the column | at most 20 ps | 11.7 ps | tt, fast mode | clkdrv |
| sesfla_column | 149.55 x 669.15 um | Ramp on the extracted column with the encoder: missing codes and codes out of order | 0 | 0 and 0 | tt, fast mode | ramp |
| sesfla_adc | 198.85 x 669.15 um | Codes read at the code pins with vin at the centre of each of the 32 codes, extracted macro | 0 wrong | 0 | tt, fast mode | macro_codes |

Every cell has zero DRC errors in the KLayout deck and in Magic's full rules, and matches its schematic in LVS. The column's LVS compares it with its SPICE with the wire estimates taken out (spice/drawn_column.py), 1243 devices and 39 ports.
The macro's LVS compares it with the column's netlist joined with the encoder's routed gate-level netlist (spice/drawn_adc.py), 3890 devices and 16 ports.

## Timing view

The Liberty view gives clk as the clock, the setup and hold of rst_n and the clock-to-output delay of code[4:0] at the flow's slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners. signoff/views.toml simulates the whole macro at both corners in the same CI run.

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| clk to code, worst bit and edge, 5 fF load | at most 3.0 ns | 1.59 ns | 0.69 ns |
| Wrong codes while every bit switches at each edge | 0 | 0 | 0 |
| Liberty clk to code against the simulation | within 10% | 20.9% above (pending) | 9.4% under |

At slow the Liberty follows the kit's cell tables, which are slower than ngspice on the kit's extracted cells, so it overstates the delay (doc/notes/macro-liberty-delay.md). The setup and hold of rst_n come from the flow's timing and are not simulated.

## Typical characteristics

The curves are made by doc/plots/datasheet_plots.py (`make plots`) from the outputs of the CI run of commit 167b5c0, and of `make sine` and the bias bench on the same commit. The script prints the figures quoted below. Each plot names its source in a corner.

![transfer curve](plots/transfer.png)

Output code against input on the mismatch-free converter at typical in fast mode, extracted blocks. The agreement bench ramps the input at 1/16 LSB a cycle in four parts and takes each code with the input at the edge that sampled it.

![DNL and INL](plots/linearity.png)

DNL and INL of the same ramp, with the transitions at the midpoints and the endpoint line, beside the model replaying the same input samples. The band is the spread of the model over 2000 instances with the mismatch of the model bench at ss_cold in fast mode (sample 1). Every transistor transition falls on its ideal step of the ramp, and the mismatch-free model replaying it is off by at most one step, 0.060 LSB of INL.

![output spectrum](plots/spectrum.png)

Spectrum of a full-scale sine at 119.1 MHz, 128 samples at 250 MS/s, fast mode, typical. The transistor record comes from the sine bench on the extracted blocks and reads 31.91 dB SNDR, and the model on the mismatch-free parameters reads 31.91 dB. Both sit at the quantization limit of a 5-bit converter on this record.

![offset histogram](plots/offsets.png)

Comparator offset at tap 1 over 30 mismatch samples at ss_cold, extracted blocks, with the slice at the near end of the column. The sigma is 3.07 mV in fast mode and 2.99 mV in low-power mode.

![decision time](plots/decision.png)

Latch decision time against overdrive in fast mode. The lines are the model bench's regeneration law at three corners, timed from the clock input of the converter, so they include the clock driver. The points are the decision bench at 12.5 mV, timed from the clock at the slice. The decision budget is the period less the encoder register's setup time.

![power by block](plots/power.png)

Power at typical in both modes. The analog and digital totals come from the power bench. The preamplifiers are 31 times the mid-column tail current of the bias bench, the bias generator is the bias bench's own figure, and the latches with the clock driver are the rest of the analog supply. The encoder bar is its synthesised gates, without the routed clock tree, hold buffers or wires.

## Design figures

No row binds these figures. They come from the benches named beside them at typical, on the extracted blocks. The model figures in fast mode come from the CI run of commit 167b5c0, those in low-power mode from `signoff sim signoff/sesfla.toml model --corner tt --at lowpower=1 --samples 2` on the same commit, and the SNDR from `make sine` on commit 167b5c0. The step, decision, kick and clock figures come from `signoff sim signoff/sesfla.toml BENCH --corner tt --at lowpower=0` runs on commit 167b5c0, with the drawn slice, bias generator and clock driver extracted. The clock's edge and skew are rows of signoff/clkdrv.toml, given under Drawn blocks.

| Figure | Value | Bench |
|---|---|---|
| SNDR near Nyquist, 119.1 MHz, 128 samples, fast mode | 31.91 dB | sine (`make sine`) |
| Model input-referred noise, estimate from .noise, fast and low-power mode | 0.27 and 0.22 mV rms | model |
| Regeneration time constant, fast and low-power mode | 32 to 33 ps, 80 to 84 ps | model |
| Preamplifier bandwidth, slice 16, fast and low-power mode | 1.06 GHz and 0.26 GHz | model |
| Preamplifier lag after a 200 mV step, rising and falling | 83 and 185 ps | preamp_step, fast mode |
| Preamplifier 10 to 90% rise after the step | 311 ps | preamp_step, fast mode |
| Decision time at 12.5 mV | 0.53 ns | decision, fast mode |
| vbl kick at a clock edge, near and far end | 7.8 and 7.9 mV | decision, fast mode |
| Clock delay from clk to the far slice | 296 ps | clkdrv |
| Latency, sampling edge to code | 3 clock cycles | encoder |

## Noise

The input-referred noise is an estimate from .noise of the preamplifier at slice 16 with its loads and the ladder, referred through its low-frequency gain. ngspice has no periodic noise analysis and its devices are silent in transient, so the latch and the sampling are not in it. The model adds this noise to every slice at every sample.

## Layout

![sesfla_adc layout](sesfla_adc_layout.png)

The drawn macro, plotted from the GDS that layout/sesfla_adc.tcl wrote on commit de1a5f2 (`make macro-plot`), the column on the left and the routed encoder on the right.

The macro sesfla_adc is one drawn cell of 198.85 um x 669.15 um, 133,060 um2. The analog column is 149.55 um wide and 669.15 um high, 100,071 um2, and the encoder's routed die from the stock flow, 48.3 um x 669.15 um, sits 1 um to its right. Each of the 31 therm wires is a straight stub across the gap, and the encoder lies under the kit's substrate marker, so vssd stays a net of its own in extraction. The 31 slices abut on a 20 um pitch with slice 1 at the bottom, segment 32 sits above slice 31, and the bias generator and the clock driver sit in a band below slice 1, the clock driver's output under the slices' ck strap. vin, iref, clk, lowpower, vrefn, vdda and vssa enter at the bottom edge, vrefp at the top edge, and therm0 to therm30 leave at the right edge towards the encoder, whose pins face them. vdda and vssa also reach the top edge, so that the macro can feed the straps from both ends.

Each slice holds, from left to right, the 2 pF tap capacitor, the shorting switches, the ladder segment, the load array, the common-centroid input pair and its tail, the StrongARM latch and the SR latch. The vbl and vbp decoupling are MIM capacitors on metal 4 and 5 over the devices. The ladder tap, vin, ck, vbp, vbl and lowpower run vertically on metal 3 through every slice, and vdda, vssa and vrefn on metal 4 straps, vssa and vrefn on the capacitors' bottom plates. The bias generator draws its mirror in common centroid with dummies, and the clock driver splits its devices into fingers of about 4 um. The README describes each cell and compares the extracted column with the estimates that the whole-converter benches use.
