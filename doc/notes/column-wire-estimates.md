# Column wire estimates counted the straps twice

Before the column was drawn, spice/sesfla_adc.spice gave each pitch of vin, ck, vbp and vbl 2 to 3 fF and 1 to 5 ohm, written when the bias and clock lines were meant to run on metal 1 and 2. The drawn slice runs all four on 0.6 um metal 3 straps through its own height, and its extracted netlist already holds their capacitance. The estimates therefore counted each strap's capacitance a second time and gave it up to three times its resistance. The slice fixture of the offset and decision benches, and the clkdrv bench, had the same 3 fF a pitch on ck, which is less than the 5.5 fF that one extracted slice holds on it.

## Fix

We extracted the drawn column and compared each net with 31 extracted slices and the two extracted blocks. The column adds 8 fF on vin (its feed below slice 1) and about 3 fF on each tap (the rlo head of the slice above), and nothing that counts on ck, vbp or vbl. spice/sesfla_column.spice now carries only those capacitors, and 1.57 ohm a pitch on each metal 3 strap. The slice fixture and the clkdrv bench take 1.57 ohm and the extracted slice's own wiring a pitch (5.5 fF on ck, 31 fF on vbp, 68 fF on vbl).

The clock driver's far-slice edge rose above its 100 ps budget under the heavier ck load, and its last stage was widened (doc/notes/clock-driver-edge.md). The README gives the extracted and estimated figures side by side.
