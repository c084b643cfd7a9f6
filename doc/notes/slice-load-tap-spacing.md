# Load resistors too close to the substrate tap

With the load array's bottom stripe at y = 0.9 um, Magic reported poly.9 three times: a high-resistance poly stripe must keep 0.48 um from any diffusion, and the substrate tap strip under the vssa rail ends at 0.49 um, 0.41 um away. KLayout's deck did not flag it.

We moved the array up by 0.1 um. Its top stripe is a dummy tied to vdda, so its head may run into the vdda rail, and the next slice's tap strip is 0.9 um above the top stripe.
