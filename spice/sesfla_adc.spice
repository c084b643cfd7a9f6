.subckt sesfla_adc vin vrefp vrefn iref clk lowpower rst_n code0 code1 code2 code3 code4 vdda vssa vddd vssd

* COMPARATOR COLUMN
* Slice k holds ladder segment k (tap k-1 to tap k) and compares vin with tap k.
xslice1 vin1 tap1 tap0 ck1 vbp1 vbl1 lowpower therm0 vdda vssa sesfla_slice
xslice2 vin2 tap2 tap1 ck2 vbp2 vbl2 lowpower therm1 vdda vssa sesfla_slice
xslice3 vin3 tap3 tap2 ck3 vbp3 vbl3 lowpower therm2 vdda vssa sesfla_slice
xslice4 vin4 tap4 tap3 ck4 vbp4 vbl4 lowpower therm3 vdda vssa sesfla_slice
xslice5 vin5 tap5 tap4 ck5 vbp5 vbl5 lowpower therm4 vdda vssa sesfla_slice
xslice6 vin6 tap6 tap5 ck6 vbp6 vbl6 lowpower therm5 vdda vssa sesfla_slice
xslice7 vin7 tap7 tap6 ck7 vbp7 vbl7 lowpower therm6 vdda vssa sesfla_slice
xslice8 vin8 tap8 tap7 ck8 vbp8 vbl8 lowpower therm7 vdda vssa sesfla_slice
xslice9 vin9 tap9 tap8 ck9 vbp9 vbl9 lowpower therm8 vdda vssa sesfla_slice
xslice10 vin10 tap10 tap9 ck10 vbp10 vbl10 lowpower therm9 vdda vssa sesfla_slice
xslice11 vin11 tap11 tap10 ck11 vbp11 vbl11 lowpower therm10 vdda vssa sesfla_slice
xslice12 vin12 tap12 tap11 ck12 vbp12 vbl12 lowpower therm11 vdda vssa sesfla_slice
xslice13 vin13 tap13 tap12 ck13 vbp13 vbl13 lowpower therm12 vdda vssa sesfla_slice
xslice14 vin14 tap14 tap13 ck14 vbp14 vbl14 lowpower therm13 vdda vssa sesfla_slice
xslice15 vin15 tap15 tap14 ck15 vbp15 vbl15 lowpower therm14 vdda vssa sesfla_slice
xslice16 vin16 tap16 tap15 ck16 vbp16 vbl16 lowpower therm15 vdda vssa sesfla_slice
xslice17 vin17 tap17 tap16 ck17 vbp17 vbl17 lowpower therm16 vdda vssa sesfla_slice
xslice18 vin18 tap18 tap17 ck18 vbp18 vbl18 lowpower therm17 vdda vssa sesfla_slice
xslice19 vin19 tap19 tap18 ck19 vbp19 vbl19 lowpower therm18 vdda vssa sesfla_slice
xslice20 vin20 tap20 tap19 ck20 vbp20 vbl20 lowpower therm19 vdda vssa sesfla_slice
xslice21 vin21 tap21 tap20 ck21 vbp21 vbl21 lowpower therm20 vdda vssa sesfla_slice
xslice22 vin22 tap22 tap21 ck22 vbp22 vbl22 lowpower therm21 vdda vssa sesfla_slice
xslice23 vin23 tap23 tap22 ck23 vbp23 vbl23 lowpower therm22 vdda vssa sesfla_slice
xslice24 vin24 tap24 tap23 ck24 vbp24 vbl24 lowpower therm23 vdda vssa sesfla_slice
xslice25 vin25 tap25 tap24 ck25 vbp25 vbl25 lowpower therm24 vdda vssa sesfla_slice
xslice26 vin26 tap26 tap25 ck26 vbp26 vbl26 lowpower therm25 vdda vssa sesfla_slice
xslice27 vin27 tap27 tap26 ck27 vbp27 vbl27 lowpower therm26 vdda vssa sesfla_slice
xslice28 vin28 tap28 tap27 ck28 vbp28 vbl28 lowpower therm27 vdda vssa sesfla_slice
xslice29 vin29 tap29 tap28 ck29 vbp29 vbl29 lowpower therm28 vdda vssa sesfla_slice
xslice30 vin30 tap30 tap29 ck30 vbp30 vbl30 lowpower therm29 vdda vssa sesfla_slice
xslice31 vin31 tap31 tap30 ck31 vbp31 vbl31 lowpower therm30 vdda vssa sesfla_slice

* LADDER TOP SEGMENT
* Drawn like every other segment, so head resistance cancels in the ratio.
xtop_a tap31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2  ; top stripe, same size as a slice segment
xtop_b tap31 vrefp vssa sky130_fd_pr__res_high_po_5p73 l=2.2  ; second stripe in parallel
rtap0 vrefn tap0 0.5                                           ; wire estimate, ladder foot strap

* BIAS AND CLOCK
xbias iref lowpower vbp0 vbl0 vdda vssa sesfla_bias
xclock clk ck0 vdda vssa sesfla_clkdrv

* ENCODER
xencoder clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 code0 code1 code2 code3 code4 vddd vssd sesfla_encoder

* COLUMN WIRE ESTIMATES
* Slices sit on a 20 um pitch with bias, clock driver and input feed at the slice 1 end.
* Per pitch: vin on metal3 (1 ohm, 2 fF), ck on metal2 (2.5 ohm, 3 fF),
* vbp and vbl on metal1 (5 ohm, 3 fF), tap straps 3 fF, q to the encoder 10 fF.
rvin0 vin vin1 1
rck0 ck0 ck1 2.5
rvbp0 vbp0 vbp1 5
rvbl0 vbl0 vbl1 5
rvin1 vin1 vin2 1
rck1 ck1 ck2 2.5
rvbp1 vbp1 vbp2 5
rvbl1 vbl1 vbl2 5
cvin1 vin1 vssa 2f
cck1 ck1 vssa 3f
cvbp1 vbp1 vssa 3f
cvbl1 vbl1 vssa 3f
ctap1 tap1 vssa 3f
ctherm0 therm0 vssa 10f
rvin2 vin2 vin3 1
rck2 ck2 ck3 2.5
rvbp2 vbp2 vbp3 5
rvbl2 vbl2 vbl3 5
cvin2 vin2 vssa 2f
cck2 ck2 vssa 3f
cvbp2 vbp2 vssa 3f
cvbl2 vbl2 vssa 3f
ctap2 tap2 vssa 3f
ctherm1 therm1 vssa 10f
rvin3 vin3 vin4 1
rck3 ck3 ck4 2.5
rvbp3 vbp3 vbp4 5
rvbl3 vbl3 vbl4 5
cvin3 vin3 vssa 2f
cck3 ck3 vssa 3f
cvbp3 vbp3 vssa 3f
cvbl3 vbl3 vssa 3f
ctap3 tap3 vssa 3f
ctherm2 therm2 vssa 10f
rvin4 vin4 vin5 1
rck4 ck4 ck5 2.5
rvbp4 vbp4 vbp5 5
rvbl4 vbl4 vbl5 5
cvin4 vin4 vssa 2f
cck4 ck4 vssa 3f
cvbp4 vbp4 vssa 3f
cvbl4 vbl4 vssa 3f
ctap4 tap4 vssa 3f
ctherm3 therm3 vssa 10f
rvin5 vin5 vin6 1
rck5 ck5 ck6 2.5
rvbp5 vbp5 vbp6 5
rvbl5 vbl5 vbl6 5
cvin5 vin5 vssa 2f
cck5 ck5 vssa 3f
cvbp5 vbp5 vssa 3f
cvbl5 vbl5 vssa 3f
ctap5 tap5 vssa 3f
ctherm4 therm4 vssa 10f
rvin6 vin6 vin7 1
rck6 ck6 ck7 2.5
rvbp6 vbp6 vbp7 5
rvbl6 vbl6 vbl7 5
cvin6 vin6 vssa 2f
cck6 ck6 vssa 3f
cvbp6 vbp6 vssa 3f
cvbl6 vbl6 vssa 3f
ctap6 tap6 vssa 3f
ctherm5 therm5 vssa 10f
rvin7 vin7 vin8 1
rck7 ck7 ck8 2.5
rvbp7 vbp7 vbp8 5
rvbl7 vbl7 vbl8 5
cvin7 vin7 vssa 2f
cck7 ck7 vssa 3f
cvbp7 vbp7 vssa 3f
cvbl7 vbl7 vssa 3f
ctap7 tap7 vssa 3f
ctherm6 therm6 vssa 10f
rvin8 vin8 vin9 1
rck8 ck8 ck9 2.5
rvbp8 vbp8 vbp9 5
rvbl8 vbl8 vbl9 5
cvin8 vin8 vssa 2f
cck8 ck8 vssa 3f
cvbp8 vbp8 vssa 3f
cvbl8 vbl8 vssa 3f
ctap8 tap8 vssa 3f
ctherm7 therm7 vssa 10f
rvin9 vin9 vin10 1
rck9 ck9 ck10 2.5
rvbp9 vbp9 vbp10 5
rvbl9 vbl9 vbl10 5
cvin9 vin9 vssa 2f
cck9 ck9 vssa 3f
cvbp9 vbp9 vssa 3f
cvbl9 vbl9 vssa 3f
ctap9 tap9 vssa 3f
ctherm8 therm8 vssa 10f
rvin10 vin10 vin11 1
rck10 ck10 ck11 2.5
rvbp10 vbp10 vbp11 5
rvbl10 vbl10 vbl11 5
cvin10 vin10 vssa 2f
cck10 ck10 vssa 3f
cvbp10 vbp10 vssa 3f
cvbl10 vbl10 vssa 3f
ctap10 tap10 vssa 3f
ctherm9 therm9 vssa 10f
rvin11 vin11 vin12 1
rck11 ck11 ck12 2.5
rvbp11 vbp11 vbp12 5
rvbl11 vbl11 vbl12 5
cvin11 vin11 vssa 2f
cck11 ck11 vssa 3f
cvbp11 vbp11 vssa 3f
cvbl11 vbl11 vssa 3f
ctap11 tap11 vssa 3f
ctherm10 therm10 vssa 10f
rvin12 vin12 vin13 1
rck12 ck12 ck13 2.5
rvbp12 vbp12 vbp13 5
rvbl12 vbl12 vbl13 5
cvin12 vin12 vssa 2f
cck12 ck12 vssa 3f
cvbp12 vbp12 vssa 3f
cvbl12 vbl12 vssa 3f
ctap12 tap12 vssa 3f
ctherm11 therm11 vssa 10f
rvin13 vin13 vin14 1
rck13 ck13 ck14 2.5
rvbp13 vbp13 vbp14 5
rvbl13 vbl13 vbl14 5
cvin13 vin13 vssa 2f
cck13 ck13 vssa 3f
cvbp13 vbp13 vssa 3f
cvbl13 vbl13 vssa 3f
ctap13 tap13 vssa 3f
ctherm12 therm12 vssa 10f
rvin14 vin14 vin15 1
rck14 ck14 ck15 2.5
rvbp14 vbp14 vbp15 5
rvbl14 vbl14 vbl15 5
cvin14 vin14 vssa 2f
cck14 ck14 vssa 3f
cvbp14 vbp14 vssa 3f
cvbl14 vbl14 vssa 3f
ctap14 tap14 vssa 3f
ctherm13 therm13 vssa 10f
rvin15 vin15 vin16 1
rck15 ck15 ck16 2.5
rvbp15 vbp15 vbp16 5
rvbl15 vbl15 vbl16 5
cvin15 vin15 vssa 2f
cck15 ck15 vssa 3f
cvbp15 vbp15 vssa 3f
cvbl15 vbl15 vssa 3f
ctap15 tap15 vssa 3f
ctherm14 therm14 vssa 10f
rvin16 vin16 vin17 1
rck16 ck16 ck17 2.5
rvbp16 vbp16 vbp17 5
rvbl16 vbl16 vbl17 5
cvin16 vin16 vssa 2f
cck16 ck16 vssa 3f
cvbp16 vbp16 vssa 3f
cvbl16 vbl16 vssa 3f
ctap16 tap16 vssa 3f
ctherm15 therm15 vssa 10f
rvin17 vin17 vin18 1
rck17 ck17 ck18 2.5
rvbp17 vbp17 vbp18 5
rvbl17 vbl17 vbl18 5
cvin17 vin17 vssa 2f
cck17 ck17 vssa 3f
cvbp17 vbp17 vssa 3f
cvbl17 vbl17 vssa 3f
ctap17 tap17 vssa 3f
ctherm16 therm16 vssa 10f
rvin18 vin18 vin19 1
rck18 ck18 ck19 2.5
rvbp18 vbp18 vbp19 5
rvbl18 vbl18 vbl19 5
cvin18 vin18 vssa 2f
cck18 ck18 vssa 3f
cvbp18 vbp18 vssa 3f
cvbl18 vbl18 vssa 3f
ctap18 tap18 vssa 3f
ctherm17 therm17 vssa 10f
rvin19 vin19 vin20 1
rck19 ck19 ck20 2.5
rvbp19 vbp19 vbp20 5
rvbl19 vbl19 vbl20 5
cvin19 vin19 vssa 2f
cck19 ck19 vssa 3f
cvbp19 vbp19 vssa 3f
cvbl19 vbl19 vssa 3f
ctap19 tap19 vssa 3f
ctherm18 therm18 vssa 10f
rvin20 vin20 vin21 1
rck20 ck20 ck21 2.5
rvbp20 vbp20 vbp21 5
rvbl20 vbl20 vbl21 5
cvin20 vin20 vssa 2f
cck20 ck20 vssa 3f
cvbp20 vbp20 vssa 3f
cvbl20 vbl20 vssa 3f
ctap20 tap20 vssa 3f
ctherm19 therm19 vssa 10f
rvin21 vin21 vin22 1
rck21 ck21 ck22 2.5
rvbp21 vbp21 vbp22 5
rvbl21 vbl21 vbl22 5
cvin21 vin21 vssa 2f
cck21 ck21 vssa 3f
cvbp21 vbp21 vssa 3f
cvbl21 vbl21 vssa 3f
ctap21 tap21 vssa 3f
ctherm20 therm20 vssa 10f
rvin22 vin22 vin23 1
rck22 ck22 ck23 2.5
rvbp22 vbp22 vbp23 5
rvbl22 vbl22 vbl23 5
cvin22 vin22 vssa 2f
cck22 ck22 vssa 3f
cvbp22 vbp22 vssa 3f
cvbl22 vbl22 vssa 3f
ctap22 tap22 vssa 3f
ctherm21 therm21 vssa 10f
rvin23 vin23 vin24 1
rck23 ck23 ck24 2.5
rvbp23 vbp23 vbp24 5
rvbl23 vbl23 vbl24 5
cvin23 vin23 vssa 2f
cck23 ck23 vssa 3f
cvbp23 vbp23 vssa 3f
cvbl23 vbl23 vssa 3f
ctap23 tap23 vssa 3f
ctherm22 therm22 vssa 10f
rvin24 vin24 vin25 1
rck24 ck24 ck25 2.5
rvbp24 vbp24 vbp25 5
rvbl24 vbl24 vbl25 5
cvin24 vin24 vssa 2f
cck24 ck24 vssa 3f
cvbp24 vbp24 vssa 3f
cvbl24 vbl24 vssa 3f
ctap24 tap24 vssa 3f
ctherm23 therm23 vssa 10f
rvin25 vin25 vin26 1
rck25 ck25 ck26 2.5
rvbp25 vbp25 vbp26 5
rvbl25 vbl25 vbl26 5
cvin25 vin25 vssa 2f
cck25 ck25 vssa 3f
cvbp25 vbp25 vssa 3f
cvbl25 vbl25 vssa 3f
ctap25 tap25 vssa 3f
ctherm24 therm24 vssa 10f
rvin26 vin26 vin27 1
rck26 ck26 ck27 2.5
rvbp26 vbp26 vbp27 5
rvbl26 vbl26 vbl27 5
cvin26 vin26 vssa 2f
cck26 ck26 vssa 3f
cvbp26 vbp26 vssa 3f
cvbl26 vbl26 vssa 3f
ctap26 tap26 vssa 3f
ctherm25 therm25 vssa 10f
rvin27 vin27 vin28 1
rck27 ck27 ck28 2.5
rvbp27 vbp27 vbp28 5
rvbl27 vbl27 vbl28 5
cvin27 vin27 vssa 2f
cck27 ck27 vssa 3f
cvbp27 vbp27 vssa 3f
cvbl27 vbl27 vssa 3f
ctap27 tap27 vssa 3f
ctherm26 therm26 vssa 10f
rvin28 vin28 vin29 1
rck28 ck28 ck29 2.5
rvbp28 vbp28 vbp29 5
rvbl28 vbl28 vbl29 5
cvin28 vin28 vssa 2f
cck28 ck28 vssa 3f
cvbp28 vbp28 vssa 3f
cvbl28 vbl28 vssa 3f
ctap28 tap28 vssa 3f
ctherm27 therm27 vssa 10f
rvin29 vin29 vin30 1
rck29 ck29 ck30 2.5
rvbp29 vbp29 vbp30 5
rvbl29 vbl29 vbl30 5
cvin29 vin29 vssa 2f
cck29 ck29 vssa 3f
cvbp29 vbp29 vssa 3f
cvbl29 vbl29 vssa 3f
ctap29 tap29 vssa 3f
ctherm28 therm28 vssa 10f
rvin30 vin30 vin31 1
rck30 ck30 ck31 2.5
rvbp30 vbp30 vbp31 5
rvbl30 vbl30 vbl31 5
cvin30 vin30 vssa 2f
cck30 ck30 vssa 3f
cvbp30 vbp30 vssa 3f
cvbl30 vbl30 vssa 3f
ctap30 tap30 vssa 3f
ctherm29 therm29 vssa 10f
cvin31 vin31 vssa 2f
cck31 ck31 vssa 3f
cvbp31 vbp31 vssa 3f
cvbl31 vbl31 vssa 3f
ctap31 tap31 vssa 3f
ctherm30 therm30 vssa 10f

.ends sesfla_adc
