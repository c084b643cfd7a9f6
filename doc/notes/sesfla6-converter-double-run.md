# The converter deck ran its transient twice

The first run of the calibrated converter deck took 55 CPU-minutes and was still going when we stopped it, although its waves had been written after 41. Its log held a second "Initial Transient Solution" after the measurements of the first run.

## Cause

The deck's `.csparam` lines sat inside the `.control` block, where ngspice takes them for unknown commands, and its `echo` lines read those vectors before any analysis had made them. Each error in the control block left ngspice in batch mode to run the deck's `.tran` once more after the block had ended.

## Fix

The `.csparam` lines stand before `.control`, and the timeline is written after the operating point, when the vectors exist. A run's log must now hold one transient solution, and the 5-bit decks, whose control blocks run without errors, each show one.
