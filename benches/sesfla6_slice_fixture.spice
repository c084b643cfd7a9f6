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
cvin_wire vin vssa 2f

* TRIM AND CALIBRATION
* The deck sets each bit with alter. The default is the reset code 32.
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
vcalen calen 0 0

* LADDER
* The rest of the ladder is lumped into one resistor below the slice's segment and one above
* its tap, so a single deck parameter, tap_index, puts the slice at tap 1 or tap 63.
rladder_below vrefn rlo {max(tap_index - 1, 0.001) * segment_ohms}
rladder_above tap vrefp {(64 - tap_index) * segment_ohms}
ctap_wire tap vssa 3f

* SLICE UNDER TEST
* It sits at the far end of the left column, position 32, where ck, vbp and vbl arrive last.
xslice vin tap rlo left_ck32 left_vbp32 left_vbl32 lowpower calen trim0 trim1 trim2 trim3 trim4 trim5 q vrefn vdda vssa sesfla6_slice

* ENCODER INPUT
* One flip-flop D pin, taken as a minimum inverter gate, behind the q wire.
xencoder_n encoder_out q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencoder_p encoder_out q vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cq_wire q vssa 10f

* BIAS AND CLOCK DRIVER
xbias iref lowpower vbp0 vbl0 vdda vssa sesfla_bias
xclock clk ck0 vdda vssa sesfla6_clkdrv

* COLUMNS
* Both columns start at the band that holds the bias generator and the clock driver. Position k
* is reached from position k - 1 through one pitch of the ck, vbp and vbl wires.
xleft_pitch1 ck0 left_ck1 vbp0 left_vbp1 vbl0 left_vbl1 vssa fixture_pitch
xleft_pitch2 left_ck1 left_ck2 left_vbp1 left_vbp2 left_vbl1 left_vbl2 vssa fixture_pitch
xleft_pitch3 left_ck2 left_ck3 left_vbp2 left_vbp3 left_vbl2 left_vbl3 vssa fixture_pitch
xleft_pitch4 left_ck3 left_ck4 left_vbp3 left_vbp4 left_vbl3 left_vbl4 vssa fixture_pitch
xleft_pitch5 left_ck4 left_ck5 left_vbp4 left_vbp5 left_vbl4 left_vbl5 vssa fixture_pitch
xleft_pitch6 left_ck5 left_ck6 left_vbp5 left_vbp6 left_vbl5 left_vbl6 vssa fixture_pitch
xleft_pitch7 left_ck6 left_ck7 left_vbp6 left_vbp7 left_vbl6 left_vbl7 vssa fixture_pitch
xleft_pitch8 left_ck7 left_ck8 left_vbp7 left_vbp8 left_vbl7 left_vbl8 vssa fixture_pitch
xleft_pitch9 left_ck8 left_ck9 left_vbp8 left_vbp9 left_vbl8 left_vbl9 vssa fixture_pitch
xleft_pitch10 left_ck9 left_ck10 left_vbp9 left_vbp10 left_vbl9 left_vbl10 vssa fixture_pitch
xleft_pitch11 left_ck10 left_ck11 left_vbp10 left_vbp11 left_vbl10 left_vbl11 vssa fixture_pitch
xleft_pitch12 left_ck11 left_ck12 left_vbp11 left_vbp12 left_vbl11 left_vbl12 vssa fixture_pitch
xleft_pitch13 left_ck12 left_ck13 left_vbp12 left_vbp13 left_vbl12 left_vbl13 vssa fixture_pitch
xleft_pitch14 left_ck13 left_ck14 left_vbp13 left_vbp14 left_vbl13 left_vbl14 vssa fixture_pitch
xleft_pitch15 left_ck14 left_ck15 left_vbp14 left_vbp15 left_vbl14 left_vbl15 vssa fixture_pitch
xleft_pitch16 left_ck15 left_ck16 left_vbp15 left_vbp16 left_vbl15 left_vbl16 vssa fixture_pitch
xleft_pitch17 left_ck16 left_ck17 left_vbp16 left_vbp17 left_vbl16 left_vbl17 vssa fixture_pitch
xleft_pitch18 left_ck17 left_ck18 left_vbp17 left_vbp18 left_vbl17 left_vbl18 vssa fixture_pitch
xleft_pitch19 left_ck18 left_ck19 left_vbp18 left_vbp19 left_vbl18 left_vbl19 vssa fixture_pitch
xleft_pitch20 left_ck19 left_ck20 left_vbp19 left_vbp20 left_vbl19 left_vbl20 vssa fixture_pitch
xleft_pitch21 left_ck20 left_ck21 left_vbp20 left_vbp21 left_vbl20 left_vbl21 vssa fixture_pitch
xleft_pitch22 left_ck21 left_ck22 left_vbp21 left_vbp22 left_vbl21 left_vbl22 vssa fixture_pitch
xleft_pitch23 left_ck22 left_ck23 left_vbp22 left_vbp23 left_vbl22 left_vbl23 vssa fixture_pitch
xleft_pitch24 left_ck23 left_ck24 left_vbp23 left_vbp24 left_vbl23 left_vbl24 vssa fixture_pitch
xleft_pitch25 left_ck24 left_ck25 left_vbp24 left_vbp25 left_vbl24 left_vbl25 vssa fixture_pitch
xleft_pitch26 left_ck25 left_ck26 left_vbp25 left_vbp26 left_vbl25 left_vbl26 vssa fixture_pitch
xleft_pitch27 left_ck26 left_ck27 left_vbp26 left_vbp27 left_vbl26 left_vbl27 vssa fixture_pitch
xleft_pitch28 left_ck27 left_ck28 left_vbp27 left_vbp28 left_vbl27 left_vbl28 vssa fixture_pitch
xleft_pitch29 left_ck28 left_ck29 left_vbp28 left_vbp29 left_vbl28 left_vbl29 vssa fixture_pitch
xleft_pitch30 left_ck29 left_ck30 left_vbp29 left_vbp30 left_vbl29 left_vbl30 vssa fixture_pitch
xleft_pitch31 left_ck30 left_ck31 left_vbp30 left_vbp31 left_vbl30 left_vbl31 vssa fixture_pitch
xleft_pitch32 left_ck31 left_ck32 left_vbp31 left_vbp32 left_vbl31 left_vbl32 vssa fixture_pitch
xright_pitch1 ck0 right_ck1 vbp0 right_vbp1 vbl0 right_vbl1 vssa fixture_pitch
xright_pitch2 right_ck1 right_ck2 right_vbp1 right_vbp2 right_vbl1 right_vbl2 vssa fixture_pitch
xright_pitch3 right_ck2 right_ck3 right_vbp2 right_vbp3 right_vbl2 right_vbl3 vssa fixture_pitch
xright_pitch4 right_ck3 right_ck4 right_vbp3 right_vbp4 right_vbl3 right_vbl4 vssa fixture_pitch
xright_pitch5 right_ck4 right_ck5 right_vbp4 right_vbp5 right_vbl4 right_vbl5 vssa fixture_pitch
xright_pitch6 right_ck5 right_ck6 right_vbp5 right_vbp6 right_vbl5 right_vbl6 vssa fixture_pitch
xright_pitch7 right_ck6 right_ck7 right_vbp6 right_vbp7 right_vbl6 right_vbl7 vssa fixture_pitch
xright_pitch8 right_ck7 right_ck8 right_vbp7 right_vbp8 right_vbl7 right_vbl8 vssa fixture_pitch
xright_pitch9 right_ck8 right_ck9 right_vbp8 right_vbp9 right_vbl8 right_vbl9 vssa fixture_pitch
xright_pitch10 right_ck9 right_ck10 right_vbp9 right_vbp10 right_vbl9 right_vbl10 vssa fixture_pitch
xright_pitch11 right_ck10 right_ck11 right_vbp10 right_vbp11 right_vbl10 right_vbl11 vssa fixture_pitch
xright_pitch12 right_ck11 right_ck12 right_vbp11 right_vbp12 right_vbl11 right_vbl12 vssa fixture_pitch
xright_pitch13 right_ck12 right_ck13 right_vbp12 right_vbp13 right_vbl12 right_vbl13 vssa fixture_pitch
xright_pitch14 right_ck13 right_ck14 right_vbp13 right_vbp14 right_vbl13 right_vbl14 vssa fixture_pitch
xright_pitch15 right_ck14 right_ck15 right_vbp14 right_vbp15 right_vbl14 right_vbl15 vssa fixture_pitch
xright_pitch16 right_ck15 right_ck16 right_vbp15 right_vbp16 right_vbl15 right_vbl16 vssa fixture_pitch
xright_pitch17 right_ck16 right_ck17 right_vbp16 right_vbp17 right_vbl16 right_vbl17 vssa fixture_pitch
xright_pitch18 right_ck17 right_ck18 right_vbp17 right_vbp18 right_vbl17 right_vbl18 vssa fixture_pitch
xright_pitch19 right_ck18 right_ck19 right_vbp18 right_vbp19 right_vbl18 right_vbl19 vssa fixture_pitch
xright_pitch20 right_ck19 right_ck20 right_vbp19 right_vbp20 right_vbl19 right_vbl20 vssa fixture_pitch
xright_pitch21 right_ck20 right_ck21 right_vbp20 right_vbp21 right_vbl20 right_vbl21 vssa fixture_pitch
xright_pitch22 right_ck21 right_ck22 right_vbp21 right_vbp22 right_vbl21 right_vbl22 vssa fixture_pitch
xright_pitch23 right_ck22 right_ck23 right_vbp22 right_vbp23 right_vbl22 right_vbl23 vssa fixture_pitch
xright_pitch24 right_ck23 right_ck24 right_vbp23 right_vbp24 right_vbl23 right_vbl24 vssa fixture_pitch
xright_pitch25 right_ck24 right_ck25 right_vbp24 right_vbp25 right_vbl24 right_vbl25 vssa fixture_pitch
xright_pitch26 right_ck25 right_ck26 right_vbp25 right_vbp26 right_vbl25 right_vbl26 vssa fixture_pitch
xright_pitch27 right_ck26 right_ck27 right_vbp26 right_vbp27 right_vbl26 right_vbl27 vssa fixture_pitch
xright_pitch28 right_ck27 right_ck28 right_vbp27 right_vbp28 right_vbl27 right_vbl28 vssa fixture_pitch
xright_pitch29 right_ck28 right_ck29 right_vbp28 right_vbp29 right_vbl28 right_vbl29 vssa fixture_pitch
xright_pitch30 right_ck29 right_ck30 right_vbp29 right_vbp30 right_vbl29 right_vbl30 vssa fixture_pitch
xright_pitch31 right_ck30 right_ck31 right_vbp30 right_vbp31 right_vbl30 right_vbl31 vssa fixture_pitch
xright_pitch32 right_ck31 right_ck32 right_vbp31 right_vbp32 right_vbl31 right_vbl32 vssa fixture_pitch

* OTHER 62 SLICES
* Their clocked latch tails and their shares of the decoupling, 31 in each column.
xleft_tail1 left_ck1 left_vbp1 left_vbl1 vdda vssa fixture_tail
xleft_tail2 left_ck2 left_vbp2 left_vbl2 vdda vssa fixture_tail
xleft_tail3 left_ck3 left_vbp3 left_vbl3 vdda vssa fixture_tail
xleft_tail4 left_ck4 left_vbp4 left_vbl4 vdda vssa fixture_tail
xleft_tail5 left_ck5 left_vbp5 left_vbl5 vdda vssa fixture_tail
xleft_tail6 left_ck6 left_vbp6 left_vbl6 vdda vssa fixture_tail
xleft_tail7 left_ck7 left_vbp7 left_vbl7 vdda vssa fixture_tail
xleft_tail8 left_ck8 left_vbp8 left_vbl8 vdda vssa fixture_tail
xleft_tail9 left_ck9 left_vbp9 left_vbl9 vdda vssa fixture_tail
xleft_tail10 left_ck10 left_vbp10 left_vbl10 vdda vssa fixture_tail
xleft_tail11 left_ck11 left_vbp11 left_vbl11 vdda vssa fixture_tail
xleft_tail12 left_ck12 left_vbp12 left_vbl12 vdda vssa fixture_tail
xleft_tail13 left_ck13 left_vbp13 left_vbl13 vdda vssa fixture_tail
xleft_tail14 left_ck14 left_vbp14 left_vbl14 vdda vssa fixture_tail
xleft_tail15 left_ck15 left_vbp15 left_vbl15 vdda vssa fixture_tail
xleft_tail16 left_ck16 left_vbp16 left_vbl16 vdda vssa fixture_tail
xleft_tail17 left_ck17 left_vbp17 left_vbl17 vdda vssa fixture_tail
xleft_tail18 left_ck18 left_vbp18 left_vbl18 vdda vssa fixture_tail
xleft_tail19 left_ck19 left_vbp19 left_vbl19 vdda vssa fixture_tail
xleft_tail20 left_ck20 left_vbp20 left_vbl20 vdda vssa fixture_tail
xleft_tail21 left_ck21 left_vbp21 left_vbl21 vdda vssa fixture_tail
xleft_tail22 left_ck22 left_vbp22 left_vbl22 vdda vssa fixture_tail
xleft_tail23 left_ck23 left_vbp23 left_vbl23 vdda vssa fixture_tail
xleft_tail24 left_ck24 left_vbp24 left_vbl24 vdda vssa fixture_tail
xleft_tail25 left_ck25 left_vbp25 left_vbl25 vdda vssa fixture_tail
xleft_tail26 left_ck26 left_vbp26 left_vbl26 vdda vssa fixture_tail
xleft_tail27 left_ck27 left_vbp27 left_vbl27 vdda vssa fixture_tail
xleft_tail28 left_ck28 left_vbp28 left_vbl28 vdda vssa fixture_tail
xleft_tail29 left_ck29 left_vbp29 left_vbl29 vdda vssa fixture_tail
xleft_tail30 left_ck30 left_vbp30 left_vbl30 vdda vssa fixture_tail
xleft_tail31 left_ck31 left_vbp31 left_vbl31 vdda vssa fixture_tail
xright_tail1 right_ck1 right_vbp1 right_vbl1 vdda vssa fixture_tail
xright_tail2 right_ck2 right_vbp2 right_vbl2 vdda vssa fixture_tail
xright_tail3 right_ck3 right_vbp3 right_vbl3 vdda vssa fixture_tail
xright_tail4 right_ck4 right_vbp4 right_vbl4 vdda vssa fixture_tail
xright_tail5 right_ck5 right_vbp5 right_vbl5 vdda vssa fixture_tail
xright_tail6 right_ck6 right_vbp6 right_vbl6 vdda vssa fixture_tail
xright_tail7 right_ck7 right_vbp7 right_vbl7 vdda vssa fixture_tail
xright_tail8 right_ck8 right_vbp8 right_vbl8 vdda vssa fixture_tail
xright_tail9 right_ck9 right_vbp9 right_vbl9 vdda vssa fixture_tail
xright_tail10 right_ck10 right_vbp10 right_vbl10 vdda vssa fixture_tail
xright_tail11 right_ck11 right_vbp11 right_vbl11 vdda vssa fixture_tail
xright_tail12 right_ck12 right_vbp12 right_vbl12 vdda vssa fixture_tail
xright_tail13 right_ck13 right_vbp13 right_vbl13 vdda vssa fixture_tail
xright_tail14 right_ck14 right_vbp14 right_vbl14 vdda vssa fixture_tail
xright_tail15 right_ck15 right_vbp15 right_vbl15 vdda vssa fixture_tail
xright_tail16 right_ck16 right_vbp16 right_vbl16 vdda vssa fixture_tail
xright_tail17 right_ck17 right_vbp17 right_vbl17 vdda vssa fixture_tail
xright_tail18 right_ck18 right_vbp18 right_vbl18 vdda vssa fixture_tail
xright_tail19 right_ck19 right_vbp19 right_vbl19 vdda vssa fixture_tail
xright_tail20 right_ck20 right_vbp20 right_vbl20 vdda vssa fixture_tail
xright_tail21 right_ck21 right_vbp21 right_vbl21 vdda vssa fixture_tail
xright_tail22 right_ck22 right_vbp22 right_vbl22 vdda vssa fixture_tail
xright_tail23 right_ck23 right_vbp23 right_vbl23 vdda vssa fixture_tail
xright_tail24 right_ck24 right_vbp24 right_vbl24 vdda vssa fixture_tail
xright_tail25 right_ck25 right_vbp25 right_vbl25 vdda vssa fixture_tail
xright_tail26 right_ck26 right_vbp26 right_vbl26 vdda vssa fixture_tail
xright_tail27 right_ck27 right_vbp27 right_vbl27 vdda vssa fixture_tail
xright_tail28 right_ck28 right_vbp28 right_vbl28 vdda vssa fixture_tail
xright_tail29 right_ck29 right_vbp29 right_vbl29 vdda vssa fixture_tail
xright_tail30 right_ck30 right_vbp30 right_vbl30 vdda vssa fixture_tail
xright_tail31 right_ck31 right_vbp31 right_vbl31 vdda vssa fixture_tail

.subckt fixture_pitch ck_in ck vbp_in vbp vbl_in vbl vssa
* Per 20 um pitch: the 0.6 um metal 3 strap of each net, and the wiring that one slice holds on it.
rck ck_in ck 1.57
rvbp vbp_in vbp 1.57
rvbl vbl_in vbl 1.57
cck ck vssa 5.5f
cvbp vbp vssa 31f
cvbl vbl vssa 68f
.ends fixture_pitch

.subckt fixture_tail ck vbp vbl vdda vssa
* The drain is tied to vdda, so the copy draws its full tail current for the whole evaluation
* phase, which is harsher on vbl than a latch whose tail stops once it decides.
xclocked vdda ck foot vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_tail foot vbl vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xdecap_vbl vbl vssa sky130_fd_pr__cap_mim_m3_2 w=38.5 l=17.5
xdecap_vbp vbp vssa sky130_fd_pr__cap_mim_m3_2 w=9.6 l=17.5
.ends fixture_tail
