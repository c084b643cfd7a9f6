# Preamplifier IR drop over its budget

The first preamplifier loads were four res_high_po units of 1.41/22 um a side. With high resistors the IR drop at tap 31 was 0.50 to 0.54 V, against a budget of 0.45 V, which leaves the pair too little drain voltage at the top of the ladder.

The tail current is fixed by the mirror, so the drop follows the load resistance alone. We shortened each unit to 1.41/16 um. An operating point with high resistors in fast mode now gives 0.41 V at ss_cold, 0.44 V at ss_hot and 0.37 V at typical at tap 31. The pair there keeps 0.35 V of drain voltage against a saturation voltage of 0.11 V.
