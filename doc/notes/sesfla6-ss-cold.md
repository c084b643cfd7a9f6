# Sesfla6 misses a code at ss_cold in fast mode

The calibrated converter at ss_cold in fast mode (`signoff sim signoff/sesfla6_converter.toml converter --corner ss_cold --at lowpower=0 --at record=16 --at cycles=7` on commit cb90176, schematic) raised ready 81 edges after the release of rst_n, but read the centres of codes 13 to 18 one code low, so code 18 is missing. Its short sine record of 16 samples read 13.8 dB with HD2 at -15.1 dBc, against about 37 dB at typical. Its analog power was 13.2 mW.

The slice rows on the fixture at ss_cold all pass: offset after calibration 0.35 mV sigma at worst, memory within 0.11 step, decision time 0.66 ns at ss_hot. A shift of six neighbouring slices by more than half an LSB, 6.25 mV, is therefore a converter effect that the fixture does not hold, such as the ladder or the bias lines along the left column at ss_cold, or the search reading late decisions there. We have not found the cause. The run's waves hold only the code pins, the clock, vin and the taps, and the next step is a run that also writes the 63 trims and the taps near slice 15 through the calibration.
