# Calibration switch too slow and unequal

The calibration switch puts vin or the slice's own tap on the vin-side gate of the pair through two transmission gates. Two faults of its first sizing showed on the fixture.

## Slow at the bottom of the range

The first switch was a standard nfet of 1/0.15 um beside a pfet of 2/0.15 um. At tap 1 at ss_cold the nfet's source sits at 0.76 V, and with the body effect its threshold leaves it nearly off, while the pfet has 0.76 V of gate drive. After a 50 mV step of vin the gate took about 8 ns to settle, so the first decisions after the step still saw the old input. The memory bench read this as a trip point 16 mV or more away from rest.

We first moved both devices to low-threshold ones and widened them to nfet_01v8_lvt 4/0.15 um and pfet_01v8_lvt 6/0.35 um. The pole from vin to the gate rose to 2.7 GHz or more, but the slice then loaded vin with 41 to 54 fF, since the low-threshold pfet's 0.35 um minimum length puts 2.1 um2 of channel on vin.

Only the nfet needs the low threshold, because the pfet has at least 0.75 V of gate drive over the whole range. The switch then became nfet_01v8_lvt 4/0.15 um beside pfet_01v8 5/0.15 um. The noise bench finds the lowest pole at vin = 1.15 V, where both devices are weakest: 1.45 GHz in fast mode and 1.30 GHz in low power at ss_cold, against 1.25 GHz. A switch of 3 and 4 um gave 1.21 GHz in low power, where the pair's larger gain multiplies its gate-drain capacitance further.

## Unequal source resistance in calibration

The tap-side gate was first left at the minimum size, since the tap has 32 cycles to settle. The mismatch-free residue after the search then read -2.6 and -3.0 mV in fast mode and -1.4 and -1.2 mV in low power at ss_cold and ss_hot, where the search alone leaves a residue between minus one step and zero.

The latch kicks the preamplifier outputs at every clock edge, and the kick reaches the vin-side gate through the pair's gate-drain capacitance. The gate's source resistance sets how much of the kick is still there when the next decision starts. With a small tap-side switch that resistance was several times larger in calibration than in conversion, so the slice was calibrated with a different offset from the one it converts with.

The tap-side switch is now the same size as the vin-side one. With the 4 and 5 um switch, before the search-centring cell, the mismatch-free residue after the search is -0.47 and -0.53 mV at ss_cold and -0.16 and -0.97 mV at ss_hot, in fast and low-power mode, each within one step below the tap.

## Load on vin

The 4 and 5 um switch loaded vin with 38 to 42 fF at 100 MHz at the slow corners, against the 20 fF a slice that the input bandwidth allows. The switch now has a 2.5 um nfet beside the 5 um pfet on both sides, since the nfet sets the pole only near the bottom of the range. With the pair at 12/0.3 um the slice loads vin with 35 to 39 fF, and the switch pole is 1.35 GHz or more at ss_cold. doc/notes/sesfla6-input-load.md gives the sizes that we tried.
