.include sesfla_column.spice

.subckt sesfla_adc vin vrefp vrefn iref clk lowpower rst_n code0 code1 code2 code3 code4 vdda vssa vddd vssd

* COLUMN
xcolumn vin vrefp vrefn iref clk lowpower therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 vdda vssa sesfla_column

* ENCODER
xencoder clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 code0 code1 code2 code3 code4 vddd vssd sesfla_encoder

* THERMOMETER WIRE ESTIMATES
* q to the encoder, 10 fF a slice
ctherm0 therm0 vssa 10f
ctherm1 therm1 vssa 10f
ctherm2 therm2 vssa 10f
ctherm3 therm3 vssa 10f
ctherm4 therm4 vssa 10f
ctherm5 therm5 vssa 10f
ctherm6 therm6 vssa 10f
ctherm7 therm7 vssa 10f
ctherm8 therm8 vssa 10f
ctherm9 therm9 vssa 10f
ctherm10 therm10 vssa 10f
ctherm11 therm11 vssa 10f
ctherm12 therm12 vssa 10f
ctherm13 therm13 vssa 10f
ctherm14 therm14 vssa 10f
ctherm15 therm15 vssa 10f
ctherm16 therm16 vssa 10f
ctherm17 therm17 vssa 10f
ctherm18 therm18 vssa 10f
ctherm19 therm19 vssa 10f
ctherm20 therm20 vssa 10f
ctherm21 therm21 vssa 10f
ctherm22 therm22 vssa 10f
ctherm23 therm23 vssa 10f
ctherm24 therm24 vssa 10f
ctherm25 therm25 vssa 10f
ctherm26 therm26 vssa 10f
ctherm27 therm27 vssa 10f
ctherm28 therm28 vssa 10f
ctherm29 therm29 vssa 10f
ctherm30 therm30 vssa 10f

.ends sesfla_adc
