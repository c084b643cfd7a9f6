.subckt sesfla6_clkdrv clk ck vdda vssa

* INVERTER CHAIN
xstage1_n stage1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; about 4 fF on clk
xstage1_p stage1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pfets 2.5 to 3 times the nfet for equal edges

xstage2_n stage2 stage1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper of about 3.7
xstage2_p stage2 stage1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about three times the nfet, for equal rise and fall edges

xstage3_n stage3 stage2 vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; taper of about 3.2
xstage3_p stage3 stage2 vdda vdda sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; about three times the nfet, for equal rise and fall edges

xstage4_n ck stage3 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; taper of about 3.7, sized for a 90 ps far-slice edge on the drawn column at tt
xstage4_p ck stage3 vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; about three times the nfet, for equal rise and fall edges

.ends sesfla6_clkdrv
