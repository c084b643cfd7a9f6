# SR latch devices too close to share a diffusion

The first drawing of the SR latch put the two pfets of each NAND, and the two series nfets, on one diffusion each, as a standard cell would. Both devices are 0.15 um long and the kit's generator draws each with its own poly contact pad, 0.33 um wide. At the 0.44 um pitch of a shared stripe the pads of neighbouring gates sat 0.11 um apart, and DRC reported poly.2 (0.21 um) and li.3 (0.17 um) at every pair.

The generator avoids this inside one multi-finger device by alternating the contacts top and bottom, but the NAND's gates have different nets and both pads must face the other half of the latch.

We gave each SR device its own diffusion, 0.3 um from its neighbour, and joined the shared node (q, qb or the stack node) with a short first-metal strap across the gap. The gate risers now sit 1.03 um apart, which also cleared the m1.2 errors where their via pads met.
