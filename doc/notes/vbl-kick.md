# Latch bias line kicked past its budget

With 23 pF of MOS decoupling on vbl, the decision bench read a kick of 13.2 mV at typical and up to 12.7 mV at the slow corners in fast mode, against a budget of 10 mV.

The kick follows the clock. When ck rises, the clocked device lifts the drain of every latch tail, and the tails' gate-drain capacitance pulls vbl up until ck falls again. The step is this charge over the decoupling, so it falls only with more capacitance on the line. The bench's 30 copies of the clocked tail are drawn with their drains on vdda, so they conduct for the whole high phase, which is harsher than a latch that stops drawing current once it has decided.

We raised the decoupling to 24 units of 200 um2, about 35 pF. The bench now reads 10.3 mV at typical, 7.6 mV at ss_cold and 9.3 mV at ss_hot, and the decision time is unchanged (0.39, 0.47 and 0.53 ns). The bias lines take longer to charge after power-up, 1.57 us in fast mode at typical.
