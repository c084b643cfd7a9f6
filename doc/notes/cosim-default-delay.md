# d_cosim added a nanosecond to clock-to-code

With the encoder as RTL in d_cosim, clock to code first read 1.04 ns, against about 0.25 ns for the gate-level netlist.

The bridges were set to 10 ps, but d_cosim has a delay parameter of its own, which defaults to 1 ns.

We set delay=10p on the d_cosim model as well. Clock to code is now 43 to 64 ps through the wrapper.
