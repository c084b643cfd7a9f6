# Open findings

These were seen in block runs and are not yet acted on. None of them misses a row of the specification today.

| Finding | Seen in | Effect |
|---|---|---|
| The preamplifier tail at slice 1 carries 139 uA at typical and 131 uA at ss_cold, against 152 uA mid-column, because its drain voltage is far below the vbp diode's | bias, all corners | about 10% less gain at tap 1, which the offset and decision benches include |
| In low-power mode the latch tail drops by about 3.6 rather than 4 (83 uA at typical against 75 uA); the cause is not traced yet | bias, tt | low-power mode draws a little more than planned (power row met at 3.2 mW) |
| The latch tail falls to 251 uA at ss_hot in fast mode, because the latch input pair at 1.22 V common mode leaves the tail about 0.15 V of drain voltage | bias, ss_hot | slower latch at ss_hot (decision time 0.53 ns against 1.6 ns) |
| The decision bench's 30 copies of the latch tail carry none of the vbl decoupling that now sits in each slice, so vbl sees about 1 pF of MOS capacitance instead of about 31 pF | decision, ss_hot: kick 56 mV on the schematic and on the extracted slice | decision time still met (0.50 ns schematic, 0.69 ns extracted), but the vbl kick figure no longer shows the column |
| The clock edge at the far slice is 115 to 118 ps at the slow corners, against a budget of 100 ps that applies at typical | clkdrv, ss_cold and ss_hot | none on the rows; ck on metal3 would give margin |
