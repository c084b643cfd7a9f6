* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp vrefp 0 1.55
vrefn vrefn 0 0.75
iref vdda iref 20u
vlowpower lowpower 0 {lowpower * vdd}

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 50

* INPUTS
* The deck drives vin_source and vin_far_source.
rinput vin_source vin 50
rinput_far vin_far_source vin_far 50

* SLICES UNDER TEST
* Both compare their input with tap 1 of a ladder of their own, because the lowest tap leaves
* the preamplifier tail the least headroom. The near slice sits at position 1, next to the
* bias generator and the clock driver, and the far slice at position 31, the far end of ck,
* vbp and vbl.
xslice vin tap1 vrefn ck1 vbp1 vbl1 lowpower q vrefn vdda vssa sesfla_slice
xslice_far vin_far tap1_far vrefn ck31 vbp31 vbl31 lowpower q_far vrefn vdda vssa sesfla_slice
cvin_wire vin vssa 2f
cvin_far_wire vin_far vssa 2f
ctap1_wire tap1 vssa 3f
ctap1_far_wire tap1_far vssa 3f

* ENCODER INPUTS
* One flip-flop D pin each, taken as a minimum inverter gate, behind the q wire.
xencoder_n encoder_out q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencoder_p encoder_out q vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cq_wire q vssa 10f
xencoder_far_n encoder_far_out q_far vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencoder_far_p encoder_far_out q_far vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cq_far_wire q_far vssa 10f

* BIAS AND CLOCK DRIVER
xbias iref lowpower vbp0 vbl0 vdda vssa sesfla_bias
xclock clk ck0 vdda vssa sesfla_clkdrv

* LADDERS ABOVE TAP 1
xladder tap1 vrefp vssa fixture_ladder
xladder_far tap1_far vrefp vssa fixture_ladder

* COLUMN
* Position k is reached from position k - 1 through one pitch of the ck, vbp and vbl wires.

xpitch1 ck0 ck1 vbp0 vbp1 vbl0 vbl1 vssa fixture_pitch
xpitch2 ck1 ck2 vbp1 vbp2 vbl1 vbl2 vssa fixture_pitch
xpitch3 ck2 ck3 vbp2 vbp3 vbl2 vbl3 vssa fixture_pitch
xpitch4 ck3 ck4 vbp3 vbp4 vbl3 vbl4 vssa fixture_pitch
xpitch5 ck4 ck5 vbp4 vbp5 vbl4 vbl5 vssa fixture_pitch
xpitch6 ck5 ck6 vbp5 vbp6 vbl5 vbl6 vssa fixture_pitch
xpitch7 ck6 ck7 vbp6 vbp7 vbl6 vbl7 vssa fixture_pitch
xpitch8 ck7 ck8 vbp7 vbp8 vbl7 vbl8 vssa fixture_pitch
xpitch9 ck8 ck9 vbp8 vbp9 vbl8 vbl9 vssa fixture_pitch
xpitch10 ck9 ck10 vbp9 vbp10 vbl9 vbl10 vssa fixture_pitch
xpitch11 ck10 ck11 vbp10 vbp11 vbl10 vbl11 vssa fixture_pitch
xpitch12 ck11 ck12 vbp11 vbp12 vbl11 vbl12 vssa fixture_pitch
xpitch13 ck12 ck13 vbp12 vbp13 vbl12 vbl13 vssa fixture_pitch
xpitch14 ck13 ck14 vbp13 vbp14 vbl13 vbl14 vssa fixture_pitch
xpitch15 ck14 ck15 vbp14 vbp15 vbl14 vbl15 vssa fixture_pitch
xpitch16 ck15 ck16 vbp15 vbp16 vbl15 vbl16 vssa fixture_pitch
xpitch17 ck16 ck17 vbp16 vbp17 vbl16 vbl17 vssa fixture_pitch
xpitch18 ck17 ck18 vbp17 vbp18 vbl17 vbl18 vssa fixture_pitch
xpitch19 ck18 ck19 vbp18 vbp19 vbl18 vbl19 vssa fixture_pitch
xpitch20 ck19 ck20 vbp19 vbp20 vbl19 vbl20 vssa fixture_pitch
xpitch21 ck20 ck21 vbp20 vbp21 vbl20 vbl21 vssa fixture_pitch
xpitch22 ck21 ck22 vbp21 vbp22 vbl21 vbl22 vssa fixture_pitch
xpitch23 ck22 ck23 vbp22 vbp23 vbl22 vbl23 vssa fixture_pitch
xpitch24 ck23 ck24 vbp23 vbp24 vbl23 vbl24 vssa fixture_pitch
xpitch25 ck24 ck25 vbp24 vbp25 vbl24 vbl25 vssa fixture_pitch
xpitch26 ck25 ck26 vbp25 vbp26 vbl25 vbl26 vssa fixture_pitch
xpitch27 ck26 ck27 vbp26 vbp27 vbl26 vbl27 vssa fixture_pitch
xpitch28 ck27 ck28 vbp27 vbp28 vbl27 vbl28 vssa fixture_pitch
xpitch29 ck28 ck29 vbp28 vbp29 vbl28 vbl29 vssa fixture_pitch
xpitch30 ck29 ck30 vbp29 vbp30 vbl29 vbl30 vssa fixture_pitch
xpitch31 ck30 ck31 vbp30 vbp31 vbl30 vbl31 vssa fixture_pitch

* OTHER 29 SLICES
* Their clocked latch tails and their shares of the decoupling, at positions 2 to 30.
xtail2 ck2 vbp2 vbl2 vdda vssa fixture_tail
xtail3 ck3 vbp3 vbl3 vdda vssa fixture_tail
xtail4 ck4 vbp4 vbl4 vdda vssa fixture_tail
xtail5 ck5 vbp5 vbl5 vdda vssa fixture_tail
xtail6 ck6 vbp6 vbl6 vdda vssa fixture_tail
xtail7 ck7 vbp7 vbl7 vdda vssa fixture_tail
xtail8 ck8 vbp8 vbl8 vdda vssa fixture_tail
xtail9 ck9 vbp9 vbl9 vdda vssa fixture_tail
xtail10 ck10 vbp10 vbl10 vdda vssa fixture_tail
xtail11 ck11 vbp11 vbl11 vdda vssa fixture_tail
xtail12 ck12 vbp12 vbl12 vdda vssa fixture_tail
xtail13 ck13 vbp13 vbl13 vdda vssa fixture_tail
xtail14 ck14 vbp14 vbl14 vdda vssa fixture_tail
xtail15 ck15 vbp15 vbl15 vdda vssa fixture_tail
xtail16 ck16 vbp16 vbl16 vdda vssa fixture_tail
xtail17 ck17 vbp17 vbl17 vdda vssa fixture_tail
xtail18 ck18 vbp18 vbl18 vdda vssa fixture_tail
xtail19 ck19 vbp19 vbl19 vdda vssa fixture_tail
xtail20 ck20 vbp20 vbl20 vdda vssa fixture_tail
xtail21 ck21 vbp21 vbl21 vdda vssa fixture_tail
xtail22 ck22 vbp22 vbl22 vdda vssa fixture_tail
xtail23 ck23 vbp23 vbl23 vdda vssa fixture_tail
xtail24 ck24 vbp24 vbl24 vdda vssa fixture_tail
xtail25 ck25 vbp25 vbl25 vdda vssa fixture_tail
xtail26 ck26 vbp26 vbl26 vdda vssa fixture_tail
xtail27 ck27 vbp27 vbl27 vdda vssa fixture_tail
xtail28 ck28 vbp28 vbl28 vdda vssa fixture_tail
xtail29 ck29 vbp29 vbl29 vdda vssa fixture_tail
xtail30 ck30 vbp30 vbl30 vdda vssa fixture_tail

.subckt fixture_ladder low high vssa
* Segments 2 to 32, each two stripes like the slice's own segment.
xsegment2_a low tap2 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment2_b low tap2 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment3_a tap2 tap3 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment3_b tap2 tap3 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment4_a tap3 tap4 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment4_b tap3 tap4 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment5_a tap4 tap5 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment5_b tap4 tap5 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment6_a tap5 tap6 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment6_b tap5 tap6 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment7_a tap6 tap7 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment7_b tap6 tap7 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment8_a tap7 tap8 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment8_b tap7 tap8 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment9_a tap8 tap9 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment9_b tap8 tap9 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment10_a tap9 tap10 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment10_b tap9 tap10 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment11_a tap10 tap11 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment11_b tap10 tap11 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment12_a tap11 tap12 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment12_b tap11 tap12 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment13_a tap12 tap13 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment13_b tap12 tap13 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment14_a tap13 tap14 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment14_b tap13 tap14 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment15_a tap14 tap15 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment15_b tap14 tap15 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment16_a tap15 tap16 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment16_b tap15 tap16 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment17_a tap16 tap17 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment17_b tap16 tap17 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment18_a tap17 tap18 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment18_b tap17 tap18 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment19_a tap18 tap19 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment19_b tap18 tap19 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment20_a tap19 tap20 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment20_b tap19 tap20 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment21_a tap20 tap21 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment21_b tap20 tap21 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment22_a tap21 tap22 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment22_b tap21 tap22 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment23_a tap22 tap23 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment23_b tap22 tap23 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment24_a tap23 tap24 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment24_b tap23 tap24 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment25_a tap24 tap25 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment25_b tap24 tap25 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment26_a tap25 tap26 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment26_b tap25 tap26 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment27_a tap26 tap27 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment27_b tap26 tap27 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment28_a tap27 tap28 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment28_b tap27 tap28 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment29_a tap28 tap29 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment29_b tap28 tap29 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment30_a tap29 tap30 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment30_b tap29 tap30 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment31_a tap30 tap31 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment31_b tap30 tap31 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment32_a tap31 high vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment32_b tap31 high vssa sky130_fd_pr__res_high_po_5p73 l=2.2
.ends fixture_ladder

.subckt fixture_pitch ck_in ck vbp_in vbp vbl_in vbl vssa
* Per 20 um pitch: the 0.6 um metal 3 strap of each net, and the wiring that one extracted
* slice holds on it.
rck ck_in ck 1.57
rvbp vbp_in vbp 1.57
rvbl vbl_in vbl 1.57
cck ck vssa 5.5f
cvbp vbp vssa 31f
cvbl vbl vssa 68f
.ends fixture_pitch

.subckt fixture_tail ck vbp vbl vdda vssa
* The drain is tied to vdda, so the copy draws its full tail current for the whole evaluation
* phase. That is harsher on vbl than a latch whose tail stops once it decides. The devices
* are the slice's own sizes.
xclocked vdda ck foot vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail foot vbl vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xdecap_vbl vbl vssa sky130_fd_pr__cap_mim_m3_2 w=38.5 l=17.5
xdecap_vbp vbp vssa sky130_fd_pr__cap_mim_m3_2 w=9.6 l=17.5
.ends fixture_tail
