# First clock driver too slow at the far slice

The first clock driver, with a last stage of 16/40 um, gave a 141 ps edge at the far slice into the 31 latch clocks and the metal2 column wire. The budget is 100 ps at typical.

We widened the last stage to 24/72 um and kept a taper of about three between stages. The clkdrv bench reads 94 ps and 16 ps of skew at typical. At the slow corners the edge is 115 to 118 ps, where no budget applies.
