# Sesfla6 logic

sesfla6_logic (rtl/sesfla6_logic.sv) holds the 6-bit encoder and the foreground calibration of the 63 slices. The encoder is rtl/sesfla_encoder.sv at BITS = 6, the same RTL that the 5-bit product uses at its default of 5. At BITS = 5 Yosys proves it equivalent to the 5-bit RTL before the parameter was added (tests/encoder/equivalence.sh), and its synthesised netlist is byte-identical to the old one, so the 5-bit flow was not rerun.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | sample clock |
| rst_n | in | synchronous active-low reset, low for at least two clock edges |
| cal | in | a rising edge starts a calibration |
| lowpower | in | mode pin, a change drops ready |
| therm[62:0] | in | q of slices 1 to 63 |
| calen | out | high while the slices compare their own tap with itself |
| trim[377:0] | out | trim[6k+5:6k] drives slice k + 1, offset binary, trim[6k+5] is the sign |
| ready | out | high once a calibration has ended |
| code[5:0] | out | binary code, 3 cycles after the sampling edge, 0 while ready is low |

The SPICE views name the buses bit by bit (therm0 to therm62, trim0 to trim377, code0 to code5) and end with vddd and vssd.

## Calibration

A calibration starts at the release of rst_n or at a rising edge of cal. rst_n is taken through one flip-flop, and cal through two flip-flops and an edge detector, and the start itself is registered, because the start clears 582 registers and must reach them all straight from a flip-flop. calen rises one edge later. After calen rises:

- the trims of all slices sit at code 32 for 32 cycles while the switches and trims settle,
- the six bits follow, sign first, 7 cycles a bit: the trial bit is set, the slices decide on it at the next five edges, and the bit is kept when at least 3 of the 5 decisions are 1,
- calen falls 74 cycles after it rose, and ready rises 4 cycles later, 78 cycles after calen.

Each slice registers its own therm bit for the votes, ahead of the majority filter and apart from the encoder's input register, whose extra load cost the Gray tree 0.5 ns at the slow corner. The strobes that reach the slices (count a vote, decide, the one-hot trial bit) are decoded one cycle ahead from the count and registered.

| Event | Edges after the first edge that samples it |
|---|---|
| release of rst_n to calen high | 2 |
| rising edge of cal to calen high | 3 |
| change of lowpower to ready low | 2 |
| release of rst_n to ready high | 80 |

A rising edge of cal during a calibration is ignored, so holding cal high starts exactly one. A change of lowpower drops ready and stops a calibration in progress, and a new one waits for cal. The search's registers are clock gated with sky130_fd_sc_hd__dlclkp_4, which the RTL instantiates behind sesfla6_clock_gate (a latch and an AND in simulation). Each slice and the strobes have a gate of their own, which drives its registers without a tree of its own. One gate ahead of all of them put about 2 ns of insertion delay on every clock at the slow corner, and one gate for four slices left trim 3.1 ns behind clk there.

The search ends on the largest code whose trip point lies below the tap, so the residue lies between one step below the tap and the tap, with a mean near half a step below it. The half unit on the sign side shifts every trim level alike and does not centre the residue. The logic bench's slice model shows means of -0.45 to -0.56 mV with steps of 1.0 and 1.2 mV. The slice centres it instead: a half-unit cell lowers its trip point by half a step while calen is high and gives it back when calen falls (spice/sesfla6_slice.spice).

## Verification

tests/sesfla6/logic_tb.sv runs the logic against a behavioural model of the slices: offsets of 5 mV sigma per mode from a fixed seed, 0.3 mV of noise on every decision, a trim step of 1.0 mV in fast mode and 1.2 mV in low-power mode, and slice 40 deciding at random. Its cases:

- release of rst_n, with calen and ready counted in edges,
- every code of a ramp in 1/8 LSB steps after calibration, in both modes,
- cal held high for 400 cycles,
- cal pulsed twice during a calibration,
- a change of lowpower, then a calibration in low-power mode,
- a change of lowpower during a calibration.

Every calibration is replayed from the decisions that the model made, and each trial that the slices saw and each kept trim must match the replay. A code must equal the count of taps below vin, within 1 LSB a quarter LSB either side of a tap, and within 2 LSB two taps either side of the random slice, where a random 1 two places above a transition that noise has moved forms a pair that the majority filter keeps. tests/sesfla6/reset_tb.sv holds the logic in reset with therm and cal unknown and counts unknown outputs through the calibration that the release starts.

tests/sesfla6/xspice_check.py replays 112 cycles (reset, a calibration on biased random decisions and some codes) into the RTL and into the XSPICE view in ngspice, and compares calen, ready, code and every trim bit after each edge.

## Flow

The flow places the logic on a die of 100.28 um x 650.08 um between the two slice columns, with the 5-bit encoder's corners (ss at 1.60 V and -40 C, ff at 1.95 V and -40 C), its 5% derate and its SDC rules at 4 ns. Slices 1 to 31 have their therm and trim pins on the left edge from the bottom, slices 32 to 63 on the right edge from the top, 20 um a slice. clk, rst_n, cal, lowpower, calen, ready and code sit at the bottom. trim and calen have the same 1.0 ns output delay as code, because each trial bit must reach its slice before the next sampling edge.

The clock tree is built on clk alone. Each slice's gate drives its ten registers without a tree of its own, and the tree is not balanced against the gates' insertion delay, which kept code within its output delay. Setup is closest on the trim outputs at the slow corner, and hold on the paths from rst_n and therm into the encoder's input register at the fast corner.

## Results

| Check | Result | CPU time |
|---|---|---|
| logic bench, RTL | 0 failures, 80 cycles to ready | 1.3 s |
| logic bench, gates | 0 failures | 1.8 s |
| reset test, RTL and gates | 0 unknown outputs | 0.1 s and 0.5 s |
| XSPICE view against the RTL | 0 mismatches in 112 cycles | 4.6 s |
| synthesis and conversion (make sesfla6) | 2411 cells, 732 flip-flops, 64 clock gates | 3.1 s and 0.7 s |
| flow (flow/sesfla6/run_flow.sh) | setup slack 0.127 ns, hold slack 0.058 ns, 0 route violations | 522 s |

The planted fault tests/faults/sesfla6_stale_vote.patch opens the vote window one edge early. The logic bench reports 31 failures on it, all from the replay.
