# First-metal spacing at gate risers and load heads

The first DRC run of the slice reported 26 m1.2 errors (0.14 um) from two causes.

- A first-metal riser drawn as a wire centred on a gate pad reached 0.145 um below the pad's centre, to 0.13 um from the tops of the source and drain stripes next to the gate. This hit the cross-coupled nfets and the latch inputs. Risers now start at the pad's centre, so they end inside the pad.
- The fills that join load heads to each other and to the rails were 2.0 um long, while the generator's head metal is 2.105 um. Where a head ends 0.08 um short of the vdda rail, the uncovered ends of the head kept that gap. The fills now cover the whole head.
