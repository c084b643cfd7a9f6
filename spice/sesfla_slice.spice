.subckt sesfla_slice vin tap rlo ck vbp vbl lowpower q vrefn vdda vssa

* LADDER SEGMENT
xsegment_a rlo tap vssa sky130_fd_pr__res_high_po_5p73 l=2.2 ; about 200 ohm a stripe
xsegment_b rlo tap vssa sky130_fd_pr__res_high_po_5p73 l=2.2 ; two stripes halve the head mismatch

* TAP CAPACITOR
* The input reaches every tap through its pair's gate and drain capacitance. The capacitor
* returns to vrefn, which carries no slice current, so the taps do not take up the bounce of vssa.
xdecap_tap tap vrefn sky130_fd_pr__cap_mim_m3_2 w=57 l=17.5 ; 2 pF, holds a tap within 5 mV at the sampling edges with a full-scale sine near Nyquist

* PREAMPLIFIER PAIR
* preamp_p is the drain on the tap side, so it rises when vin is above tap.
xpair_in preamp_n vin preamp_source vssa sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 ; W/L 80 for gm/ID near 13, and 9.8 um2 halves the gate capacitance on preamp_source at about 2.5 mV of offset
xpair_tap preamp_p tap preamp_source vssa sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xpair_dummy preamp_source vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=0 as=2.03 pd=0 ps=14.58 ; a pair finger at each end, held off, its inner side counted in the pair
xpreamp_tail preamp_source vbp vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9 ; 7.5 times the vbp diode, 150 uA fast, in 7.5 um fingers

* PREAMPLIFIER LOADS
* Each side is four equal units in series. The switch shorts the top three in fast mode,
* so the load is R at full current and 4R at a quarter, and the IR drop stays the same.
xload_p1 vdda load_p1 vssa sky130_fd_pr__res_high_po_1p41 l=16 ; unit R, IR drop near 0.45 V at tap 31 with high resistors
xload_p2 load_p1 load_p2 vssa sky130_fd_pr__res_high_po_1p41 l=16
xload_p3 load_p2 load_p_mid vssa sky130_fd_pr__res_high_po_1p41 l=16
xload_p4 load_p_mid preamp_p vssa sky130_fd_pr__res_high_po_1p41 l=16
xload_n1 vdda load_n1 vssa sky130_fd_pr__res_high_po_1p41 l=16
xload_n2 load_n1 load_n2 vssa sky130_fd_pr__res_high_po_1p41 l=16
xload_n3 load_n2 load_n_mid vssa sky130_fd_pr__res_high_po_1p41 l=16
xload_n4 load_n_mid preamp_n vssa sky130_fd_pr__res_high_po_1p41 l=16
xshort_p load_p_mid lowpower vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few percent of R when on
xshort_n load_n_mid lowpower vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STRONGARM LATCH
xlatch_in_p drain_p preamp_p common vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.2 um2, the smallest gate that keeps the offset row, since its capacitance loads the preamplifier
xlatch_in_n drain_n preamp_n common vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_np latch_p latch_n drain_p vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as wide as the input pair, regenerates fast with little mismatch
xcross_nn latch_n latch_p drain_n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pp latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the nfet half of the cross pair
xcross_pn latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_lp latch_p ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch, resets within the low half period and keeps ck light
xreset_ln latch_n ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dp drain_p ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn drain_n ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH TAIL
* The clocked device sits above the mirror, so the node next to vbl only moves by the
* tail's drain voltage and the gate sees Cgd rather than a swinging source.
xclocked common ck foot vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch, small drop at 300 uA
xlatch_tail foot vbl vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 16 fingers of the vbl diode, 300 uA peak fast

* SR LATCH
* latch_p falls when vin is above tap, which sets q.
xset_p1 q latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NAND2, drives one flip-flop input and its wire
xset_p2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_n1 q latch_p set_stack vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_n2 set_stack qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p1 qb latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n1 qb latch_n reset_stack vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n2 reset_stack q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
* Each slice carries its share of the bias line decoupling, so that the far end of the
* column is held as firmly as the end at the bias generator. MIM capacitors over the slice
* are linear and one element each in simulation.
xdecap_vbl vbl vssa sky130_fd_pr__cap_mim_m3_2 w=38.5 l=17.5 ; 1.2 pF at low cap, the most that an lvt gate of 160 um2 holds at the vbl voltage
xdecap_vbp vbp vssa sky130_fd_pr__cap_mim_m3_2 w=9.6 l=17.5 ; 0.3 pF at low cap, the most that an lvt gate of 40 um2 holds at the vbp voltage

.ends sesfla_slice
