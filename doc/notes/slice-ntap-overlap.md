# N-tap strips without diffusion past the contact

The n-well ties of the switch well and of the latch well were first painted as bare n-tap contacts with local interconnect over them. Magic reported licon.7 at both ends of each strip, because n-tap diffusion must extend 0.12 um past the contact in one direction.

The strips now paint n-tap diffusion 0.12 um beyond the contacts along their length, as the kit's own substrate-tap helper does for p-taps.
