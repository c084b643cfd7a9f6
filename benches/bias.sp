Sesfla bias generator with the tails of the column

.param lowpower=0
.param tramp=20n
.param tswitch=5u
.param tstop=10u

* SUPPLIES
* The tails draw from their own supply, so that vdda carries the generator alone.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vssa vssa 0 0
vload vload 0 pwl(0 0 {tramp} {vdd})

* REFERENCE CURRENT AND MODE
iref 0 iref pwl(0 0 {tramp} 20u)
vmode mode_source 0 pwl(0 0 {tramp} {lowpower * vdd} {tswitch} {lowpower * vdd} {tswitch + 1n} {(1 - lowpower) * vdd})
rmode mode_source lowpower 1k

* GENERATOR
xbias iref lowpower vbp0 vbl0 vdda vssa sesfla_bias

* INPUT LEVELS
* Preamplifier tail k sits under a pair whose gates are at tap k. The latch pair sits at the
* preamplifier output common mode, 0.4 V below the supply.
vtap1 tap1 0 0.775
vtap2 tap2 0 0.800
vtap3 tap3 0 0.825
vtap4 tap4 0 0.850
vtap5 tap5 0 0.875
vtap6 tap6 0 0.900
vtap7 tap7 0 0.925
vtap8 tap8 0 0.950
vtap9 tap9 0 0.975
vtap10 tap10 0 1.000
vtap11 tap11 0 1.025
vtap12 tap12 0 1.050
vtap13 tap13 0 1.075
vtap14 tap14 0 1.100
vtap15 tap15 0 1.125
vtap16 tap16 0 1.150
vtap17 tap17 0 1.175
vtap18 tap18 0 1.200
vtap19 tap19 0 1.225
vtap20 tap20 0 1.250
vtap21 tap21 0 1.275
vtap22 tap22 0 1.300
vtap23 tap23 0 1.325
vtap24 tap24 0 1.350
vtap25 tap25 0 1.375
vtap26 tap26 0 1.400
vtap27 tap27 0 1.425
vtap28 tap28 0 1.450
vtap29 tap29 0 1.475
vtap30 tap30 0 1.500
vtap31 tap31 0 1.525
vlatch_input latch_input 0 {vdd - 0.4}

* COLUMN WIRE ESTIMATES
* Same per-pitch values as the converter: 5 ohm and 3 fF on each bias line.
rvbp0 vbp0 vbp1 5
rvbl0 vbl0 vbl1 5
rvbp1 vbp1 vbp2 5
rvbl1 vbl1 vbl2 5
rvbp2 vbp2 vbp3 5
rvbl2 vbl2 vbl3 5
rvbp3 vbp3 vbp4 5
rvbl3 vbl3 vbl4 5
rvbp4 vbp4 vbp5 5
rvbl4 vbl4 vbl5 5
rvbp5 vbp5 vbp6 5
rvbl5 vbl5 vbl6 5
rvbp6 vbp6 vbp7 5
rvbl6 vbl6 vbl7 5
rvbp7 vbp7 vbp8 5
rvbl7 vbl7 vbl8 5
rvbp8 vbp8 vbp9 5
rvbl8 vbl8 vbl9 5
rvbp9 vbp9 vbp10 5
rvbl9 vbl9 vbl10 5
rvbp10 vbp10 vbp11 5
rvbl10 vbl10 vbl11 5
rvbp11 vbp11 vbp12 5
rvbl11 vbl11 vbl12 5
rvbp12 vbp12 vbp13 5
rvbl12 vbl12 vbl13 5
rvbp13 vbp13 vbp14 5
rvbl13 vbl13 vbl14 5
rvbp14 vbp14 vbp15 5
rvbl14 vbl14 vbl15 5
rvbp15 vbp15 vbp16 5
rvbl15 vbl15 vbl16 5
rvbp16 vbp16 vbp17 5
rvbl16 vbl16 vbl17 5
rvbp17 vbp17 vbp18 5
rvbl17 vbl17 vbl18 5
rvbp18 vbp18 vbp19 5
rvbl18 vbl18 vbl19 5
rvbp19 vbp19 vbp20 5
rvbl19 vbl19 vbl20 5
rvbp20 vbp20 vbp21 5
rvbl20 vbl20 vbl21 5
rvbp21 vbp21 vbp22 5
rvbl21 vbl21 vbl22 5
rvbp22 vbp22 vbp23 5
rvbl22 vbl22 vbl23 5
rvbp23 vbp23 vbp24 5
rvbl23 vbl23 vbl24 5
rvbp24 vbp24 vbp25 5
rvbl24 vbl24 vbl25 5
rvbp25 vbp25 vbp26 5
rvbl25 vbl25 vbl26 5
rvbp26 vbp26 vbp27 5
rvbl26 vbl26 vbl27 5
rvbp27 vbp27 vbp28 5
rvbl27 vbl27 vbl28 5
rvbp28 vbp28 vbp29 5
rvbl28 vbl28 vbl29 5
rvbp29 vbp29 vbp30 5
rvbl29 vbl29 vbl30 5
rvbp30 vbp30 vbp31 5
rvbl30 vbl30 vbl31 5
cvbp1 vbp1 vssa 3f
cvbl1 vbl1 vssa 3f
cvbp2 vbp2 vssa 3f
cvbl2 vbl2 vssa 3f
cvbp3 vbp3 vssa 3f
cvbl3 vbl3 vssa 3f
cvbp4 vbp4 vssa 3f
cvbl4 vbl4 vssa 3f
cvbp5 vbp5 vssa 3f
cvbl5 vbl5 vssa 3f
cvbp6 vbp6 vssa 3f
cvbl6 vbl6 vssa 3f
cvbp7 vbp7 vssa 3f
cvbl7 vbl7 vssa 3f
cvbp8 vbp8 vssa 3f
cvbl8 vbl8 vssa 3f
cvbp9 vbp9 vssa 3f
cvbl9 vbl9 vssa 3f
cvbp10 vbp10 vssa 3f
cvbl10 vbl10 vssa 3f
cvbp11 vbp11 vssa 3f
cvbl11 vbl11 vssa 3f
cvbp12 vbp12 vssa 3f
cvbl12 vbl12 vssa 3f
cvbp13 vbp13 vssa 3f
cvbl13 vbl13 vssa 3f
cvbp14 vbp14 vssa 3f
cvbl14 vbl14 vssa 3f
cvbp15 vbp15 vssa 3f
cvbl15 vbl15 vssa 3f
cvbp16 vbp16 vssa 3f
cvbl16 vbl16 vssa 3f
cvbp17 vbp17 vssa 3f
cvbl17 vbl17 vssa 3f
cvbp18 vbp18 vssa 3f
cvbl18 vbl18 vssa 3f
cvbp19 vbp19 vssa 3f
cvbl19 vbl19 vssa 3f
cvbp20 vbp20 vssa 3f
cvbl20 vbl20 vssa 3f
cvbp21 vbp21 vssa 3f
cvbl21 vbl21 vssa 3f
cvbp22 vbp22 vssa 3f
cvbl22 vbl22 vssa 3f
cvbp23 vbp23 vssa 3f
cvbl23 vbl23 vssa 3f
cvbp24 vbp24 vssa 3f
cvbl24 vbl24 vssa 3f
cvbp25 vbp25 vssa 3f
cvbl25 vbl25 vssa 3f
cvbp26 vbp26 vssa 3f
cvbl26 vbl26 vssa 3f
cvbp27 vbp27 vssa 3f
cvbl27 vbl27 vssa 3f
cvbp28 vbp28 vssa 3f
cvbl28 vbl28 vssa 3f
cvbp29 vbp29 vssa 3f
cvbl29 vbl29 vssa 3f
cvbp30 vbp30 vssa 3f
cvbl30 vbl30 vssa 3f
cvbp31 vbp31 vssa 3f
cvbl31 vbl31 vssa 3f

* DECOUPLING
* Each slice's share of the bias line decoupling, at its own position on the column.
xdecap1 vbp1 vbl1 vssa slice_decoupling
xdecap2 vbp2 vbl2 vssa slice_decoupling
xdecap3 vbp3 vbl3 vssa slice_decoupling
xdecap4 vbp4 vbl4 vssa slice_decoupling
xdecap5 vbp5 vbl5 vssa slice_decoupling
xdecap6 vbp6 vbl6 vssa slice_decoupling
xdecap7 vbp7 vbl7 vssa slice_decoupling
xdecap8 vbp8 vbl8 vssa slice_decoupling
xdecap9 vbp9 vbl9 vssa slice_decoupling
xdecap10 vbp10 vbl10 vssa slice_decoupling
xdecap11 vbp11 vbl11 vssa slice_decoupling
xdecap12 vbp12 vbl12 vssa slice_decoupling
xdecap13 vbp13 vbl13 vssa slice_decoupling
xdecap14 vbp14 vbl14 vssa slice_decoupling
xdecap15 vbp15 vbl15 vssa slice_decoupling
xdecap16 vbp16 vbl16 vssa slice_decoupling
xdecap17 vbp17 vbl17 vssa slice_decoupling
xdecap18 vbp18 vbl18 vssa slice_decoupling
xdecap19 vbp19 vbl19 vssa slice_decoupling
xdecap20 vbp20 vbl20 vssa slice_decoupling
xdecap21 vbp21 vbl21 vssa slice_decoupling
xdecap22 vbp22 vbl22 vssa slice_decoupling
xdecap23 vbp23 vbl23 vssa slice_decoupling
xdecap24 vbp24 vbl24 vssa slice_decoupling
xdecap25 vbp25 vbl25 vssa slice_decoupling
xdecap26 vbp26 vbl26 vssa slice_decoupling
xdecap27 vbp27 vbl27 vssa slice_decoupling
xdecap28 vbp28 vbl28 vssa slice_decoupling
xdecap29 vbp29 vbl29 vssa slice_decoupling
xdecap30 vbp30 vbl30 vssa slice_decoupling
xdecap31 vbp31 vbl31 vssa slice_decoupling

* REFERENCE LADDER
* The column's ladder with each slice's segment and tap capacitor. The references rise with
* the supply, and every tap charges from vrefn through the segments.
vrefp vrefp 0 pwl(0 0 {tramp} 1.55)
vrefn vrefn 0 pwl(0 0 {tramp} 0.75)
rladder_foot vrefn ladder0 0.5
xladder1 ladder0 ladder1 vrefn vssa slice_ladder
xladder2 ladder1 ladder2 vrefn vssa slice_ladder
xladder3 ladder2 ladder3 vrefn vssa slice_ladder
xladder4 ladder3 ladder4 vrefn vssa slice_ladder
xladder5 ladder4 ladder5 vrefn vssa slice_ladder
xladder6 ladder5 ladder6 vrefn vssa slice_ladder
xladder7 ladder6 ladder7 vrefn vssa slice_ladder
xladder8 ladder7 ladder8 vrefn vssa slice_ladder
xladder9 ladder8 ladder9 vrefn vssa slice_ladder
xladder10 ladder9 ladder10 vrefn vssa slice_ladder
xladder11 ladder10 ladder11 vrefn vssa slice_ladder
xladder12 ladder11 ladder12 vrefn vssa slice_ladder
xladder13 ladder12 ladder13 vrefn vssa slice_ladder
xladder14 ladder13 ladder14 vrefn vssa slice_ladder
xladder15 ladder14 ladder15 vrefn vssa slice_ladder
xladder16 ladder15 ladder16 vrefn vssa slice_ladder
xladder17 ladder16 ladder17 vrefn vssa slice_ladder
xladder18 ladder17 ladder18 vrefn vssa slice_ladder
xladder19 ladder18 ladder19 vrefn vssa slice_ladder
xladder20 ladder19 ladder20 vrefn vssa slice_ladder
xladder21 ladder20 ladder21 vrefn vssa slice_ladder
xladder22 ladder21 ladder22 vrefn vssa slice_ladder
xladder23 ladder22 ladder23 vrefn vssa slice_ladder
xladder24 ladder23 ladder24 vrefn vssa slice_ladder
xladder25 ladder24 ladder25 vrefn vssa slice_ladder
xladder26 ladder25 ladder26 vrefn vssa slice_ladder
xladder27 ladder26 ladder27 vrefn vssa slice_ladder
xladder28 ladder27 ladder28 vrefn vssa slice_ladder
xladder29 ladder28 ladder29 vrefn vssa slice_ladder
xladder30 ladder29 ladder30 vrefn vssa slice_ladder
xladder31 ladder30 ladder31 vrefn vssa slice_ladder
xladder_top_a ladder31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xladder_top_b ladder31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2

.subckt slice_ladder rlo tap vrefn vssa
* The slice's own sizes.
xsegment_a rlo tap vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment_b rlo tap vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xdecap_tap tap vrefn sky130_fd_pr__cap_mim_m3_2 w=57 l=17.5
.ends slice_ladder

.subckt slice_decoupling vbp vbl vssa
* The slice's own sizes.
xdecap_vbl vbl vssa sky130_fd_pr__cap_mim_m3_2 w=38.5 l=17.5
xdecap_vbp vbp vssa sky130_fd_pr__cap_mim_m3_2 w=9.6 l=17.5
.ends slice_decoupling

* PREAMPLIFIER TAILS
* Slice 1 has the least headroom and slice 16 is mid-column. Both are reported.
xpreamp_tail1 preamp_source1 vbp1 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left1 preamp_sense tap1 preamp_source1 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right1 preamp_sense tap1 preamp_source1 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail2 preamp_source2 vbp2 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left2 vload tap2 preamp_source2 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right2 vload tap2 preamp_source2 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail3 preamp_source3 vbp3 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left3 vload tap3 preamp_source3 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right3 vload tap3 preamp_source3 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail4 preamp_source4 vbp4 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left4 vload tap4 preamp_source4 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right4 vload tap4 preamp_source4 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail5 preamp_source5 vbp5 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left5 vload tap5 preamp_source5 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right5 vload tap5 preamp_source5 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail6 preamp_source6 vbp6 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left6 vload tap6 preamp_source6 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right6 vload tap6 preamp_source6 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail7 preamp_source7 vbp7 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left7 vload tap7 preamp_source7 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right7 vload tap7 preamp_source7 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail8 preamp_source8 vbp8 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left8 vload tap8 preamp_source8 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right8 vload tap8 preamp_source8 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail9 preamp_source9 vbp9 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left9 vload tap9 preamp_source9 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right9 vload tap9 preamp_source9 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail10 preamp_source10 vbp10 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left10 vload tap10 preamp_source10 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right10 vload tap10 preamp_source10 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail11 preamp_source11 vbp11 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left11 vload tap11 preamp_source11 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right11 vload tap11 preamp_source11 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail12 preamp_source12 vbp12 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left12 vload tap12 preamp_source12 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right12 vload tap12 preamp_source12 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail13 preamp_source13 vbp13 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left13 vload tap13 preamp_source13 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right13 vload tap13 preamp_source13 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail14 preamp_source14 vbp14 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left14 vload tap14 preamp_source14 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right14 vload tap14 preamp_source14 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail15 preamp_source15 vbp15 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left15 vload tap15 preamp_source15 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right15 vload tap15 preamp_source15 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail16 preamp_source16 vbp16 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left16 preamp_middle_sense tap16 preamp_source16 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right16 preamp_middle_sense tap16 preamp_source16 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail17 preamp_source17 vbp17 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left17 vload tap17 preamp_source17 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right17 vload tap17 preamp_source17 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail18 preamp_source18 vbp18 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left18 vload tap18 preamp_source18 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right18 vload tap18 preamp_source18 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail19 preamp_source19 vbp19 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left19 vload tap19 preamp_source19 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right19 vload tap19 preamp_source19 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail20 preamp_source20 vbp20 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left20 vload tap20 preamp_source20 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right20 vload tap20 preamp_source20 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail21 preamp_source21 vbp21 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left21 vload tap21 preamp_source21 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right21 vload tap21 preamp_source21 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail22 preamp_source22 vbp22 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left22 vload tap22 preamp_source22 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right22 vload tap22 preamp_source22 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail23 preamp_source23 vbp23 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left23 vload tap23 preamp_source23 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right23 vload tap23 preamp_source23 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail24 preamp_source24 vbp24 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left24 vload tap24 preamp_source24 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right24 vload tap24 preamp_source24 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail25 preamp_source25 vbp25 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left25 vload tap25 preamp_source25 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right25 vload tap25 preamp_source25 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail26 preamp_source26 vbp26 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left26 vload tap26 preamp_source26 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right26 vload tap26 preamp_source26 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail27 preamp_source27 vbp27 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left27 vload tap27 preamp_source27 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right27 vload tap27 preamp_source27 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail28 preamp_source28 vbp28 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left28 vload tap28 preamp_source28 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right28 vload tap28 preamp_source28 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail29 preamp_source29 vbp29 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left29 vload tap29 preamp_source29 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right29 vload tap29 preamp_source29 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail30 preamp_source30 vbp30 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left30 vload tap30 preamp_source30 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right30 vload tap30 preamp_source30 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_tail31 preamp_source31 vbp31 vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xpreamp_left31 vload tap31 preamp_source31 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpreamp_right31 vload tap31 preamp_source31 vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
vpreamp_sense vload preamp_sense 0
vpreamp_middle_sense vload preamp_middle_sense 0

* LATCH TAILS
* Each latch is held in evaluation with its clocked nfet on, which draws the peak tail current.
xlatch_tail1 latch_foot1 vbl1 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked1 latch_source1 vload latch_foot1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left1 latch_sense latch_input latch_source1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right1 latch_sense latch_input latch_source1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail2 latch_foot2 vbl2 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked2 latch_source2 vload latch_foot2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left2 vload latch_input latch_source2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right2 vload latch_input latch_source2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail3 latch_foot3 vbl3 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked3 latch_source3 vload latch_foot3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left3 vload latch_input latch_source3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right3 vload latch_input latch_source3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail4 latch_foot4 vbl4 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked4 latch_source4 vload latch_foot4 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left4 vload latch_input latch_source4 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right4 vload latch_input latch_source4 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail5 latch_foot5 vbl5 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked5 latch_source5 vload latch_foot5 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left5 vload latch_input latch_source5 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right5 vload latch_input latch_source5 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail6 latch_foot6 vbl6 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked6 latch_source6 vload latch_foot6 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left6 vload latch_input latch_source6 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right6 vload latch_input latch_source6 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail7 latch_foot7 vbl7 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked7 latch_source7 vload latch_foot7 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left7 vload latch_input latch_source7 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right7 vload latch_input latch_source7 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail8 latch_foot8 vbl8 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked8 latch_source8 vload latch_foot8 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left8 vload latch_input latch_source8 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right8 vload latch_input latch_source8 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail9 latch_foot9 vbl9 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked9 latch_source9 vload latch_foot9 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left9 vload latch_input latch_source9 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right9 vload latch_input latch_source9 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail10 latch_foot10 vbl10 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked10 latch_source10 vload latch_foot10 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left10 vload latch_input latch_source10 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right10 vload latch_input latch_source10 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail11 latch_foot11 vbl11 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked11 latch_source11 vload latch_foot11 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left11 vload latch_input latch_source11 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right11 vload latch_input latch_source11 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail12 latch_foot12 vbl12 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked12 latch_source12 vload latch_foot12 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left12 vload latch_input latch_source12 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right12 vload latch_input latch_source12 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail13 latch_foot13 vbl13 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked13 latch_source13 vload latch_foot13 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left13 vload latch_input latch_source13 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right13 vload latch_input latch_source13 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail14 latch_foot14 vbl14 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked14 latch_source14 vload latch_foot14 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left14 vload latch_input latch_source14 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right14 vload latch_input latch_source14 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail15 latch_foot15 vbl15 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked15 latch_source15 vload latch_foot15 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left15 vload latch_input latch_source15 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right15 vload latch_input latch_source15 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail16 latch_foot16 vbl16 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked16 latch_source16 vload latch_foot16 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left16 vload latch_input latch_source16 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right16 vload latch_input latch_source16 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail17 latch_foot17 vbl17 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked17 latch_source17 vload latch_foot17 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left17 vload latch_input latch_source17 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right17 vload latch_input latch_source17 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail18 latch_foot18 vbl18 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked18 latch_source18 vload latch_foot18 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left18 vload latch_input latch_source18 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right18 vload latch_input latch_source18 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail19 latch_foot19 vbl19 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked19 latch_source19 vload latch_foot19 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left19 vload latch_input latch_source19 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right19 vload latch_input latch_source19 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail20 latch_foot20 vbl20 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked20 latch_source20 vload latch_foot20 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left20 vload latch_input latch_source20 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right20 vload latch_input latch_source20 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail21 latch_foot21 vbl21 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked21 latch_source21 vload latch_foot21 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left21 vload latch_input latch_source21 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right21 vload latch_input latch_source21 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail22 latch_foot22 vbl22 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked22 latch_source22 vload latch_foot22 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left22 vload latch_input latch_source22 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right22 vload latch_input latch_source22 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail23 latch_foot23 vbl23 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked23 latch_source23 vload latch_foot23 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left23 vload latch_input latch_source23 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right23 vload latch_input latch_source23 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail24 latch_foot24 vbl24 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked24 latch_source24 vload latch_foot24 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left24 vload latch_input latch_source24 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right24 vload latch_input latch_source24 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail25 latch_foot25 vbl25 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked25 latch_source25 vload latch_foot25 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left25 vload latch_input latch_source25 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right25 vload latch_input latch_source25 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail26 latch_foot26 vbl26 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked26 latch_source26 vload latch_foot26 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left26 vload latch_input latch_source26 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right26 vload latch_input latch_source26 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail27 latch_foot27 vbl27 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked27 latch_source27 vload latch_foot27 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left27 vload latch_input latch_source27 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right27 vload latch_input latch_source27 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail28 latch_foot28 vbl28 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked28 latch_source28 vload latch_foot28 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left28 vload latch_input latch_source28 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right28 vload latch_input latch_source28 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail29 latch_foot29 vbl29 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked29 latch_source29 vload latch_foot29 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left29 vload latch_input latch_source29 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right29 vload latch_input latch_source29 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail30 latch_foot30 vbl30 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked30 latch_source30 vload latch_foot30 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left30 vload latch_input latch_source30 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right30 vload latch_input latch_source30 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail31 latch_foot31 vbl31 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
xlatch_clocked31 latch_source31 vload latch_foot31 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_left31 vload latch_input latch_source31 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_right31 vload latch_input latch_source31 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlatch_sense vload latch_sense 0

.csparam tswitch={tswitch}
.csparam tstop={tstop}
.csparam supply={vdd}
.csparam tail_budget={150u / (1 + 3 * lowpower)}

.tran 2n {tstop} 0 5n

.control
save v(vbp0) v(vbl0) v(ladder16) v(iref) v(preamp_source1) i(vdda) i(vpreamp_sense) i(vpreamp_middle_sense) i(vlatch_sense)
run

* SETTLED VALUES
* Each result is preset to a value that no measure gives, so that a failed measure prints nothing.
let unset = -1e30
let t_settled = tswitch - 10n
let t_window = tswitch - 200n
let t_final = tstop - 10n
let bp_settled = unset
let bl_settled = unset
let ladder_settled = unset
let bp_after = unset
let bl_after = unset
let preamp_current = unset
let latch_current = unset
let middle_current = unset
let preamp_vds = unset
let supply_current = unset
let iref_voltage = unset
meas tran bp_settled find v(vbp0) at=$&t_settled
meas tran bl_settled find v(vbl0) at=$&t_settled
meas tran ladder_settled find v(ladder16) at=$&t_settled
meas tran bp_after find v(vbp0) at=$&t_final
meas tran bl_after find v(vbl0) at=$&t_final
meas tran preamp_current avg i(vpreamp_sense) from=$&t_window to=$&t_settled
meas tran middle_current avg i(vpreamp_middle_sense) from=$&t_window to=$&t_settled
meas tran latch_current avg i(vlatch_sense) from=$&t_window to=$&t_settled
meas tran preamp_vds find v(preamp_source1) at=$&t_settled
meas tran supply_current avg i(vdda) from=$&t_window to=$&t_settled
meas tran iref_voltage avg v(iref) from=$&t_window to=$&t_settled

if bp_settled > unset
  echo "vbp_v = $&bp_settled"
end
if bl_settled > unset
  echo "vbl_v = $&bl_settled"
end
if preamp_current > unset
  let value = preamp_current * 1e6
  echo "tail_pre_ua = $&value"
end
if middle_current > unset
  let value = middle_current * 1e6
  echo "tail_pre_middle_ua = $&value"
  let value = 100 * (middle_current / tail_budget - 1)
  echo "tail_pre_middle_error_pct = $&value"
end
if latch_current > unset
  let value = latch_current * 1e6
  echo "tail_latch_ua = $&value"
end
if preamp_vds > unset
  echo "tail_pre_vds_v = $&preamp_vds"
end
if supply_current > unset
  if iref_voltage > unset
    let value = (-supply_current * supply + 20e-6 * iref_voltage) * 1e6
    echo "bias_power_uw = $&value"
  end
end

* WAKE-UP
* The last exit from a 1% band around the settled value, timed from the start of the supply ramp.
let bp_wake = unset
let bl_wake = unset
if bp_settled > unset
  let bp_error = abs(v(vbp0) / bp_settled - 1)
  meas tran bp_wake when bp_error=0.01 cross=last from=0 to=$&t_settled
end
if bl_settled > unset
  let bl_error = abs(v(vbl0) / bl_settled - 1)
  meas tran bl_wake when bl_error=0.01 cross=last from=0 to=$&t_settled
end

* The ladder's slowest mode peaks at mid-column, so tap 16 settles last. Its band is 1/16 LSB.
let ladder_wake = unset
if ladder_settled > unset
  let ladder_error = abs(v(ladder16) - ladder_settled)
  meas tran ladder_wake when ladder_error=1.5625e-3 cross=last from=0 to=$&t_settled
end
if ladder_wake > unset
  let value = ladder_wake * 1e9
  echo "ladder_wake_ns = $&value"
end
if bp_wake > unset
  if bl_wake > unset
    if ladder_wake > unset
      let value = bp_wake * 1e9
      if bl_wake > bp_wake
        let value = bl_wake * 1e9
      end
      if ladder_wake * 1e9 > value
        let value = ladder_wake * 1e9
      end
      echo "wakeup_ns = $&value"
    end
  end
end

* MODE CHANGE
let bp_change = unset
let bl_change = unset
if bp_after > unset
  let bp_error = abs(v(vbp0) / bp_after - 1)
  meas tran bp_change when bp_error=0.01 cross=last from=$&tswitch to=$&t_final
end
if bl_after > unset
  let bl_error = abs(v(vbl0) / bl_after - 1)
  meas tran bl_change when bl_error=0.01 cross=last from=$&tswitch to=$&t_final
end
if bp_change > unset
  if bl_change > unset
    let value = (bp_change - tswitch) * 1e9
    if bl_change > bp_change
      let value = (bl_change - tswitch) * 1e9
    end
    echo "mode_change_ns = $&value"
  end
end
.endc
.end

