Sesfla whole-converter sine near Nyquist
.include ../spice/sesfla_adc.spice
.include ../build/encoder/sesfla_encoder_logic.spice

.param lowpower=0
.param period={lowpower > 0.5 ? 16n : 4n}
.param reset_cycles=4
.param record=128
.param cycles=61

* Coherent sine, 61 cycles in 128 samples, 119.1 MHz in fast mode. CI's row runs 31 cycles in
* 64 samples, 121.1 MHz, for half the time. The sine spans the ladder from vrefn to vrefp.
.param centre=1.15
.param amplitude=0.4

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0

* REFERENCES
vrefp vrefp 0 1.55
vrefn vrefn 0 0.75
iref vdda iref 20u

* MODE AND RESET
vlowpower lowpower 0 {lowpower * vdd}
* Release rst_n on a falling clock edge, away from any sampling edge.
vreset reset_source 0 pwl(0 0 {reset_cycles * period} 0 {reset_cycles * period + 100p} {vdd})
rreset reset_source rst_n 1k

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 50

* INPUT
vinput input_source 0 sin({centre} {amplitude} {cycles / (record * period)})
rinput input_source vin 50

* CONVERTER
xadc vin vrefp vrefn iref clk lowpower rst_n code0 code1 code2 code3 code4 vdda vssa vddd vssd sesfla_adc
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f

.tran {period / 100} {(reset_cycles + record + 4) * period} 0 {period / 40}
* KLU halves the run time against the default sparse solver, whose factoring dominates a
* deck of this size when every slice switches in every cycle.
.option klu

.control
save v(clk) v(rst_n) v(vin) v(code0) v(code1) v(code2) v(code3) v(code4) v(xadc.xcolumn.ck16) v(xadc.xcolumn.tap8) v(xadc.xcolumn.tap16) v(xadc.xcolumn.tap24)

* STATIC TAPS
* No current flows into a gate, so the operating point gives each tap's value at rest.
op
let tap8_rest = v(xadc.xcolumn.tap8)
set tap8_rest = "$&tap8_rest"
let tap16_rest = v(xadc.xcolumn.tap16)
set tap16_rest = "$&tap16_rest"
let tap24_rest = v(xadc.xcolumn.tap24)
set tap24_rest = "$&tap24_rest"

* RECORD
* XSPICE lowers trtol to 1 for its gates, which doubles the time points of the analog
* column. Ngspice's own default of 7 gave the same codes on a 32-cycle cut of the ramp.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata sine_waves.txt v(clk) v(rst_n) v(vin) v(code0) v(code1) v(code2) v(code3) v(code4)
let tap8_move = v(xadc.xcolumn.tap8) - $tap8_rest
let tap16_move = v(xadc.xcolumn.tap16) - $tap16_rest
let tap24_move = v(xadc.xcolumn.tap24) - $tap24_rest
wrdata sine_taps.txt v(xadc.xcolumn.ck16) tap8_move tap16_move tap24_move
.endc
.end
