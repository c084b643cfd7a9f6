.subckt sesfla_column vin vrefp vrefn iref clk lowpower therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 vdda vssa

* COMPARATOR COLUMN
* Slice k holds ladder segment k (tap k-1 to tap k) and compares vin with tap k. Its
* supplies and its tap capacitor's return are its own nodes on the column straps.
xslice1 vin1 tap1 tap0 ck1 vbp1 vbl1 lowpower therm0 vrefn1 vdda1 vssa1 sesfla_slice
xslice2 vin2 tap2 tap1 ck2 vbp2 vbl2 lowpower therm1 vrefn2 vdda2 vssa2 sesfla_slice
xslice3 vin3 tap3 tap2 ck3 vbp3 vbl3 lowpower therm2 vrefn3 vdda3 vssa3 sesfla_slice
xslice4 vin4 tap4 tap3 ck4 vbp4 vbl4 lowpower therm3 vrefn4 vdda4 vssa4 sesfla_slice
xslice5 vin5 tap5 tap4 ck5 vbp5 vbl5 lowpower therm4 vrefn5 vdda5 vssa5 sesfla_slice
xslice6 vin6 tap6 tap5 ck6 vbp6 vbl6 lowpower therm5 vrefn6 vdda6 vssa6 sesfla_slice
xslice7 vin7 tap7 tap6 ck7 vbp7 vbl7 lowpower therm6 vrefn7 vdda7 vssa7 sesfla_slice
xslice8 vin8 tap8 tap7 ck8 vbp8 vbl8 lowpower therm7 vrefn8 vdda8 vssa8 sesfla_slice
xslice9 vin9 tap9 tap8 ck9 vbp9 vbl9 lowpower therm8 vrefn9 vdda9 vssa9 sesfla_slice
xslice10 vin10 tap10 tap9 ck10 vbp10 vbl10 lowpower therm9 vrefn10 vdda10 vssa10 sesfla_slice
xslice11 vin11 tap11 tap10 ck11 vbp11 vbl11 lowpower therm10 vrefn11 vdda11 vssa11 sesfla_slice
xslice12 vin12 tap12 tap11 ck12 vbp12 vbl12 lowpower therm11 vrefn12 vdda12 vssa12 sesfla_slice
xslice13 vin13 tap13 tap12 ck13 vbp13 vbl13 lowpower therm12 vrefn13 vdda13 vssa13 sesfla_slice
xslice14 vin14 tap14 tap13 ck14 vbp14 vbl14 lowpower therm13 vrefn14 vdda14 vssa14 sesfla_slice
xslice15 vin15 tap15 tap14 ck15 vbp15 vbl15 lowpower therm14 vrefn15 vdda15 vssa15 sesfla_slice
xslice16 vin16 tap16 tap15 ck16 vbp16 vbl16 lowpower therm15 vrefn16 vdda16 vssa16 sesfla_slice
xslice17 vin17 tap17 tap16 ck17 vbp17 vbl17 lowpower therm16 vrefn17 vdda17 vssa17 sesfla_slice
xslice18 vin18 tap18 tap17 ck18 vbp18 vbl18 lowpower therm17 vrefn18 vdda18 vssa18 sesfla_slice
xslice19 vin19 tap19 tap18 ck19 vbp19 vbl19 lowpower therm18 vrefn19 vdda19 vssa19 sesfla_slice
xslice20 vin20 tap20 tap19 ck20 vbp20 vbl20 lowpower therm19 vrefn20 vdda20 vssa20 sesfla_slice
xslice21 vin21 tap21 tap20 ck21 vbp21 vbl21 lowpower therm20 vrefn21 vdda21 vssa21 sesfla_slice
xslice22 vin22 tap22 tap21 ck22 vbp22 vbl22 lowpower therm21 vrefn22 vdda22 vssa22 sesfla_slice
xslice23 vin23 tap23 tap22 ck23 vbp23 vbl23 lowpower therm22 vrefn23 vdda23 vssa23 sesfla_slice
xslice24 vin24 tap24 tap23 ck24 vbp24 vbl24 lowpower therm23 vrefn24 vdda24 vssa24 sesfla_slice
xslice25 vin25 tap25 tap24 ck25 vbp25 vbl25 lowpower therm24 vrefn25 vdda25 vssa25 sesfla_slice
xslice26 vin26 tap26 tap25 ck26 vbp26 vbl26 lowpower therm25 vrefn26 vdda26 vssa26 sesfla_slice
xslice27 vin27 tap27 tap26 ck27 vbp27 vbl27 lowpower therm26 vrefn27 vdda27 vssa27 sesfla_slice
xslice28 vin28 tap28 tap27 ck28 vbp28 vbl28 lowpower therm27 vrefn28 vdda28 vssa28 sesfla_slice
xslice29 vin29 tap29 tap28 ck29 vbp29 vbl29 lowpower therm28 vrefn29 vdda29 vssa29 sesfla_slice
xslice30 vin30 tap30 tap29 ck30 vbp30 vbl30 lowpower therm29 vrefn30 vdda30 vssa30 sesfla_slice
xslice31 vin31 tap31 tap30 ck31 vbp31 vbl31 lowpower therm30 vrefn31 vdda31 vssa31 sesfla_slice

* LADDER TOP SEGMENT
* Drawn like every other segment, so head resistance cancels in the ratio.
xtop_a tap31 vrefp vssa31 sky130_fd_pr__res_high_po_5p73 l=2.2  ; top stripe, same size as a slice segment
xtop_b tap31 vrefp vssa31 sky130_fd_pr__res_high_po_5p73 l=2.2  ; second stripe in parallel
rtap0 vrefn tap0 0.47                                          ; ladder foot, metal 3 band and via3 row to the vrefn feed

* BIAS AND CLOCK
xbias iref lowpower vbp0 vbl0 vdda vssa sesfla_bias
xclock clk ck0 vdda vssa sesfla_clkdrv

* COLUMN WIRE ESTIMATES
* The extracted slices and blocks carry the capacitance of their own straps, so the column
* adds only what lies outside them: the vin feed below slice 1 and the rlo head of the slice
* above on each tap. vin, ck, vbp and vbl run on 0.6 um metal 3 at 0.047 ohm a square.
.param strap_signal=1.57 ; 33 squares a pitch
cvin_feed vin vssa 8f
rvin0 vin vin1 {strap_signal}
rck0 ck0 ck1 {strap_signal}
rvbp0 vbp0 vbp1 {strap_signal}
rvbl0 vbl0 vbl1 {strap_signal}
rvin1 vin1 vin2 {strap_signal}
rck1 ck1 ck2 {strap_signal}
rvbp1 vbp1 vbp2 {strap_signal}
rvbl1 vbl1 vbl2 {strap_signal}
ctap1 tap1 vssa1 3f
rvin2 vin2 vin3 {strap_signal}
rck2 ck2 ck3 {strap_signal}
rvbp2 vbp2 vbp3 {strap_signal}
rvbl2 vbl2 vbl3 {strap_signal}
ctap2 tap2 vssa2 3f
rvin3 vin3 vin4 {strap_signal}
rck3 ck3 ck4 {strap_signal}
rvbp3 vbp3 vbp4 {strap_signal}
rvbl3 vbl3 vbl4 {strap_signal}
ctap3 tap3 vssa3 3f
rvin4 vin4 vin5 {strap_signal}
rck4 ck4 ck5 {strap_signal}
rvbp4 vbp4 vbp5 {strap_signal}
rvbl4 vbl4 vbl5 {strap_signal}
ctap4 tap4 vssa4 3f
rvin5 vin5 vin6 {strap_signal}
rck5 ck5 ck6 {strap_signal}
rvbp5 vbp5 vbp6 {strap_signal}
rvbl5 vbl5 vbl6 {strap_signal}
ctap5 tap5 vssa5 3f
rvin6 vin6 vin7 {strap_signal}
rck6 ck6 ck7 {strap_signal}
rvbp6 vbp6 vbp7 {strap_signal}
rvbl6 vbl6 vbl7 {strap_signal}
ctap6 tap6 vssa6 3f
rvin7 vin7 vin8 {strap_signal}
rck7 ck7 ck8 {strap_signal}
rvbp7 vbp7 vbp8 {strap_signal}
rvbl7 vbl7 vbl8 {strap_signal}
ctap7 tap7 vssa7 3f
rvin8 vin8 vin9 {strap_signal}
rck8 ck8 ck9 {strap_signal}
rvbp8 vbp8 vbp9 {strap_signal}
rvbl8 vbl8 vbl9 {strap_signal}
ctap8 tap8 vssa8 3f
rvin9 vin9 vin10 {strap_signal}
rck9 ck9 ck10 {strap_signal}
rvbp9 vbp9 vbp10 {strap_signal}
rvbl9 vbl9 vbl10 {strap_signal}
ctap9 tap9 vssa9 3f
rvin10 vin10 vin11 {strap_signal}
rck10 ck10 ck11 {strap_signal}
rvbp10 vbp10 vbp11 {strap_signal}
rvbl10 vbl10 vbl11 {strap_signal}
ctap10 tap10 vssa10 3f
rvin11 vin11 vin12 {strap_signal}
rck11 ck11 ck12 {strap_signal}
rvbp11 vbp11 vbp12 {strap_signal}
rvbl11 vbl11 vbl12 {strap_signal}
ctap11 tap11 vssa11 3f
rvin12 vin12 vin13 {strap_signal}
rck12 ck12 ck13 {strap_signal}
rvbp12 vbp12 vbp13 {strap_signal}
rvbl12 vbl12 vbl13 {strap_signal}
ctap12 tap12 vssa12 3f
rvin13 vin13 vin14 {strap_signal}
rck13 ck13 ck14 {strap_signal}
rvbp13 vbp13 vbp14 {strap_signal}
rvbl13 vbl13 vbl14 {strap_signal}
ctap13 tap13 vssa13 3f
rvin14 vin14 vin15 {strap_signal}
rck14 ck14 ck15 {strap_signal}
rvbp14 vbp14 vbp15 {strap_signal}
rvbl14 vbl14 vbl15 {strap_signal}
ctap14 tap14 vssa14 3f
rvin15 vin15 vin16 {strap_signal}
rck15 ck15 ck16 {strap_signal}
rvbp15 vbp15 vbp16 {strap_signal}
rvbl15 vbl15 vbl16 {strap_signal}
ctap15 tap15 vssa15 3f
rvin16 vin16 vin17 {strap_signal}
rck16 ck16 ck17 {strap_signal}
rvbp16 vbp16 vbp17 {strap_signal}
rvbl16 vbl16 vbl17 {strap_signal}
ctap16 tap16 vssa16 3f
rvin17 vin17 vin18 {strap_signal}
rck17 ck17 ck18 {strap_signal}
rvbp17 vbp17 vbp18 {strap_signal}
rvbl17 vbl17 vbl18 {strap_signal}
ctap17 tap17 vssa17 3f
rvin18 vin18 vin19 {strap_signal}
rck18 ck18 ck19 {strap_signal}
rvbp18 vbp18 vbp19 {strap_signal}
rvbl18 vbl18 vbl19 {strap_signal}
ctap18 tap18 vssa18 3f
rvin19 vin19 vin20 {strap_signal}
rck19 ck19 ck20 {strap_signal}
rvbp19 vbp19 vbp20 {strap_signal}
rvbl19 vbl19 vbl20 {strap_signal}
ctap19 tap19 vssa19 3f
rvin20 vin20 vin21 {strap_signal}
rck20 ck20 ck21 {strap_signal}
rvbp20 vbp20 vbp21 {strap_signal}
rvbl20 vbl20 vbl21 {strap_signal}
ctap20 tap20 vssa20 3f
rvin21 vin21 vin22 {strap_signal}
rck21 ck21 ck22 {strap_signal}
rvbp21 vbp21 vbp22 {strap_signal}
rvbl21 vbl21 vbl22 {strap_signal}
ctap21 tap21 vssa21 3f
rvin22 vin22 vin23 {strap_signal}
rck22 ck22 ck23 {strap_signal}
rvbp22 vbp22 vbp23 {strap_signal}
rvbl22 vbl22 vbl23 {strap_signal}
ctap22 tap22 vssa22 3f
rvin23 vin23 vin24 {strap_signal}
rck23 ck23 ck24 {strap_signal}
rvbp23 vbp23 vbp24 {strap_signal}
rvbl23 vbl23 vbl24 {strap_signal}
ctap23 tap23 vssa23 3f
rvin24 vin24 vin25 {strap_signal}
rck24 ck24 ck25 {strap_signal}
rvbp24 vbp24 vbp25 {strap_signal}
rvbl24 vbl24 vbl25 {strap_signal}
ctap24 tap24 vssa24 3f
rvin25 vin25 vin26 {strap_signal}
rck25 ck25 ck26 {strap_signal}
rvbp25 vbp25 vbp26 {strap_signal}
rvbl25 vbl25 vbl26 {strap_signal}
ctap25 tap25 vssa25 3f
rvin26 vin26 vin27 {strap_signal}
rck26 ck26 ck27 {strap_signal}
rvbp26 vbp26 vbp27 {strap_signal}
rvbl26 vbl26 vbl27 {strap_signal}
ctap26 tap26 vssa26 3f
rvin27 vin27 vin28 {strap_signal}
rck27 ck27 ck28 {strap_signal}
rvbp27 vbp27 vbp28 {strap_signal}
rvbl27 vbl27 vbl28 {strap_signal}
ctap27 tap27 vssa27 3f
rvin28 vin28 vin29 {strap_signal}
rck28 ck28 ck29 {strap_signal}
rvbp28 vbp28 vbp29 {strap_signal}
rvbl28 vbl28 vbl29 {strap_signal}
ctap28 tap28 vssa28 3f
rvin29 vin29 vin30 {strap_signal}
rck29 ck29 ck30 {strap_signal}
rvbp29 vbp29 vbp30 {strap_signal}
rvbl29 vbl29 vbl30 {strap_signal}
ctap29 tap29 vssa29 3f
rvin30 vin30 vin31 {strap_signal}
rck30 ck30 ck31 {strap_signal}
rvbp30 vbp30 vbp31 {strap_signal}
rvbl30 vbl30 vbl31 {strap_signal}
ctap30 tap30 vssa30 3f
ctap31 tap31 vssa31 3f

* COLUMN SUPPLY STRAPS
* vdda and vssa are fed from both ends of the column, and the tap capacitors' return from
* the slice 1 end beside the ladder foot. Each strap resistor is one pitch of drawn metal 4
* at 0.047 ohm a square, and each feed the drawn path from the bottom edge to slice 1. vssa
* counts only the 42.6 um bottom plate of the vbl capacitor and leaves out the vbp plate and
* metal 3 line beside it, so its drop is an upper bound.
.param strap_vdda=0.1175 ; 8 um strap, 2.5 squares
.param strap_vssa=0.022 ; 42.6 um plate, 0.47 squares
.param strap_vrefn=0.0155 ; 60.5 um plate of the tap capacitor, 0.33 squares
.param feed_vdda=0.14 ; metal 5 over the clock driver to the bottom edge
.param feed_vssa=0.03 ; metal 4 feed, 49 um wide
.param feed_vrefn=0.25 ; 7.5 um metal 4 beside the bias generator
rvdda0 vdda vdda1 {feed_vdda}
rvdda1 vdda1 vdda2 {strap_vdda}
rvdda2 vdda2 vdda3 {strap_vdda}
rvdda3 vdda3 vdda4 {strap_vdda}
rvdda4 vdda4 vdda5 {strap_vdda}
rvdda5 vdda5 vdda6 {strap_vdda}
rvdda6 vdda6 vdda7 {strap_vdda}
rvdda7 vdda7 vdda8 {strap_vdda}
rvdda8 vdda8 vdda9 {strap_vdda}
rvdda9 vdda9 vdda10 {strap_vdda}
rvdda10 vdda10 vdda11 {strap_vdda}
rvdda11 vdda11 vdda12 {strap_vdda}
rvdda12 vdda12 vdda13 {strap_vdda}
rvdda13 vdda13 vdda14 {strap_vdda}
rvdda14 vdda14 vdda15 {strap_vdda}
rvdda15 vdda15 vdda16 {strap_vdda}
rvdda16 vdda16 vdda17 {strap_vdda}
rvdda17 vdda17 vdda18 {strap_vdda}
rvdda18 vdda18 vdda19 {strap_vdda}
rvdda19 vdda19 vdda20 {strap_vdda}
rvdda20 vdda20 vdda21 {strap_vdda}
rvdda21 vdda21 vdda22 {strap_vdda}
rvdda22 vdda22 vdda23 {strap_vdda}
rvdda23 vdda23 vdda24 {strap_vdda}
rvdda24 vdda24 vdda25 {strap_vdda}
rvdda25 vdda25 vdda26 {strap_vdda}
rvdda26 vdda26 vdda27 {strap_vdda}
rvdda27 vdda27 vdda28 {strap_vdda}
rvdda28 vdda28 vdda29 {strap_vdda}
rvdda29 vdda29 vdda30 {strap_vdda}
rvdda30 vdda30 vdda31 {strap_vdda}
rvdda31 vdda31 vdda {strap_vdda}
rvssa0 vssa vssa1 {feed_vssa}
rvssa1 vssa1 vssa2 {strap_vssa}
rvssa2 vssa2 vssa3 {strap_vssa}
rvssa3 vssa3 vssa4 {strap_vssa}
rvssa4 vssa4 vssa5 {strap_vssa}
rvssa5 vssa5 vssa6 {strap_vssa}
rvssa6 vssa6 vssa7 {strap_vssa}
rvssa7 vssa7 vssa8 {strap_vssa}
rvssa8 vssa8 vssa9 {strap_vssa}
rvssa9 vssa9 vssa10 {strap_vssa}
rvssa10 vssa10 vssa11 {strap_vssa}
rvssa11 vssa11 vssa12 {strap_vssa}
rvssa12 vssa12 vssa13 {strap_vssa}
rvssa13 vssa13 vssa14 {strap_vssa}
rvssa14 vssa14 vssa15 {strap_vssa}
rvssa15 vssa15 vssa16 {strap_vssa}
rvssa16 vssa16 vssa17 {strap_vssa}
rvssa17 vssa17 vssa18 {strap_vssa}
rvssa18 vssa18 vssa19 {strap_vssa}
rvssa19 vssa19 vssa20 {strap_vssa}
rvssa20 vssa20 vssa21 {strap_vssa}
rvssa21 vssa21 vssa22 {strap_vssa}
rvssa22 vssa22 vssa23 {strap_vssa}
rvssa23 vssa23 vssa24 {strap_vssa}
rvssa24 vssa24 vssa25 {strap_vssa}
rvssa25 vssa25 vssa26 {strap_vssa}
rvssa26 vssa26 vssa27 {strap_vssa}
rvssa27 vssa27 vssa28 {strap_vssa}
rvssa28 vssa28 vssa29 {strap_vssa}
rvssa29 vssa29 vssa30 {strap_vssa}
rvssa30 vssa30 vssa31 {strap_vssa}
rvssa31 vssa31 vssa {strap_vssa}
rvrefn0 vrefn vrefn1 {feed_vrefn}
rvrefn1 vrefn1 vrefn2 {strap_vrefn}
rvrefn2 vrefn2 vrefn3 {strap_vrefn}
rvrefn3 vrefn3 vrefn4 {strap_vrefn}
rvrefn4 vrefn4 vrefn5 {strap_vrefn}
rvrefn5 vrefn5 vrefn6 {strap_vrefn}
rvrefn6 vrefn6 vrefn7 {strap_vrefn}
rvrefn7 vrefn7 vrefn8 {strap_vrefn}
rvrefn8 vrefn8 vrefn9 {strap_vrefn}
rvrefn9 vrefn9 vrefn10 {strap_vrefn}
rvrefn10 vrefn10 vrefn11 {strap_vrefn}
rvrefn11 vrefn11 vrefn12 {strap_vrefn}
rvrefn12 vrefn12 vrefn13 {strap_vrefn}
rvrefn13 vrefn13 vrefn14 {strap_vrefn}
rvrefn14 vrefn14 vrefn15 {strap_vrefn}
rvrefn15 vrefn15 vrefn16 {strap_vrefn}
rvrefn16 vrefn16 vrefn17 {strap_vrefn}
rvrefn17 vrefn17 vrefn18 {strap_vrefn}
rvrefn18 vrefn18 vrefn19 {strap_vrefn}
rvrefn19 vrefn19 vrefn20 {strap_vrefn}
rvrefn20 vrefn20 vrefn21 {strap_vrefn}
rvrefn21 vrefn21 vrefn22 {strap_vrefn}
rvrefn22 vrefn22 vrefn23 {strap_vrefn}
rvrefn23 vrefn23 vrefn24 {strap_vrefn}
rvrefn24 vrefn24 vrefn25 {strap_vrefn}
rvrefn25 vrefn25 vrefn26 {strap_vrefn}
rvrefn26 vrefn26 vrefn27 {strap_vrefn}
rvrefn27 vrefn27 vrefn28 {strap_vrefn}
rvrefn28 vrefn28 vrefn29 {strap_vrefn}
rvrefn29 vrefn29 vrefn30 {strap_vrefn}
rvrefn30 vrefn30 vrefn31 {strap_vrefn}

.ends sesfla_column
