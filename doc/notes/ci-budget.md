# CI took more than twice its budget

Clean-clone CI of commit 0c8a9b5 took 4533 s on 8 cores, and a second run took 5105 s with 340 CPU-minutes of user time. A machine with 2 cores would have needed about three hours, and CI has two. The budget is 30 minutes of wall time on 8 cores and 180 CPU-minutes in all, with every row and fault kept at its corners, modes and samples.

## Where the time went

We profiled a 32-cycle cut of the ramp deck at typical in fast mode (extracted slice, 4186 devices). Device evaluation took 78% of its 181 s, and the encoder's 1703 kit transistors took more than half of it: the same deck without the encoder ran in 86 s. The model bench spent most of its time in the default solver's reordering, 3.2 s of every 4.9 s operating point of the column, and its offset search takes 13 of them. It also read the kit's models five times a run, about 7 s each.

## What we changed

Each change was checked by a run before and after, outside CI unless noted. Times are wall times on this machine with other runs beside them, so only the pairs in one row compare.

| Change | Before | After | Figures |
|---|---|---|---|
| Encoder as XSPICE logic from the same gate-level netlist in the ramp, agreement and sine decks (rtl/netlist_to_xspice.py), kit transistors kept in the power and late decks | 181 s for the 32-cycle cut | 115 s | the cut gives the same codes; of the 145 codes of the full ramp at tt in fast mode one sample that lies on a transition reads 18 instead of 19; every ramp row met at all four corners in both modes |
| xtrtol set to 7 in those decks, since XSPICE otherwise lowers trtol to 1 | 206 s for the cut | 115 s | the same codes |
| MIM capacitors over the slice for the vbl and vbp decoupling, in place of ten lvt MOS fingers | ramps 648 s on average in CI | 364 s | every row met; far vbl kick 8.54 to 6.68 mV at ss_hot; the plates over the loads add up to 5 fF on each preamplifier output, and the bandwidth at slice 16 fell from 1.04 to 0.99 GHz while the sine bench read 24.7 dB against 24.4 dB |
| KLU in every model bench deck but the noise deck | 4.85 s a column operating point | 0.53 s | the same 31 offsets to the last digit |
| The model bench's column decks in one ngspice session (offset search, gain and bandwidth, regeneration, lag ramps), the noise deck in a second, the taps deck dropped, with the two step changes below | 214 to 227 s a run at tt in fast mode and 255 to 269 s in low-power mode, four at once | 125 to 128 s and 151 to 156 s | the same noise, bandwidth and lags, offset mean and sigma within 0.01 mV and tau within 0.02 ps |
| Regeneration deck step from 10 to 20 ps | 59 s | 35 s | tau 36.4379 against 36.4383 ps |
| Offset search step limit from a fortieth to a tenth of the period | 173 CPU-s in low-power mode | 147 CPU-s | 6 of 31 offsets moved by one bisection step (0.049 mV), mean and sigma within 0.01 mV; no change of time in fast mode |
| KLU in the late deck | 310 s in CI | 119 s | 0 failures in both |
| KLU in the offset bench | 202 CPU-s for 30 samples | 186 CPU-s | the same sigma at both ends |
| Agreement ramp parts all four at once (1.5 GB each with the logic encoder, 2.4 GB before) | | | wall time only |

## Result

Clean-clone CI of commit 9edf73e took 1692 s on 8 cores and 154.9 CPU-minutes, as .ci/run printed: 1136 s for the rows, 541 s for the faults and under a minute for tests and builds. Every row and fault passed, and the README tables each bench's cost. The faults take the time of four model runs, because signoff gives each of the four faults a quarter of the cores and the yield row needs eight runs.

## With the drawn column

Drawing the bias generator, the clock driver and the column added three configurations, the column's extraction and a ramp on the extracted column. The first clean-clone run with them (commit 582a25b) took 1819 s and 182.8 CPU-minutes, over both budgets. The column's ramp and DRC ran beside the converter's rows, which lengthened them from 1135 to 1344 s, and the preamplifier fault, then caught on the offset row, took 436 s for its 120 samples at two cores.

The preamplifier fault is now caught on the SNDR row near Nyquist, one sine run of about 3.5 minutes, which reads 22.21 dB on the faulty copy (doc/notes/bias-faults-drawn.md). Clean-clone CI of commit 167b5c0 then took 1460 s on 8 cores and 152.9 CPU-minutes: 1198 s for the converter's rows and 221 s for its faults, with the column's configuration beside them.

## Failures on the way

- XSPICE's d_dff, and a master and slave pair of d_dlatch, both missed every other clock edge in a bench of their own on this ngspice. A flip-flop of the logic view is therefore a master and a slave d_lut, each holding its own output. tests/encoder/test_logic_view.py drives the logic view through every code and the single bubbles near each transition, and fails on one wrong gate table.
- The first single-session model bench stacked the 31 level sources on one shared pattern source. Each transient then took twenty times as long. A behavioural source that summed the level and the pattern ran at the old speed at typical, but one low-power search at ss_hot took 18 minutes in place of 2, with ten times the time points. Each slice now has a plain source again, whose dc value and PWL the deck alters between analyses.
- Bisecting the offsets in one transient, stopped and resumed at each step, found other trip points (doc/notes/comparator-memory.md), so each step still starts from an operating point.

## What we tried and left out

- `.option bypass=1` cut the ramp cut by 12% with the logic encoder but moved one code with the transistor encoder, and moved 17 of 31 model offsets by up to two bisection steps, so it stays off.
- A maximum step of a fifth of the period in the ramp saved 3%, and Gear integration took 35% longer.
- A lag deck step of 100 ps saved 18% of that deck and moved the falling lags by up to 6.6 ps.
- The low-power offset search on the 4 ns clock moved the offsets by up to 1.6 mV.

The final clean-clone run, of commit 1e61bcd with the same circuits, drawings and runs, took 1735 s and 179.5 CPU-minutes: each bench 10 to 36% slower than in the run of 167b5c0, and nothing else of ours running. The CPU budget therefore holds with almost no margin on a slow day.

## With the macro

The clean-clone run of commit c1a6786 passed every configuration but took 1861 s on 8 cores and 191.3 CPU-minutes, over both budgets. The macro brings a configuration of its own, and the 6-bit product's rows at typical must later fit beside the 5-bit product's. The 5-bit configurations, the macro's included, therefore have 22 minutes and 130 CPU-minutes of the whole budget.

### Merged fingers

Magic extracts every finger of a multi-finger device as a device of its own, and every whole-converter deck evaluated the 31 extracted slices finger by finger. layout/merge_fingers.py joins each group of parallel fingers with the same gate, drain, source and bulk into one device of nf fingers and keeps Magic's capacitors as they are. The drawn column's 1864 MOS fingers become 833 devices. The slice, the bias generator, the clock driver and the column are simulated from these netlists (`extracted` in signoff/sesfla.toml and column.toml), which signoff checks against each schematic and against Magic's capacitance.

The kit's mismatch model scales with the device's whole area, so one device of nf fingers has the same offset spread as nf fingers drawn one by one. The draws differ, though, since each device now takes one draw where each finger took one.

We ran each bench with the finger-by-finger netlists (signoff/sesfla.toml and column.toml of commit c1a6786) and with the merged ones on one machine, each pair side by side in one sitting. Times are user plus system time of the whole `signoff sim` run.

| Run | Before | After | Figures before and after |
|---|---|---|---|
| Ramp, tt, fast mode, extracted blocks | 407 CPU-s | 216 CPU-s | the same 145 codes, no missing code or reversal |
| Ramp on the extracted column, tt, fast mode | 468 CPU-s | 236 CPU-s | one of 145 samples, on a transition, reads 30 instead of 29; no missing code or reversal |
| Agreement, tt, fast mode | 1870 CPU-s | 1094 CPU-s | INL error 0.060 and 0 LSB: one of the model's 31 transitions lay one 1/16 LSB step from the transistors' before, none after; model SNDR 31.85 and 31.84 dB |
| Sine near Nyquist, tt, fast mode, 64 samples | 470 CPU-s | 296 CPU-s | SNDR not read in this sitting |
| Power, tt, fast mode | 426 CPU-s | 370 CPU-s | 11.771 and 11.774 mW, supply drop 2.845 and 2.846 mV |
| Offset, ss_cold, fast mode, 30 samples | 123 CPU-s | 79 CPU-s | sigma 3.07 and 2.73 mV, far slice 1.89 and 2.51 mV |
| Decision time at 12.5 mV, tt and ss_hot | | | 0.531 and 0.550 ns at tt, 0.778 and 0.762 ns at ss_hot |
| vbl kick at the far slice, tt and ss_hot | | | 7.92 and 7.90 mV at tt, 6.82 and 6.57 mV at ss_hot |
| Model bench, tt, fast mode, 2 samples one after the other | 308 CPU-s | 147 CPU-s | yield 100 and 100%, SNDR 31.47 to 31.60 and 31.32 to 31.37 dB, DNL share 97.9 to 99.55 and 92.5 to 93.35% |

The offset sigma of 30 samples has a spread of about 13% of its value from draw to draw, which covers the change of the worst corner's figure and of the far slice. The decision time and the kick differ by up to 4%. We have not traced that to one term of the device models, and every row stays well inside its limit.

### The preamplifier fault on the bias generator's row

The vbp diode fault was caught by the SNDR row near Nyquist, one sine run of the whole converter on the faulty copy, 296 CPU-s in the sitting above. It is now caught by the bias generator's tail row in signoff/bias.toml, which simulates the extracted generator alone at each corner in both modes. `signoff run --only faults` on that configuration took 80 CPU-s, the clean runs included, and all eight runs of the faulty copy fell 60 to 87% under the tail current, against a 10% window.

### Result

Clean-clone CI of commit 800890e with an empty HOME took 1259 s on 8 cores and 114.3 CPU-minutes, as .ci/run printed, within the 22 minutes and 130 CPU-minutes. It ran every configuration of the 5-bit product with the macro's and the views' beside them. No row, fault, corner, mode or sample was dropped, and the ramp and the agreement kept their steps. Builds and short tests took the first 253 s, then signoff/sesfla.toml took 973 s, its faults 120 s of it.

The same run's figures moved within the spread that the table above shows. Against the CI run of commit 167b5c0, with the fingers one by one, the offset sigma reads 2.73 mV at ss_cold in fast mode against 3.07 mV, the decision time 0.76 ns at ss_hot against 0.78 ns, the SNDR near Nyquist on transistors 32.27 dB against 32.11 dB, and the model's SNDR 31.32 and 31.37 dB against 31.47 and 31.60 dB. The encoder's slacks, 0.350 ns of setup and 0.053 ns of hold, come from its new die as high as the column.

## With Sesfla6

signoff/sesfla6.toml starts beside the 5-bit converter's configuration with three jobs. Its 30-sample offset runs on the slice fixture are most of its cost, and its flow bench routes the Sesfla6 logic and reads its power in one command. It keeps one run of the whole 6-bit converter, the input pole at typical, because each such run holds 4.3 GB (doc/notes/sesfla6-converter-memory.md). The calibrated converter costs 10.2 CPU-s a clock cycle in fast mode and 11.5 in low power, about 40 CPU-minutes a run, so it runs outside CI.

`signoff run signoff/sesfla6.toml -j 3`, run on its own while three converter runs shared the machine, took 2074 CPU-s of user time and 13.8 minutes. The clean-clone CI run of commit f887b6f took 1594 s on 8 cores and 150.0 CPU-minutes in all, and its 5-bit faults failed because neither encoder patch applied. With the patches regenerated, the clean-clone run of commit 85fbed2 went over both budgets, and the README's section on CI gives its times.
