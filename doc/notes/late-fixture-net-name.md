# Late tap 16 fixture found its register by a net name

The first late fixture cut the register whose output net was padded16, the name that synthesis gave tap 16's register in the current encoder. In the copy with the majority-filter fault, synthesis named that net after another RTL signal, the fixture found no register, and the fault's build failed, so signoff counted the fault as not caught.

The fixture now follows the data path from the therm15 port to the one flip-flop that takes it, directly or through the reset gate, and cuts that register whatever its output is called. Its tests cover a register behind a gate, a register fed straight from the port, a port with no register and a port with two.
