# Sesfla6 logic power after ready

We measure the power of the routed sesfla6_logic from its own switching activity. The bench is tests/sesfla6/power.sh, a command bench of signoff/sesfla6.toml named logic_power, and it runs once for each value of lowpower.

## Method

- Icarus runs the routed netlist (6_final.v of flow/sesfla6) on the kit's functional cell models at 20 ps a cell, as the gate-level logic bench does, around the slice model of tests/sesfla6/power_tb.sv. The model has 5 mV sigma of offset, 0.3 mV of noise on every decision and a trim step of 1 mV.
- The run goes through reset and the calibration that the release starts, then converts a full-scale sine across the ladder, 61 cycles in 128 samples. That is 119.1 MHz in fast mode and 29.8 MHz in low-power mode.
- The VCD covers only the 128 cycles of the window, which opens 8 cycles after ready. It holds every cell instance's pins under power_tb.dut, the top module of 6_final.v, so OpenROAD's read_vcd with the scope power_tb/dut finds each routed pin by its own name.
- OpenROAD reads 6_final.odb, its SDC and SPEF and the kit's tt_025C_1v80 Liberty, sets the clock to 4 ns or 16 ns, propagates it, reads the VCD and reports power.

The bench fails when:

- a file is missing, or OpenROAD warns,
- the calibration leaves a trim outside one step below its tap,
- in the window ready drops, an output is unknown, or a code lies more than 1 LSB from the sine's count of taps,
- the VCD leaves any pin without activity other than those of the three antenna diodes.

6_final.v does not hold the antenna diodes, and a diode has no power arc of its own. OpenSTA keeps the clock's own activity on the pins of the ungated clock tree and takes the VCD's everywhere else, the gated clocks included. Glitches of the real cell delays are not in the VCD.

The bench reads build/sesfla6/flow and does not run the flow, so flow/sesfla6/run_flow.sh must run first on the same RTL.

## Results

Both runs read the routed design that the flow built from the RTL of commit bf71f06. The row logic_power_fast gates the sign-off, and logic_power_lowpower is printed against its limit.

| Figure | Fast mode, 250 MHz | Low-power mode, 62.5 MHz |
|---|---|---|
| logic_mw (row limit 1.3 and 0.4 mW) | 5.878 | 1.470 |
| clock_mw, the report's clock group | 2.655 | 0.664 |
| clock_tree_mw, 33 tree buffers and loads | 2.232 | 0.558 |
| clock_gate_uw, 64 dlclkp_4 | 422.2 | 105.6 |
| sequential_mw | 1.554 | 0.389 |
| combinational_mw | 1.670 | 0.418 |
| gated_register_uw, 645 registers | 24.2 | 6.0 |
| gated_clock_transitions_per_cycle, all 64 gates | 0 | 0 |
| annotated pins, unannotated pins | 10921, 3 | 10921, 3 |
| cycles_to_ready, trims_outside, code_errors | 81, 0, 0 | 81, 0, 0 |

Both rows miss their limits by about 4.5 times. The clock gates do cut the calibration's clock after ready, since none of the 64 gated clocks moves in the window. The 645 registers behind them cost 24 uW, their leakage and the internal power of their data pins.

The power goes mostly to parts that run in every cycle:

- the clock tree of 28 clkbuf_16, which takes 2.23 mW for about 90 ungated registers and 64 clock gates,
- the 63 registers at the encoder's input, 1.22 mW in all, because the sine near Nyquist toggles 40.6 therm bits a cycle on average,
- the 64 clock gates' own clock pins, 0.42 mW while their outputs stay still.

We also ran the flow once with the tree built of smaller buffers, adding `-buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} -root_buf sky130_fd_sc_hd__clkbuf_8` to CTS_ARGS, and kept the configuration as it was. The tree then took 1.64 mW and the logic 5.48 mW in fast mode and 1.37 mW in low-power mode, with 0.018 ns of setup slack at the slow corner. The registers and the logic that run in every cycle already exceed the budget without the tree.

## Cost

| Run | CPU time |
|---|---|
| logic_power, fast mode | 2.3 s |
| logic_power, low-power mode | 2.2 s |
| signoff sim of both modes | 4.7 s |
| flow with the smaller tree buffers, one core | 611 s |
