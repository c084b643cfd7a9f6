# Whole-converter runs of Sesfla6 need 4.3 GB each

Every run that simulates the whole 6-bit converter, with its 63 schematic slices, holds about 4.3 GB from its start, whether it is the calibrated converter, the input pole or the bias wake-up. When we started five calibrated runs side by side on the 23 GB machine, the kernel's out-of-memory killer ended three of them within 15 s, 11 minutes into the runs, and signoff reported their rows as runs that gave no value.

## Fix

- No more than four whole-converter runs share the machine.
- signoff/sesfla6.toml, which runs in CI beside the 5-bit product's runs, keeps one whole-converter run, the input pole at typical. The pole at ss_hot, the bias wake-up and the calibrated converter stand in signoff/sesfla6_converter.toml, which `make sesfla6-converter` runs outside CI.
