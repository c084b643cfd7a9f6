# First clock driver too slow at the far slice

The first clock driver, with a last stage of 16/40 um, gave a 141 ps edge at the far slice into the 31 latch clocks and the metal2 column wire. The budget is 100 ps at typical.

We widened the last stage to 24/72 um and kept a taper of about three between stages. The clkdrv bench reads 94 ps and 16 ps of skew at typical. At the slow corners the edge is 115 to 118 ps, where no budget applies.

## On the drawn column

Once the column was drawn, the clkdrv bench took each pitch's load from the drawing: the 0.6 um metal 3 ck strap (1.57 ohm) and the ck wiring that one extracted slice holds (5.5 fF), in place of the 3 fF and 2.5 ohm of the old estimate. On the extracted driver the rising edge at the far slice then read 104.7 ps at typical, over the 100 ps budget.

We widened the last stage to 32/96 um, in 8 and 24 fingers of 4 um, which makes the taper from stage 3 about 3.7. On the extracted driver at typical the far-slice edge now reads 90.7 ps rising and 81.9 ps falling, with 11.7 ps of skew and 296 ps from the clk pin to the far slice (`signoff run signoff/clkdrv.toml`). The driver grew from 16.2 to 20.04 um wide and still fits beside slice 1's vbp strap.

The delay from the clk pin to the far slice grows to 408 ps at ss_cold_low_r (doc/crossings.md). With the slowest decision time measured there, 1.148 ns in low-power mode, q is valid 1.56 ns after the clk pin's edge, inside the 2.0 ns input delay that the encoder's SDC gives therm.
