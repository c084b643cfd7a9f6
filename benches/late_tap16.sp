Sesfla encoder with tap 16 resolving late
.include ../build/encoder/late_tap16.spice

* SUPPLIES
vddd vddd 0 {vdd}
vssd vssd 0 0

* ENCODER
* Tap 16's input register is cut out, and the fixture drives its output late in the cycle.
xencoder clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 code0 code1 code2 code3 code4 vddd vssd late sesfla_encoder_cut
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f

.tran 40p {late_stop} 0 200p
.option klu

.control
save v(clk) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4)
run
set wr_singlescale
set wr_vecnames
wrdata late_waves.txt v(clk) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
.end
