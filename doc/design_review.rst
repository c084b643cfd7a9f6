Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it
against the specification and the locked rows. A second reading of the plan added case S1.
Each row below gives the failing case, its severity, what we changed, and the run or test
that covers it now, or the later part that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A single 100 ohm res_high_po segment is mostly head resistance, 1.6% mismatch a
       segment, ladder INL up to 0.14 LSB.
     - moderate
     - Each segment is two stripes of w = 5.73 um in parallel, segment 32 too.
     - Schematic of every segment (spice/sesfla_slice.spice, spice/sesfla_column.spice).
       The model bench's ladder mismatch figure and LVS of the drawn slice come later.
   * - R2
     - CI misses its 30-minute aim, and 31 offsets bisected one at a time cost 15 CPU-min.
     - moderate
     - Offsets bisected inside one ngspice session, low-power decks set the maximum
       step, faults aimed at single-corner rows.
     - CI wall time of a clean-clone run, recorded in the README.
   * - R3
     - The IR budget used a wrong threshold, so the gain needed an impractical pair.
     - moderate
     - IR drop up to 0.45 V with high resistors, pair W/L of 80 (28 um / 0.35 um since F3).
     - offset_sigma row; preamp_gain printed by the offset bench.
   * - R4
     - With low resistors at the slow corner the gain falls and the offset sigma rises.
     - moderate
     - Gain budget set at low resistors; crossing run at ss_cold with low resistors.
     - Offset runs at the four crossings (doc/crossings.md): sigma at most 3.34 mV, at
       ff_hot_low_vdd in low-power mode, a margin of 0.66 mV, so no project row is needed.
   * - R5
     - The preamplifier tail has no headroom at tap 1 at ss_cold.
     - moderate
     - Tail Vdsat of 0.12 V or less; the slice benches measure the slice at tap 1.
     - offset_sigma and decision_time rows, both at tap 1.
   * - R6
     - 31 latch tails kick the shared vbl line by about 60 mV at each clock edge.
     - moderate
     - MOS decoupling of about 35 pF on vbl and 6 pF on vbp; slice benches load vbl and ck
       with 30 copies of the clocked tail.
     - decision_time row with the tail fixture; vbl_kick_mv printed by the decision bench
       (10.3 mV at typical, in a fixture whose tails never stop conducting).
   * - R7
     - The agreement ramp's step uses about half of the 0.15 LSB limit.
     - moderate
     - Step of 1/16 LSB, transitions at the midpoints, the model replaying the same input
       samples.
     - agreement row (later part).
   * - R8
     - Two statements about the encoder were wrong (bubble cost without the filter, and
       the fan-out of a slice).
     - moderate
     - Text corrected; the majority filter stays.
     - Encoder bench: every code, every single bubble, and a late slice at tap 16.
   * - R9
     - A transient start can leave SR latches at mid-rail, and no wake-up time is given.
     - moderate
     - Benches ignore codes until rst_n is released and two more cycles pass; wake-up and
       mode-change times come from a run.
     - ramp bench (benches/ramp_codes.py and its tests); bias bench prints wakeup_ns and
       mode_change_ns for the datasheet.
   * - R10
     - A model row with samples is voided if both draws print the same.
     - moderate
     - The model bench prints its extracted parameters beside its results.
     - yield row (later part).
   * - S1
     - vin at tap 16 leaves T16 metastable, resolving late. If Gray is converted to binary
       before any register, G4 moves and the XOR chain moves B3 to B0 in the same cycle,
       so the code can read 31 where 15 or 16 is right.
     - serious
     - The five Gray bits are registered, and binary is formed after that register. The
       encoder latency is 3 cycles, and the benches align codes with that.
     - late_tap16 row (bench late: gates as transistors, tap 16's register resolving at 18
       times in the cycle), with the earlier form as a planted fault; encoder bench.

Review of the first converter
-----------------------------

The netlists, benches and CI results of the first converter were read, and a few runs were
made with copies of its benches. The plan was then changed for F1 and F3 and reviewed again
(G1 to G4). Each case below is closed as fixed, or accepted with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - All bias decoupling sat at the slice 1 end. With the slice under test at position
       31 the vbl kick was 88 mV at ss_hot and 75 mV at ss_cold, fast mode, against 10 mV.
     - moderate
     - Each slice carries its share of decoupling, 160 um2 of lvt gate on vbl and 40 um2 on
       vbp (about 32 pF and 8 pF over the column); the bias generator carries none. The slice
       fixture places a slice under test at each end of the column, and each of the 29 tail
       copies between them carries the same share, one pitch apart.
     - decision bench: vbl_kick_mv and vbl_kick_far_mv (project row vbl_kick, at most
       10 mV), decision_ns as the worse end; offset bench: offset_far_mv (project row
       offset_far_sigma).
   * - F2.1
     - The preamplifier tail at slice 1 carries 137 uA at typical against 149 uA
       mid-column, because its drain sits about 0.5 V below the vbp diode's.
     - minor
     - Accepted. The offset and decision benches run at tap 1 and include the lower gain, and
       both rows hold there. A diode that tracks the column's drain voltage would add a
       replica to every slice for a 10% spread in one slice's gain.
     - offset_sigma and decision_time rows at tap 1; bias bench tail_pre_ua.
   * - F2.2
     - In low-power mode the latch tail falls by 3.65 rather than 4 (302 uA fast, 83 uA low
       power, at typical).
     - minor
     - Accepted. The tail sits at a lower drain voltage than the vbl diode in fast mode and
       a higher one in low-power mode, so channel-length modulation puts it 6% under the
       ratio in one mode and 3% over in the other. Low-power mode draws about 0.1 mW more
       than planned, inside the 4.5 mW row.
     - power_lowpower row; bias bench tail_latch_ua.
   * - F2.3
     - The latch tail is in triode at ss_hot in fast mode (251 uA), because the latch
       input pair at 1.22 V of common mode leaves it about 0.15 V.
     - minor
     - Accepted. A slower latch costs decision time only, and the worst decision time in
       fast mode, 0.74 ns, is under half of the 1.6 ns row.
     - decision_time row at ss_hot.
   * - F2.4
     - All bias decoupling sat in the bias block at the slice 1 end.
     - moderate
     - Fixed as F1.
     - As F1.
   * - F2.5
     - The clock edge at the far slice is 115 to 118 ps at the slow corners, against a
       100 ps budget that binds at typical.
     - minor
     - Accepted. The budget holds at typical (94 ps), and the decision time, measured from
       the slice's own ck, holds at both slow corners and both ends of the column.
     - clkdrv bench edge_ps; decision_time row.
   * - F3
     - In fast mode the preamplifier lagged a fast, large input, by more for a falling
       input than for a rising one. A 200 mV step about tap 1 at typical crossed zero
       108 ps after a rising input and 263 ps after a falling one, and a full-scale sine
       near 119 MHz gave a third harmonic near -24 dBc.
     - serious
     - Three recorded attempts, with the topology unchanged. The pair is shortened from
       40/0.5 um to 28/0.35 um at the same W/L, which halves its gate capacitance on the
       common source node. The layout keeps the outputs short and ties the pair's dummies
       to vssa. The latch input pair is halved to 4/0.3 um. The step lags fell to 80 and
       180 ps extracted, but the best SNDR is 24.4 dB extracted, short of the 29 dB aim,
       and we went on with it.
     - sine bench (make sine, 128 samples, 61 cycles, typical, fast mode) and preamp_step
       bench; figures in the README, doc/notes/preamp-large-signal.md and
       doc/notes/extracted-preamp-slower.md.
   * - G1
     - The 20 pF minimum on vbl cannot hold the 10 mV kick, which scales as
       1/(C + 1.5 pF).
     - moderate
     - 160 um2 of lvt gate on vbl in every slice, about 32 pF over the column.
     - vbl_kick row: 8.5 mV at the far end at ss_hot, extracted slice.
   * - G2
     - Once the decoupling moves into the slices, a slice fixture without it would read a
       kick near 120 mV and starve every latch tail it measures.
     - moderate
     - Each tail copy in the fixture (benches/slice_fixture.spice) carries the slice's
       vbl and vbp shares, one column pitch (5 ohm) apart.
     - decision bench, vbl_kick_mv and vbl_kick_far_mv.
   * - G3
     - Current or load resistance alone cannot reach 29 dB of SNDR near Nyquist inside
       15 mW without taking the offset sigma to about 6 mV.
     - moderate
     - SNDR on transistors is a recorded figure aimed at 29 dB, not a row. The pair's
       capacitance on the common source node was the lever tried, within three recorded
       attempts.
     - sine bench; doc/notes/preamp-large-signal.md.
   * - G4
     - A model with a linear preamplifier pole would read about 31.5 dB near Nyquist while
       the transistors read far less.
     - moderate
     - The model takes each slice's rising and falling lag against input slope from
       full-scale ramps of the column at its corner. Mismatch-free at typical it reads
       23.6 dB against 24.4 dB from the extracted sine bench. With every slice given the
       median lag it would read about 30 dB, so the spread of the lag along the column
       is what the model finds.
     - model and agreement benches (sndr_nyquist and agreement rows);
       doc/notes/model-first-runs.md.

Review of the converter as built
--------------------------------

The landed converter was read again, with a few runs on copies of its benches, and the plan
was changed for the tap decoupling, the supplies, the drawn blocks and CI's budget, then
reviewed once more (I1 to I4). Every row below is closed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - H1
     - The input couples into the ladder through the 31 input pairs, and the 100 ohm
       segments let tap 16 move by up to 89 mV at the sampling edges with a full-scale sine
       at 117 MHz. The mid-column slices then seem to lag, and SNDR was 24.4 dB.
     - serious
     - Every slice carries a 2 pF MIM capacitor from its tap to vrefn, drawn at the left end
       of the slice (now 149.55 um long). On the extracted slice at typical in fast mode the
       taps move by at most 5.1 mV and the 128-sample sine reads 31.8 dB, against 31.5 to
       31.9 dB for an ideal quantizer. The lag spread that the notes had put on the preamplifier
       came from the taps (doc/notes/tap-disturbance.md).
     - Rows sndr_transistors and tap_disturbance on the sine bench (64 samples at
       121.1 MHz), `make sine` for the 128-sample record, and the model bench's lag tables.
   * - H2
     - The slice ran vdda and vssa on single 0.6 um metal 3 lines, and no bench had any
       supply resistance. A column fed from one end held slice 31's vssa 65 mV above slice
       1's.
     - serious
     - vdda runs on an 8 um metal 4 strap, vssa on the 42.6 um bottom plate of the vbl
       capacitor, both through the full height and fed from both ends of the column. The
       column wire estimates in spice/sesfla_column.spice give every slice its own vdda, vssa
       and vrefn nodes with one pitch of drawn strap between them (0.1175, 0.022 and
       0.0155 ohm). The worst slice's mean drop reads 2.8 mV on vdda and 0.5 mV on vssa.
     - Row supply_drop on the power bench, typical, fast mode.
   * - H3
     - CI took 4533 s on 8 cores, and 340 CPU-minutes in a second run, so it would not end
       within two hours on a machine with 2 cores.
     - serious
     - The ramp, agreement and sine decks simulate the encoder as XSPICE logic from its
       gate-level netlist, and the power and late decks keep the kit transistors. The bias
       decoupling in the slice is two MIM capacitors instead of ten MOS fingers. The model
       bench runs its column decks in one ngspice session, and the model, offset and late
       decks use KLU. Clean-clone CI of commit 9edf73e then took 1692 s on 8 cores and
       154.9 CPU-minutes, every row and fault kept.
     - CI wall time and CPU time printed by .ci/run; the cost table in the README;
       doc/notes/ci-budget.md.
   * - H4
     - The decision row of the drawn slice stayed open because the bias generator and the
       clock driver were not drawn, and no bench saw the column's own wiring, supplies or
       abutment.
     - moderate
     - The bias generator (its mirror in common centroid with dummies) and the clock driver
       (fingers of 4 um) are drawn by their own scripts, and every bench simulates their
       extracted netlists. The column script abuts the 31 slices, places segment 32 above
       them and both blocks below slice 1, and draws the feeds, the ladder foot and the
       ports. Drawing them found the low-power switch drop, the clock edge under the drawn
       ck load and the strap estimates counted twice (doc/notes/bias-lowpower-switch.md,
       clock-driver-edge.md and column-wire-estimates.md).
     - signoff/bias.toml, signoff/clkdrv.toml and signoff/column.toml, each with DRC, LVS
       and its rows; the decision row of signoff/slice.toml on all three drawn blocks; the
       ramp on the extracted column.
   * - H5
     - The model bench ran an operating point only to read taps that its offset search
       already returns, and the datasheet plots repeated the agreement bench's replay loop.
     - minor
     - The taps come from the offset search, and agreement_bench.replay_transitions serves
       the bench and the plots.
     - tests/test_model.py and tests/test_datasheet_plots.py. The model run at tt in fast
       mode read the same noise, bandwidth and lags as before, and offset mean and sigma
       and tau within 0.01 mV and 0.02 ps (doc/notes/ci-budget.md).
   * - I2
     - The plan's own costs sum to about 220 CPU-minutes with the faults, and the measured
       ones to far more.
     - moderate
     - Each bench's cost a run is measured in a clean-clone CI run and tabled in the
       README with its run counts, and the levers of H3 bring the sum within 180.
     - As H3.
   * - I1
     - Tap capacitors returned to the slice's own vssa would hand the taps its bounce at
       every clock edge.
     - serious
     - The tap capacitors return to vrefn, which carries no slice current and runs on the
       capacitors' own bottom plates as a 60.5 um metal 4 strap. The sine bench's tap
       disturbance is measured with the strap resistances in place.
     - As H1.
   * - I3
     - A 10 mV drop on a far slice's vssa takes about 15% off its tail current, twice what
       the plan had assumed.
     - moderate
     - The straps are sized to 5 mV of mean drop at the worst slice, and meet it with
       room: 2.8 mV on vdda and 0.5 mV on vssa at typical in fast mode.
     - As H2.
   * - I4
     - A column extracted with capacitance only joins each supply into one node, so its
       drawn straps would never be simulated.
     - moderate
     - Extraction stays capacitance only. The supply drop is held by the drawn strap widths
       and the estimates in spice/sesfla_column.spice taken from them, which every
       whole-converter bench of signoff/sesfla.toml simulates. signoff/column.toml says so
       beside its cell.
     - Row supply_drop; the table of drawn and estimated figures in the README.

Review of the plan for the macro and for Sesfla6
------------------------------------------------

The plan gained the macro drawn as one cell with its views, and Sesfla6, the 6-bit converter
with foreground offset calibration. One more review read the specification and the whole plan
and worked cases by reading and arithmetic, without simulating. J4 and J5 bear on the 5-bit
macro and on CI's cost. The others bear on Sesfla6, and the rows named below cover them on the
schematic of its slice and converter.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - J1
     - A trim sunk into one preamplifier output cannot reach ±31 mV: 15 uA is needed at
       0.49 mS a side, and sunk one-sided it drops the common mode by 64 to 87 mV and
       leaves the trimmed side 0.04 V of saturation margin at tap 63.
     - serious
     - A common-mode neutral trim that sinks from one output and sources a matched current
       into the other, 15 uA full scale, inside the preamplifier's IR-drop budget.
     - signoff/sesfla6.toml at ss_cold and ss_hot in both modes: untrimmed_offset_sigma,
       trim_margin, calibrated_offset_sigma, preamp_ir_drop and trimmed_side_margin (tap 63).
       The trim steers a 6-bit current DAC between the two outputs, so their sum stays put
       without a matched source (doc/notes/sesfla6-trim.md).
   * - J2
     - The votes of the search are taken while the comparator still remembers its last
       decisions, so a residue of +0.8 mV can read low five times and end 1.8 mV off, and a
       sign-magnitude search leaves its residue on one side.
     - serious
     - A comparator-memory row on the 6-bit slice fixture at every corner, the memory's
       cause removed in the 6-bit slice, half a unit on the sign side, 7 cycles a bit.
     - memory_after_low and memory_after_high on the slice fixture at ss_cold and ss_hot in
       both modes, and calibrated_offset_sigma. The memory came from the NAND SR latch
       (doc/notes/sesfla6-comparator-memory.md). A search that keeps the highest code below
       the tap leaves its residue up to a step low whatever the half unit does, so a half-unit
       cell lowers the trip point by half a step while calen is high (spice/sesfla6_slice.spice).
   * - J3
     - A calibration after power-up or a change of lowpower runs on bias lines that have
       not settled, since the lines take 2.3 to 2.6 us and the calibration ends after 288 ns.
     - serious
     - rst_n and cal wait for the wake-up time measured on the 6-bit bias bench, and a change
       of lowpower drops ready.
     - bias_wakeup and bias_mode_change (benches/sesfla6_bias.sp, typical), given in the README
       as the wait before rst_n or cal, and the logic bench's lowpower case in logic_bench.
   * - J4
     - The macro's LVS fails, because vssa and vssd meet in the p-substrate under the slices
       and the encoder's tap cells.
     - serious
     - The macro's script draws the kit's substrate marker over the encoder, so vssd extracts as a
       net of its own and LVS matches each ground to its port. The two still meet in the silicon's
       substrate, and the datasheet asks that both be held at one potential.
     - LVS of signoff/macro.toml.
   * - J5
     - Sesfla6 cannot fit CI at its plan's cost, and the 5-bit configurations already
       measure 153 to 191 CPU-minutes.
     - serious
     - The 5-bit configurations are brought to 130 CPU-minutes first. Sesfla6's cost a
       cycle is measured on one run before its rows enter CI, and its corner runs stay a
       recorded make target while they do not fit.
     - The clean-clone CI run, which prints its wall time and CPU minutes, and the lever
       table in doc/notes/ci-budget.md. The calibrated converter's cost a cycle is measured
       and given in the README, its rows stand in signoff/sesfla6_converter.toml, run by
       `make sesfla6-converter` and `make sesfla6-corners`, and signoff/pending lists them.
   * - J6
     - At a quarter current gm/ID rises, so a trim unit scaled by 1/4 gives 0.63 to 0.69 of
       the fast step and a range of 3.7 to 4 sigma in low power.
     - minor
     - The trim unit has its own ratio in low power, about 1/2.6, so the step stays between
       0.5 and 1.6 mV in both modes.
     - trim_step_up, trim_step_down, trim_monotonic and trim_carry at ss_cold and ss_hot in
       both modes. The trim's common device keeps more than a quarter of its current in low
       power, so the step stays within 20% of the fast one without a switch.
   * - J7
     - A host that holds cal high until ready sees ready for one cycle before a new
       calibration starts.
     - minor
     - A calibration starts on a rising edge of cal, taken through two flip-flops.
     - The logic bench's cases with cal held high and cal pulsed during a calibration, in the
       logic_bench row.
   * - J8
     - 63 pairs of 4.9 um2 load vin with about 2.0 pF before the wire and the switches,
       which leaves no room under the 2.1 pF that 1.5 GHz from 50 ohm allows.
     - minor
     - Pairs of about 3 um2, about 20 fF a slice, and the limit kept.
     - vin_pole (benches/sesfla6_vin_pole.sp at typical and ss_hot), the vin_load stretch row,
       and sndr_transistors in signoff/sesfla6_converter.toml. The calibration switches still
       load vin with more than the plan allows, and both rows stand in signoff/pending.
