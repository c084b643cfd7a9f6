# Bias mirror starved at ss_cold with standard pfets

With pfet_01v8 devices in the mirror that copies iref into the two line diodes, every tail current came out about 10% low at ss_cold.

The standard pfet diode needed about 1.3 V of gate drive there, which put pgate at 0.28 V and left the nfet copy device with too little drain voltage to stay in saturation.

We changed the mirror to pfet_01v8_lvt. A later run at L = 1 um then read 11% high at typical, from channel-length modulation between the diode and its copies at unequal drain voltage, and the bias power rose to 102 uW. The reference and mirror devices are now L = 2 um, which gives 98 uW at typical.
