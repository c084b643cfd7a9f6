# Late tap 16 reached the code through the XOR chain

The encoder first converted Gray to binary ahead of its output register. When vin sits at tap 16, the tap 16 register can resolve late in the cycle. G4 then changes, and through the XOR chain so do B3 to B0, while the output register is about to sample. B4 comes straight from G4 and arrives first, so the register can take the new B4 with the old lower bits.

The late bench shows this on the synthesised encoder, simulated as the kit's transistors at typical. It cuts tap 16's input register out of the netlist and drives its output at 18 times between 0.3 ns and 3.9 ns after the edge, while the input steps between counts 15 and 16. With binary formed ahead of the register, the codes read 17, 17, 17, 19, 23 and 31 for resolutions from 3.2 ns to 3.7 ns, 6 failures in 112 samples.

The five Gray bits now have a register of their own, and binary is formed after it, so a late tap 16 moves G4 alone in one cycle. The same bench reads no failure. The encoder's latency is 3 cycles. The earlier form stays as the planted fault tests/faults/encoder_binary_before_register.patch.
