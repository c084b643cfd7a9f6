# Encoder missed setup at the slow corner

The first routed encoder had -0.29 ns of setup slack at the slow corner, on the path from the therm register through an or4_1 (1.21 ns) and an o41a_1 (0.89 ns) into gray_q[0].

The flow's repair_timing did not resize those cells, and a wider or4_4 made the path slower still, because the four-input OR stacks four pfets in series.

We keep or4, nor4 and o41a cells out of the mapping in both rtl/encoder_synth.tcl and the flow. abc then maps the wide sums onto smaller cells, and setup slack at the slow corner is +0.55 ns.
