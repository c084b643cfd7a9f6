# Latch offset dominated the first slice

The first StrongARM latch had an input pair of 4/0.3 um and cross-coupled devices of 2/0.3 um. The offset bench read a sigma of 3.08 mV at typical in fast mode, against 2.7 mV for the whole slice in the offset budget.

The latch's drain nodes collapse within about 50 ps of the clock edge and kick back differentially into the preamplifier outputs, whose source resistance is 4 to 5 kohm. The latch's own mismatch is then referred to the input with less than the preamplifier's gain. A run with 10 mV put on one latch input moved the trip point the wrong way, which showed the kickback at work.

We doubled every latch device (input pair 8/0.3 um, cross-coupled pair 4/0.3 um). The sigma is now 2.30 mV at typical and 2.17 mV at worst over the slow corners, from 30 samples each.

The input pair was later halved back to 4/0.3 um, because its gates load the preamplifier outputs (doc/notes/extracted-preamp-slower.md). On the extracted slice the sigma is then 2.92 mV at worst over the slow corners and both modes.
