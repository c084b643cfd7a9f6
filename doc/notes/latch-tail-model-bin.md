# Latch tail carried 9% more than its mirror ratio

The first latch tail was one finger of w = 30 um against a vbl diode of w = 2 um, a ratio of 15 for 300 uA. The bias bench read 327 uA at typical.

The cause is the kit's binned models. The wide finger and the narrow diode fall in different width bins, whose threshold and mobility differ, so the mirror does not copy by the width ratio alone.

We drew the tail as 16 fingers of the diode's own 2 um (w = 32, nf = 16). It now reads 302 uA at typical.
