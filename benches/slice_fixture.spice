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

* INPUT
* The deck drives vin_source.
rinput vin_source vin 50

* SLICE UNDER TEST
* Slice 1 sits at the clock driver and bias end of the column, at the lowest tap.
xslice vin tap1 vrefn ck1 vbp1 vbl1 lowpower q vdda vssa sesfla_slice
cvin_wire vin vssa 2f
ctap1_wire tap1 vssa 3f

* ENCODER INPUT
* One flip-flop D pin, taken as a minimum inverter gate, behind the q wire.
xencoder_n encoder_out q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencoder_p encoder_out q vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cq_wire q vssa 10f

* BIAS AND CLOCK DRIVER
xbias iref lowpower vbp0 vbl0 vdda vssa sesfla_bias
xclock clk ck0 vdda vssa sesfla_clkdrv

* LADDER ABOVE TAP 1
xsegment2_a tap1 tap2 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment2_b tap1 tap2 vssa sky130_fd_pr__res_high_po_5p73 l=2.2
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
xsegment32_a tap31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2
xsegment32_b tap31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2

* CLOCKED TAILS OF THE OTHER 30 SLICES
* Their drains are tied to vdda, so each copy draws its full tail current for the whole
* evaluation phase. That is harsher on vbl than a latch whose tail stops once it decides.
xclocked2 vdda ck2 foot2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 foot2 vbl2 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked3 vdda ck3 foot3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 foot3 vbl3 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked4 vdda ck4 foot4 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 foot4 vbl4 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked5 vdda ck5 foot5 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 foot5 vbl5 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked6 vdda ck6 foot6 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 foot6 vbl6 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked7 vdda ck7 foot7 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7 foot7 vbl7 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked8 vdda ck8 foot8 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8 foot8 vbl8 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked9 vdda ck9 foot9 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail9 foot9 vbl9 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked10 vdda ck10 foot10 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail10 foot10 vbl10 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked11 vdda ck11 foot11 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail11 foot11 vbl11 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked12 vdda ck12 foot12 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail12 foot12 vbl12 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked13 vdda ck13 foot13 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail13 foot13 vbl13 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked14 vdda ck14 foot14 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail14 foot14 vbl14 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked15 vdda ck15 foot15 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail15 foot15 vbl15 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked16 vdda ck16 foot16 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail16 foot16 vbl16 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked17 vdda ck17 foot17 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail17 foot17 vbl17 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked18 vdda ck18 foot18 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail18 foot18 vbl18 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked19 vdda ck19 foot19 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail19 foot19 vbl19 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked20 vdda ck20 foot20 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail20 foot20 vbl20 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked21 vdda ck21 foot21 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail21 foot21 vbl21 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked22 vdda ck22 foot22 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail22 foot22 vbl22 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked23 vdda ck23 foot23 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail23 foot23 vbl23 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked24 vdda ck24 foot24 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail24 foot24 vbl24 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked25 vdda ck25 foot25 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail25 foot25 vbl25 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked26 vdda ck26 foot26 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail26 foot26 vbl26 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked27 vdda ck27 foot27 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail27 foot27 vbl27 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked28 vdda ck28 foot28 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail28 foot28 vbl28 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked29 vdda ck29 foot29 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail29 foot29 vbl29 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked30 vdda ck30 foot30 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail30 foot30 vbl30 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xclocked31 vdda ck31 foot31 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail31 foot31 vbl31 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* COLUMN WIRE ESTIMATES
* Per 20 um pitch: ck 2.5 ohm and 3 fF, vbp and vbl 5 ohm and 3 fF, tap straps 3 fF.
rck0 ck0 ck1 2.5
rvbp0 vbp0 vbp1 5
rvbl0 vbl0 vbl1 5
cck1 ck1 vssa 3f
cvbp1 vbp1 vssa 3f
cvbl1 vbl1 vssa 3f
rck1 ck1 ck2 2.5
rck2 ck2 ck3 2.5
rck3 ck3 ck4 2.5
rck4 ck4 ck5 2.5
rck5 ck5 ck6 2.5
rck6 ck6 ck7 2.5
rck7 ck7 ck8 2.5
rck8 ck8 ck9 2.5
rck9 ck9 ck10 2.5
rck10 ck10 ck11 2.5
rck11 ck11 ck12 2.5
rck12 ck12 ck13 2.5
rck13 ck13 ck14 2.5
rck14 ck14 ck15 2.5
rck15 ck15 ck16 2.5
rck16 ck16 ck17 2.5
rck17 ck17 ck18 2.5
rck18 ck18 ck19 2.5
rck19 ck19 ck20 2.5
rck20 ck20 ck21 2.5
rck21 ck21 ck22 2.5
rck22 ck22 ck23 2.5
rck23 ck23 ck24 2.5
rck24 ck24 ck25 2.5
rck25 ck25 ck26 2.5
rck26 ck26 ck27 2.5
rck27 ck27 ck28 2.5
rck28 ck28 ck29 2.5
rck29 ck29 ck30 2.5
rck30 ck30 ck31 2.5
rvbl1 vbl1 vbl2 5
rvbl2 vbl2 vbl3 5
rvbl3 vbl3 vbl4 5
rvbl4 vbl4 vbl5 5
rvbl5 vbl5 vbl6 5
rvbl6 vbl6 vbl7 5
rvbl7 vbl7 vbl8 5
rvbl8 vbl8 vbl9 5
rvbl9 vbl9 vbl10 5
rvbl10 vbl10 vbl11 5
rvbl11 vbl11 vbl12 5
rvbl12 vbl12 vbl13 5
rvbl13 vbl13 vbl14 5
rvbl14 vbl14 vbl15 5
rvbl15 vbl15 vbl16 5
rvbl16 vbl16 vbl17 5
rvbl17 vbl17 vbl18 5
rvbl18 vbl18 vbl19 5
rvbl19 vbl19 vbl20 5
rvbl20 vbl20 vbl21 5
rvbl21 vbl21 vbl22 5
rvbl22 vbl22 vbl23 5
rvbl23 vbl23 vbl24 5
rvbl24 vbl24 vbl25 5
rvbl25 vbl25 vbl26 5
rvbl26 vbl26 vbl27 5
rvbl27 vbl27 vbl28 5
rvbl28 vbl28 vbl29 5
rvbl29 vbl29 vbl30 5
rvbl30 vbl30 vbl31 5
cck2 ck2 vssa 3f
cck3 ck3 vssa 3f
cck4 ck4 vssa 3f
cck5 ck5 vssa 3f
cck6 ck6 vssa 3f
cck7 ck7 vssa 3f
cck8 ck8 vssa 3f
cck9 ck9 vssa 3f
cck10 ck10 vssa 3f
cck11 ck11 vssa 3f
cck12 ck12 vssa 3f
cck13 ck13 vssa 3f
cck14 ck14 vssa 3f
cck15 ck15 vssa 3f
cck16 ck16 vssa 3f
cck17 ck17 vssa 3f
cck18 ck18 vssa 3f
cck19 ck19 vssa 3f
cck20 ck20 vssa 3f
cck21 ck21 vssa 3f
cck22 ck22 vssa 3f
cck23 ck23 vssa 3f
cck24 ck24 vssa 3f
cck25 ck25 vssa 3f
cck26 ck26 vssa 3f
cck27 ck27 vssa 3f
cck28 ck28 vssa 3f
cck29 ck29 vssa 3f
cck30 ck30 vssa 3f
cck31 ck31 vssa 3f
cvbl2 vbl2 vssa 3f
cvbl3 vbl3 vssa 3f
cvbl4 vbl4 vssa 3f
cvbl5 vbl5 vssa 3f
cvbl6 vbl6 vssa 3f
cvbl7 vbl7 vssa 3f
cvbl8 vbl8 vssa 3f
cvbl9 vbl9 vssa 3f
cvbl10 vbl10 vssa 3f
cvbl11 vbl11 vssa 3f
cvbl12 vbl12 vssa 3f
cvbl13 vbl13 vssa 3f
cvbl14 vbl14 vssa 3f
cvbl15 vbl15 vssa 3f
cvbl16 vbl16 vssa 3f
cvbl17 vbl17 vssa 3f
cvbl18 vbl18 vssa 3f
cvbl19 vbl19 vssa 3f
cvbl20 vbl20 vssa 3f
cvbl21 vbl21 vssa 3f
cvbl22 vbl22 vssa 3f
cvbl23 vbl23 vssa 3f
cvbl24 vbl24 vssa 3f
cvbl25 vbl25 vssa 3f
cvbl26 vbl26 vssa 3f
cvbl27 vbl27 vssa 3f
cvbl28 vbl28 vssa 3f
cvbl29 vbl29 vssa 3f
cvbl30 vbl30 vssa 3f
cvbl31 vbl31 vssa 3f
