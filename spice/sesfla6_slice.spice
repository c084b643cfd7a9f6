.subckt sesfla6_slice vin tap rlo ck vbp vbl lowpower calen trim0 trim1 trim2 trim3 trim4 trim5 q vrefn vdda vssa

* LADDER SEGMENT
xsegment_a rlo tap vssa sky130_fd_pr__res_high_po_5p73 l=2.2 ; about 200 ohm a stripe
xsegment_b rlo tap vssa sky130_fd_pr__res_high_po_5p73 l=2.2 ; two stripes halve the head mismatch

* TAP CAPACITOR
xdecap_tap tap vrefn sky130_fd_pr__cap_mim_m3_2 w=57 l=17.5 ; 2 pF to vrefn, which carries no slice current

* SWITCH CONTROL
* The vin gate turns on only while calen and its delayed copy are both low, and the tap gate
* only while both are high, so the two never conduct together.
xcontrol_inv1_n calen_b calen vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gates, static outside calibration
xcontrol_inv1_p calen_b calen vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xcontrol_inv2_n calen_late calen_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcontrol_inv2_p calen_late calen_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtap_nand_p1 tap_on_b calen vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtap_nand_p2 tap_on_b calen_late vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtap_nand_n1 tap_on_b calen tap_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap_nand_n2 tap_stack calen_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap_inv_n tap_on tap_on_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap_inv_p tap_on tap_on_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xvin_nor_p1 vin_stack calen vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xvin_nor_p2 vin_on calen_late vin_stack vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xvin_nor_n1 vin_on calen vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvin_nor_n2 vin_on calen_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvin_inv_n vin_on_b vin_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvin_inv_p vin_on_b vin_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* CALIBRATION SWITCH
* The nfets are low-threshold, since the body effect left a standard nfet nearly off at tap 1
* at ss_cold and the gate then took several cycles to follow a step of vin. The pfets keep
* the standard threshold, because a low-threshold pfet's 0.35 um length doubled the load on vin.
* The pfet sets the pole over most of the range, so it keeps its width while the nfet is halved.
xswitch_vin_n gate vin_on vin vssa sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; carries the bottom of the range
xswitch_vin_p gate vin_on_b vin vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; carries the top of the range, where the nfet is off
xswitch_tap_n gate tap_on tap vssa sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as the vin gate, so the latch's kick meets the same source resistance in calibration
xswitch_tap_p gate tap_on_b tap vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PREAMPLIFIER PAIR
* preamp_p is the drain on the tap side, so it rises when vin is above tap.
xpair_in preamp_n gate preamp_source vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 3.6 um2 a side, the longer channel buys offset margin for about 2 fF on vin
xpair_tap preamp_p tap preamp_source vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpreamp_tail preamp_source vbp vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 ; 3.75 times the vbp diode, 75 uA fast, in 7.5 um fingers

* PREAMPLIFIER LOADS
* The switch shorts the upper resistor in fast mode. The trim's full swing in low power is a
* larger share of the quarter current, so the load rises 3.5 times rather than 4.
xload_p_upper vdda load_p_mid vssa sky130_fd_pr__res_high_po_1p41 l=55 ; 2.5 R
xload_p_lower load_p_mid preamp_p vssa sky130_fd_pr__res_high_po_1p41 l=22 ; R, IR drop near 0.43 V with the trim at full range and high resistors
xload_n_upper vdda load_n_mid vssa sky130_fd_pr__res_high_po_1p41 l=55
xload_n_lower load_n_mid preamp_n vssa sky130_fd_pr__res_high_po_1p41 l=22
xshort_p load_p_mid lowpower vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few percent of R when on
xshort_n load_n_mid lowpower vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM DAC
* Every cell sinks from one output or the other, so the outputs' sum does not move with the
* code. The cells share one source node above the common devices, which set the total. The
* kit bins its models by total width, so every cell device is 7 um wide or more and falls in
* one bin. Cells of 0.5 to 16 units then keep their ratios at the slow corners too.
* The common device sits near the edge of saturation. In low power its share of vbp falls
* less than the tail's, so the unit keeps more than a quarter of its fast current and the step
* stays within 20% of the fast step without a switch.
xtrim_half_a cell0 vbp half_stack vssa sky130_fd_pr__nfet_01v8 w=7 l=1.9 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; half a unit as two units in series
xtrim_half_b half_stack vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=7 l=1.9 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtrim_cell1 cell1 vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=7 l=1.9 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; one unit, a 1 mV step at gm 0.49 mS
xtrim_cell2 cell2 vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=14 l=1.9 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xtrim_cell3 cell3 vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=28 l=1.9 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xtrim_cell4 cell4 vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=56 l=1.9 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xtrim_cell5_a cell5 vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=56 l=1.9 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; two halves, since the bin ends at 100 um
xtrim_cell5_b cell5 vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=56 l=1.9 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xtrim_common trim_source vbp vssa vssa sky130_fd_pr__nfet_01v8 w=11 l=0.6 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; about 15 uA in all, fast

* TRIM STEERING
* A set bit sinks its cell from preamp_p and raises the trip point. Both sides steer through
* nfets with their gates at the supply, so a cell's drain sits at the same voltage in either
* state. A pfet on one side would move it by a few hundred mV, and the cells would no longer
* add up at the carries.
xbit0_n trim0_b trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_p trim0_b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsteer0_p preamp_p trim0 cell0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer0_n preamp_n trim0_b cell0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_n trim1_b trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_p trim1_b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsteer1_p preamp_p trim1 cell1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1_n preamp_n trim1_b cell1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_n trim2_b trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_p trim2_b trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsteer2_p preamp_p trim2 cell2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer2_n preamp_n trim2_b cell2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_n trim3_b trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_p trim3_b trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsteer3_p preamp_p trim3 cell3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer3_n preamp_n trim3_b cell3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_n trim4_b trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_p trim4_b trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsteer4_p preamp_p trim4 cell4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteer4_n preamp_n trim4_b cell4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbit5_n trim5_b trim5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit5_p trim5_b trim5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsteer5_p preamp_p trim5 cell5 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer5_n preamp_n trim5_b cell5 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM LATCH
xlatch_in_p drain_p preamp_p common vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.2 um2, its capacitance loads the preamplifier
xlatch_in_n drain_n preamp_n common vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_np latch_p latch_n drain_p vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as wide as the input pair
xcross_nn latch_n latch_p drain_n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pp latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pn latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_lp latch_p ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum switch, keeps ck light
xreset_ln latch_n ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dp drain_p ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn drain_n ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH TAIL
xclocked common ck foot vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; above the mirror, so vbl sees Cgd rather than a swinging source
xlatch_tail foot vbl vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 16 fingers of the vbl diode, 300 uA peak fast

* LATCH BUFFERS
* The SR latch's gates load latch_p and latch_n unequally in its two states, which made the
* StrongARM lean toward its last decision. Equal inverters now take that load, and both sit
* in the same state in every reset phase.
xbuffer_p_n set latch_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_p_p set latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n_n reset latch_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_n_p reset latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* set rises when vin is above tap, which sets q.
xset_n1 qb set vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum NOR2, drives one flip-flop input and its wire
xset_n2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p1 set_stack set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_p2 qb q set_stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_n1 q reset vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p1 reset_stack reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p2 q qb reset_stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DECOUPLING
* Each slice carries its share of the bias line decoupling, so the far end of a column is held
* as firmly as the end at the bias generator.
xdecap_vbl vbl vssa sky130_fd_pr__cap_mim_m3_2 w=38.5 l=17.5 ; 1.2 pF, one slice's share against the kick of its own latch tail
xdecap_vbp vbp vssa sky130_fd_pr__cap_mim_m3_2 w=9.6 l=17.5 ; 0.3 pF

* SEARCH CENTRING
* The search keeps the highest code whose trip point lies below the tap, which leaves every
* slice up to one step low. A half-unit cell sinks from preamp_n while calen is high, which
* lowers the trip point by half a step, and is dumped into vdda after, so the residue centres
* on the tap. Its devices come last, so that the slice's other devices keep their mismatch draws.
xcentre_a centre_cell vbp centre_stack vssa sky130_fd_pr__nfet_01v8 w=7 l=1.9 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; half a unit, as the trim's half cell
xcentre_b centre_stack vbp trim_source vssa sky130_fd_pr__nfet_01v8 w=7 l=1.9 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcentre_cal preamp_n calen centre_cell vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcentre_dump vdda calen_b centre_cell vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sesfla6_slice
