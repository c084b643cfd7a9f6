# The converter deck's clock moved under .option interp

We added `.option interp` to the converter deck to keep its wave files small. The next low-power run at typical then failed in its reader, which found 14 sampling edges in a sine record of 16, although the waves ran to the deck's stop time.

## Cause

In ngspice 45, `.option interp` put the clock's rising edges in the written waves up to 3.9 ns away from where the source puts them. A deck of its own, a 16 ns pulse into an RC with a 160 ps tstep and a 400 ps maximum step, gave the first edge at 4.16 ns with the option and at 8.05 ns without it. The runs of that commit in fast mode were stopped before they ended, since their codes would have been read at the wrong moments.

## Fix

The deck keeps every time point again. Its wave files are larger, and the reader reads them as before.
