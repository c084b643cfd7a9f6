# Model bench gave no yield for a column with weak preamplifiers

The first CI run with the model benches (commit 6b695dd) did not catch the planted preamplifier fault, in which the vbp diode is drawn at the tail's size. At ss_cold in fast mode the model read a preamplifier gain of about 1.3, an offset sigma of 8.4 to 8.8 mV and a yield of 48.8 and 56%, so those runs failed the row as they should. At ss_hot in fast mode the bisection found a trip point beyond its range of plus or minus 40 mV in both samples. The bench then stopped with an error and printed no yield, and signoff counts a run without a value as no change from pass to fail, so the fault stood as not caught.

The range came from the offset bench, where 40 mV is ten sigma of a working slice. The model bench has to give a figure for a column that is far from working too, because its yield is the row that judges such a column.

The model bench now bisects over plus or minus 100 mV (four LSB) in 12 steps, which keeps a resolution of 0.05 mV. A trip point beyond that still stops the bench, since a transition four LSB off is a broken converter rather than a yield question.

With the wider range the fault reads a gain of 1.07 to 1.14, an offset sigma of 12.3 to 12.9 mV about a mean of -19 mV and a yield of 4.4 and 7.2% at ss_hot in fast mode (`signoff sim signoff/sesfla.toml model --corner ss_hot --at lowpower=0 --samples 2` on a patched copy). The mismatch-free column at typical gives the same offsets as before within the old resolution.
