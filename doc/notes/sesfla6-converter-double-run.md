# The converter deck ran its transient twice

The first runs of the calibrated converter deck went on for minutes after their waves had been written, and each log held a second "Initial Transient Solution" after the measurements of the first run.

## Cause

The deck measured the power with `.meas` cards and ran its transient from a `.control` block. With both in one deck, batch ngspice runs the `.tran` card once more after the control block has ended. A small deck of a pulse into an RC showed it: one transient with either alone, two with both. The 5-bit decks have one or the other, never both. The first run also had `.csparam` lines inside the control block, which ngspice took for unknown commands, and those errors were removed too.

## Fix

The power is measured by `meas` in the control block after `run`, and the `.csparam` lines stand before the block. A run's log must now hold one transient solution.
