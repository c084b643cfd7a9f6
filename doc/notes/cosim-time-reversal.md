# Encoder co-simulation failed at the slow corners

The first ramp bench carried the encoder as RTL inside ngspice's d_cosim with Icarus, behind adc_bridge and dac_bridge cards. It met both typical ramp rows and both ff_cold runs. At ss_cold and ss_hot every run logged 'time reversal in Icarus Shim VPI' errors at clock edges, so the runs were void.

ngspice rejects a time point and steps back after the bridges have already passed a clock or therm event to Icarus, which cannot step back. The slow corners have slower edges and more rejected steps around them.

Two smaller faults were met on the way: d_cosim has a delay parameter of its own that defaults to 1 ns, besides the bridge delays, and a transient with a 10 ps print step and no maximum step ran with a 10 ps step throughout.

The ramp bench now carries the encoder as the synthesised sky130_fd_sc_hd netlist, simulated as the kit's transistors, as the power bench does. A ramp at ss_cold then takes about 13 CPU-minutes, against about 7 for the co-simulated ramp at typical.
