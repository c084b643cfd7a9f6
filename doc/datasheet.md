# Sesfla datasheet

Sesfla is a 5-bit flash ADC hard macro in SKY130 that converts a single-ended input between 0.75 V and 1.55 V at 250 MS/s, or at 62.5 MS/s with the static `lowpower` pin high. Its 31 comparator slices each hold one segment of a res_high_po reference ladder, an lvt preamplifier with res_high_po loads, a StrongARM latch and an SR latch. A thermometer-to-Gray encoder on sky130_fd_sc_hd registers their outputs, so that a bubble or a metastable slice costs at most one LSB. There is no trim.

## Features

- 5 bits, 1 LSB = 25 mV over a 0.8 V span set by external references
- 250 MS/s in fast mode, 62.5 MS/s in low-power mode, chosen by a static pin
- 11.8 mW in fast mode and 3.2 mW in low-power mode at typical, reference ladder excluded
- no missing code on transistors at typical, at the slow and fast corners and at the crossings of the supply and temperature ranges, in both modes
- 100% no-missing-code yield in the model at slow process and 1.62 V, at both temperature ends
- code valid 3 clock cycles after the sampling edge
- comparator slice 149.55 um x 20 um, drawn and extracted, 31 slices abut in a column 620 um high

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | in | analog input, 0.75 to 1.55 V, driven from 50 ohm |
| vrefp, vrefn | in | ladder ends, 1.55 V and 0.75 V from external references |
| iref | in | 20 uA bias reference current, sunk by the bias generator |
| clk | in | sample clock, the rising edge samples |
| lowpower | in | static mode pin, high selects 62.5 MS/s |
| rst_n | in | synchronous active-low reset of the encoder |
| code[4:0] | out | binary code, registered |
| vdda, vssa | supply | slices, bias generator, clock driver |
| vddd, vssd | supply | encoder |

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

The bias lines settle within 1% of their final value in 2.32 us after power-up in fast mode and in 1.85 us in low-power mode (bias bench, tt). After a change of `lowpower` they settle in 0.36 us towards low power and in 0.72 us towards fast mode. The worst of the crossing runs in doc/crossings.md is 2.59 us after power-up and 0.80 us after a change. The ladder's taps, each with its 2 pF capacitor, settle to 1/16 LSB 130 ns after the references rise (bias bench, tt, tap 16), well inside those times. Codes follow the input once the bias lines have settled, and each code leaves the encoder 3 cycles after the edge that sampled it.

## Rows of the specification

Every row is judged by `signoff run signoff/sesfla.toml` in CI. The source column says what the bench simulates: the extracted slice is the netlist that signoff extracts from the drawn slice, with the bias generator and the clock driver from their SPICE. The encoder is its synthesised gate-level netlist, simulated as the kit's transistors in the power bench and as XSPICE logic in the ramp and agreement benches. The model rows run the behavioural model on parameters that the model bench simulates on the extracted column at the same corner.

The figures come from the clean-clone CI run of commit a56e190. No mismatch is simulated unless samples are named.

| Row | Limit | Figure | Corner and mode | Source | Bench |
|---|---|---|---|---|---|
| Ramp, typical: missing codes | 0 | 0 | tt, both modes | extracted slice | ramp |
| Ramp, typical: codes out of order | 0 | 0 | tt, both modes | extracted slice | ramp |
| Ramp, every corner: missing codes | 0 | 0 | tt, ss_cold, ss_hot, ff_cold, both modes | extracted slice | ramp |
| Ramp, every corner: codes out of order | 0 | 0 | tt, ss_cold, ss_hot, ff_cold, both modes | extracted slice | ramp |
| Comparator offset sigma | at most 4 mV | 3.12 mV | worst of ss_cold and ss_hot, both modes, 30 samples (ss_hot, fast) | extracted slice | offset |
| Decision time at 12.5 mV overdrive | at most 1.6 ns | 0.76 ns | worst of ss_cold and ss_hot, fast mode (ss_hot) | extracted slice | decision |
| Power, fast mode, ladder excluded | at most 15 mW | 11.77 mW | tt | extracted slice | power |
| Power, low-power mode, ladder excluded | at most 4.5 mW | 3.21 mW | tt | extracted slice | power |
| No-missing-code yield over 2000 instances | at least 99% | 100% | ss_cold and ss_hot, both modes, 2 samples each | model | model |
| INL agreement, model against mismatch-free transistor ramp | at most 0.15 LSB | 0.060 LSB | tt, fast mode | model and extracted slice | agreement |
| SNDR near Nyquist (stretch) | at least 29 dB | 31.25 and 31.27 dB | tt, fast mode, 2 samples | model | model |
| Instances with every DNL within 0.5 LSB (stretch) | at least 50% | 85.4 and 86.8% | tt, fast mode, 2 samples | model | model |
| Encoder bench failures | 0 | 0 | | RTL | encoder |
| Encoder outputs unknown after reset | 0 | 0 | | RTL | reset |
| Encoder setup slack at 250 MHz, 5% derate | at least 0 ns | 0.554 ns | slow and fast, stock flow | routed encoder | flow |
| Encoder hold slack, 5% derate | at least 0 ns | 0.066 ns | slow and fast, stock flow | routed encoder | flow |
| Encoder routing violations | 0 | 0 | | routed encoder | flow |

The project adds seven rows of its own, all met in the same run:

| Row | Limit | Figure | Corner and mode | Source | Bench |
|---|---|---|---|---|---|
| Offset sigma at the far end of the column | at most 4 mV | 2.28 mV | ss_cold and ss_hot, both modes, 30 samples (ss_cold, fast) | extracted slice | offset |
| vbl kick at a clock edge, far end | at most 10 mV | 6.68 mV | ss_cold and ss_hot, fast mode (ss_hot) | extracted slice | decision |
| Codes off by more than 1 LSB while tap 16 resolves late | 0 | 0 | tt | gates as transistors | late |
| Encoder bench on the synthesised gates | 0 | 0 | | gate-level netlist | encoder_gates |
| SNDR near Nyquist, 64 samples at 121.1 MHz | at least 29 dB | 33.57 dB | tt, fast mode | extracted slice | sine |
| Largest move of taps 8, 16 and 24 at the sampling edges | at most 10 mV | 5.11 mV | tt, fast mode, the same run | extracted slice | sine |
| Mean supply drop at the worst slice, vdda or vssa | at most 5 mV | 2.81 mV (vdda, slice 16) | tt, fast mode | extracted slice, strap estimates | power |

The SNDR stretch row is met. Every tap carries 2 pF to vrefn, which holds it within about 5 mV of rest at the sampling edges while a full-scale sine near Nyquist drives the 31 input pairs. Without the capacitors the taps moved by up to 89 mV, the mid-column slices seemed to lag, and the transistors read 24.7 dB. The earlier notes put that loss on the preamplifier's large-signal lag, and doc/notes/tap-disturbance.md corrects them. For the 128-sample record at 119.1 MHz the transistors now read 31.8 dB on the extracted slice (`make sine`), and the model on the mismatch-free parameters 31.9 dB, against 31.5 to 31.9 dB for an ideal 5-bit quantizer. The project's SNDR row runs a 64-sample record at 121.1 MHz, which costs half as much in CI.

The supply drop row holds the column's straps: vdda on 8 um of metal 4 and vssa on the 42.6 um bottom plate of the vbl capacitor, both fed from both ends of the column. The column wire estimates in spice/sesfla_adc.spice carry their drawn resistance a pitch, so every whole-converter bench sees the drop.

Two more rows belong to the drawn slice alone (signoff/slice.toml): zero DRC errors and an LVS match of 39 devices, both met. Its decision row stays open there until the bias generator and the clock driver are drawn, because that configuration does not take them as schematics.

## Typical characteristics

The curves are made by doc/plots/datasheet_plots.py (`make plots`) from the outputs of the CI run of commit 72bbc6c, and of `make sine` and the bias bench on the same commit. The script prints the figures quoted below. Each plot names its source in a corner.

![transfer curve](plots/transfer.png)

Output code against input on the mismatch-free converter at typical in fast mode, extracted slice. The agreement bench ramps the input at 1/16 LSB a cycle in four parts and takes each code with the input at the edge that sampled it.

![DNL and INL](plots/linearity.png)

DNL and INL of the same ramp, with the transitions at the midpoints and the endpoint line, beside the model replaying the same input samples. The band is the spread of the model over 2000 instances with the mismatch of the model bench at ss_cold in fast mode (sample 1). The worst INL is 0.060 LSB on transistors, and the mismatch-free model replaying the ramp has none.

![output spectrum](plots/spectrum.png)

Spectrum of a full-scale sine at 119.1 MHz, 128 samples at 250 MS/s, fast mode, typical. The transistor record comes from the sine bench on the extracted slice and reads 31.81 dB SNDR, and the model on the mismatch-free parameters reads 31.75 dB. Both sit at the quantization limit of a 5-bit converter on this record.

![offset histogram](plots/offsets.png)

Comparator offset at tap 1 over 30 mismatch samples at ss_cold, extracted slice, with the slice at the near end of the column. The sigma is 3.07 mV in fast mode and 3.00 mV in low-power mode.

![decision time](plots/decision.png)

Latch decision time against overdrive in fast mode. The lines are the model bench's regeneration law at three corners, timed from the clock input of the converter, so they include the clock driver. The points are the decision bench at 12.5 mV, timed from the clock at the slice. The decision budget is the period less the encoder register's setup time.

![power by block](plots/power.png)

Power at typical in both modes. The analog and digital totals come from the power bench. The preamplifiers are 31 times the mid-column tail current of the bias bench, the bias generator is the bias bench's own figure, and the latches with the clock driver are the rest of the analog supply.

## Design figures

No row binds these figures. They come from the benches named beside them at typical, on the extracted slice. The model figures in fast mode come from the CI run of commit 9edf73e, those in low-power mode from `signoff sim signoff/sesfla.toml model --corner tt --at lowpower=1 --samples 2` on the same circuits, and the SNDR from `make sine` on commit 72bbc6c. The step, decision, clock and latency figures come from `signoff sim signoff/sesfla.toml BENCH --corner tt` runs of the final slice, made before the model work and not repeated since. The kick figures come from the same bench, run again once the decoupling became MIM capacitors.

| Figure | Value | Bench |
|---|---|---|
| SNDR near Nyquist, 119.1 MHz, 128 samples, fast mode | 31.81 dB | sine (`make sine`) |
| Model input-referred noise, estimate from .noise | 0.28 mV rms | model |
| Regeneration time constant, fast and low-power mode | 33 to 36 ps, 79 to 87 ps | model |
| Preamplifier bandwidth, slice 16, fast mode | 0.99 GHz | model |
| Preamplifier lag after a 200 mV step, rising and falling | 80 and 180 ps | preamp_step, fast mode |
| Preamplifier 10 to 90% rise after the step | 286 ps | preamp_step, fast mode |
| Decision time at 12.5 mV | 0.53 ns | decision, fast mode |
| vbl kick at a clock edge, near and far end | 7.9 and 8.0 mV | decision, fast mode |
| Clock edge at the far slice, 10 to 90% | 94 ps | clkdrv |
| Clock skew along the column | 16 ps | clkdrv |
| Latency, sampling edge to code | 3 clock cycles | encoder |

## Noise

The input-referred noise is an estimate from .noise of the preamplifier at slice 16 with its loads and the ladder, referred through its low-frequency gain. ngspice has no periodic noise analysis and its devices are silent in transient, so the latch and the sampling are not in it. The model adds this noise to every slice at every sample.

## Layout

![sesfla_slice layout](sesfla_slice_layout.png)

The slice is 149.55 um wide and 20 um high (2991 um2). From left to right it holds the 2 pF tap capacitor, the shorting switches, the ladder segment, the load array, the common-centroid input pair and its tail, the StrongARM latch and the SR latch. The vbl and vbp decoupling are MIM capacitors on metal 4 and 5 over the devices. The ladder tap, vin, ck, vbp, vbl and lowpower run vertically on metal 3 at the same x on both edges, so the slices abut. vdda, vssa and vrefn run on metal 4 straps through the full height, vssa and vrefn on the capacitors' bottom plates. The bias generator, the clock driver and the encoder are not drawn yet.
