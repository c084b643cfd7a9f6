.subckt sesfla6_clkdrv clk ck vdda vssa

* INVERTER CHAIN
xstage1_n stage1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; about 8 fF on clk
xstage1_p stage1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pfets 2.5 to 3 times the nfet for equal edges

xstage2_n stage2 stage1 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; taper of about 3.7
xstage2_p stage2 stage1 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

xstage3_n stage3 stage2 vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; taper of about 3.2
xstage3_p stage3 stage2 vdda vdda sky130_fd_pr__pfet_01v8 w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58

xstage4_n ck stage3 vssa vssa sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; twice the 5-bit last stage, for the 63 latch clocks and both column feeds
xstage4_p ck stage3 vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58

.ends sesfla6_clkdrv
