.subckt sesfla_bias iref lowpower vbp vbl vdda vssa

* REFERENCE DIODE
xreference1 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode of 4 units, 5 uA each of the 20 uA iref
xreference2 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference3 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference4 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy pgate iref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, 5 uA into the pfet diode

* PFET MIRROR
* Lvt pfets keep pgate near the iref diode's voltage. A standard pfet needs 1.3 V of
* gate drive at ss_cold, which leaves the nfet copy with 0.28 V and a short current.
xpdiode pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode, 5 uA
xpreamp_source1 vbp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 units, 20 uA into the vbp diode
xpreamp_source2 vbp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreamp_source3 vbp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreamp_source4 vbp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_source1 vbl pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 units, 20 uA into the vbl diode
xlatch_source2 vbl pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_source3 vbl pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_source4 vbl pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMPLIFIER TAIL DIODE
* Tail in each slice: nfet_01v8 w=60 l=0.5, 7.5 times this diode, in fingers of 7 um or more
* so that it takes the same model bin as the diode.
xpreamp_diode vbp vbp vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA; one w=60 tail carries 150 uA fast (139 uA at slice 1, where its Vds is 0.19 V)
xpreamp_extra1 vbp vbp preamp_switched vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low power: 4 diodes share 20 uA, one tail carries 37.5 uA
xpreamp_extra2 vbp vbp preamp_switched vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreamp_extra3 vbp vbp preamp_switched vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The switch's drop lifts the sources of the three switched diodes, and the always-on diode
* then takes more than its quarter. With no drop the low-power tail still sits 2% high at
* ss_hot and 3% low at ss_cold, so a wider switch only trades one against the other.
xpreamp_switch preamp_switched lowpower vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; 0.3 mV at 15 uA, 0.4 mV at ss_hot, under 1% on the low-power tail

* LATCH TAIL DIODE
* Tail in each slice: nfet_01v8 w=32 l=0.5 nf=16, 16 fingers of this diode's 2 um. A single
* w=30 finger falls in another model bin and carries 9% more than the ratio.
xlatch_diode vbl vbl vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA; one nf=16 tail carries 300 uA peak fast
xlatch_extra1 vbl vbl latch_switched vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low power: 4 diodes share 20 uA, one tail carries 75 uA peak
xlatch_extra2 vbl vbl latch_switched vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_extra3 vbl vbl latch_switched vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_switch latch_switched lowpower vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; 0.3 mV at 15 uA, 0.4 mV at ss_hot, under 1% on the low-power tail

* DECOUPLING
* The bias lines are decoupled in the slices, a share in each, so the generator carries none.

.ends sesfla_bias
