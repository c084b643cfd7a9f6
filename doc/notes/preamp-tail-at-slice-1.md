# Preamplifier tail of slice 1 runs below the column

The preamplifier tail at slice 1 carries 139 uA at typical and 131 uA at ss_cold, against 152 uA at slice 16.

Slice 1 compares vin with the lowest tap, so its pair's common source sits lowest and the tail sees about 0.14 to 0.19 V of drain voltage, where the vbp diode has 0.7 V. The tail copies the diode's current only at equal drain voltage.

We sized the tail so that the middle of the column carries 150 uA. Slice 1 then has about 10% less gain, which the offset and decision benches measure, because both run at tap 1. A diode whose drain voltage tracks the column's would remove the spread and is not built yet.
