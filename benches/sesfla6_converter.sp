Sesfla6 calibrated converter: code centres, sine near Nyquist and power
.include ../spice/sesfla6_adc.spice
.include ../build/sesfla6/sesfla6_logic_xspice.spice

.param lowpower=0
.param period={lowpower > 0.5 ? 16n : 4n}
.param reset_cycles=4
.param calibration_cycles=88
.param lsb=12.5m
.param edge=100p

* Coherent sine after the code centres. The SNDR row runs 31 cycles in 64 samples, 121.1 MHz in
* fast mode; the deck's own 7 cycles in 16 samples serve the power of the other runs.
.param record=16
.param cycles=7
.param centre=1.15
.param amplitude=0.4

* TIMELINE
* The run starts from the operating point, with the bias lines settled. rst_n is released on
* a falling clock edge, the calibration ends within calibration_cycles, and then vin takes the
* centre of each code for one cycle, stepping 0.6 of a period after each rising clock edge.
.param steps_start={(reset_cycles + calibration_cycles) * period}
.param sine_start={steps_start + 70 * period}
.param tstop={sine_start + (record + 6) * period}

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0

* REFERENCES
vrefp vrefp 0 1.55
vrefn vrefn 0 0.75
* The reference current is drawn from vdda, so its power counts with the analog supply.
iref vdda iref 20u

* MODE, RESET AND CAL
vlowpower lowpower 0 {lowpower * vdd}
vreset reset_source 0 pwl(0 0 {reset_cycles * period} 0 {reset_cycles * period + 100p} {vdd})
rreset reset_source rst_n 1k
vcal cal 0 0

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 50

* INPUT
* Code k's centre, 0.75 V + (k + 0.5) LSB, from the k-th step on, each step a 100 ps ramp.
.func staircase(t) {min(63, max(0, floor((t - steps_start) / period - 0.6) - 1 + min(1, ((t - steps_start) / period - 0.6 - floor((t - steps_start) / period - 0.6)) * period / edge)))}
binput input_source 0 v={time < sine_start ? 0.75 + lsb * (0.5 + staircase(time)) : centre + amplitude * sin(2 * pi * cycles / (record * period) * (time - sine_start))}
rinput input_source vin 50

* CONVERTER
xadc vin vrefp vrefn iref clk lowpower rst_n cal ready code0 code1 code2 code3 code4 code5 vdda vssa vddd vssd sesfla6_adc
cready ready 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f

.tran {period / 100} {tstop} 0 {period / 40}
.option klu

* TIMELINE VECTORS
.csparam period={period}
.csparam steps_start={steps_start}
.csparam sine_start={sine_start}
.csparam record={record}
.csparam cycles={cycles}
.csparam power_start={sine_start + 2 * period}
.csparam power_stop={sine_start + (record + 2) * period}
.csparam supply={vdd}

.control
set num_threads=1

* TAPS AT REST
* No current flows into a gate, so the operating point gives each tap's value at rest.
set wr_singlescale
set wr_vecnames
op
echo "period = $&period" > converter_timeline.txt
echo "steps_start = $&steps_start" >> converter_timeline.txt
echo "sine_start = $&sine_start" >> converter_timeline.txt
echo "record = $&record" >> converter_timeline.txt
echo "cycles = $&cycles" >> converter_timeline.txt
wrdata converter_rest.txt v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15) v(xadc.tap16) v(xadc.tap17) v(xadc.tap18) v(xadc.tap19) v(xadc.tap20) v(xadc.tap21) v(xadc.tap22) v(xadc.tap23) v(xadc.tap24) v(xadc.tap25) v(xadc.tap26) v(xadc.tap27) v(xadc.tap28) v(xadc.tap29) v(xadc.tap30) v(xadc.tap31) v(xadc.tap32) v(xadc.tap33) v(xadc.tap34) v(xadc.tap35) v(xadc.tap36) v(xadc.tap37) v(xadc.tap38) v(xadc.tap39) v(xadc.tap40) v(xadc.tap41) v(xadc.tap42) v(xadc.tap43) v(xadc.tap44) v(xadc.tap45) v(xadc.tap46) v(xadc.tap47) v(xadc.tap48) v(xadc.tap49) v(xadc.tap50) v(xadc.tap51) v(xadc.tap52) v(xadc.tap53) v(xadc.tap54) v(xadc.tap55) v(xadc.tap56) v(xadc.tap57) v(xadc.tap58) v(xadc.tap59) v(xadc.tap60) v(xadc.tap61) v(xadc.tap62) v(xadc.tap63)

* RUN
save v(clk) v(rst_n) v(ready) v(vin) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xadc.ck32) i(vdda) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15) v(xadc.tap16) v(xadc.tap17) v(xadc.tap18) v(xadc.tap19) v(xadc.tap20) v(xadc.tap21) v(xadc.tap22) v(xadc.tap23) v(xadc.tap24) v(xadc.tap25) v(xadc.tap26) v(xadc.tap27) v(xadc.tap28) v(xadc.tap29) v(xadc.tap30) v(xadc.tap31) v(xadc.tap32) v(xadc.tap33) v(xadc.tap34) v(xadc.tap35) v(xadc.tap36) v(xadc.tap37) v(xadc.tap38) v(xadc.tap39) v(xadc.tap40) v(xadc.tap41) v(xadc.tap42) v(xadc.tap43) v(xadc.tap44) v(xadc.tap45) v(xadc.tap46) v(xadc.tap47) v(xadc.tap48) v(xadc.tap49) v(xadc.tap50) v(xadc.tap51) v(xadc.tap52) v(xadc.tap53) v(xadc.tap54) v(xadc.tap55) v(xadc.tap56) v(xadc.tap57) v(xadc.tap58) v(xadc.tap59) v(xadc.tap60) v(xadc.tap61) v(xadc.tap62) v(xadc.tap63)
* XSPICE lowers trtol to 1 for its gates, which doubles the time points of the analog
* column. The 5-bit decks keep ngspice's own default of 7.
set xtrtol=7
* The codes leave the logic through bridges as analog nodes, so no digital event need be kept.
esave none
run
wrdata converter_waves.txt v(clk) v(rst_n) v(ready) v(vin) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
wrdata converter_taps.txt v(xadc.ck32) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15) v(xadc.tap16) v(xadc.tap17) v(xadc.tap18) v(xadc.tap19) v(xadc.tap20) v(xadc.tap21) v(xadc.tap22) v(xadc.tap23) v(xadc.tap24) v(xadc.tap25) v(xadc.tap26) v(xadc.tap27) v(xadc.tap28) v(xadc.tap29) v(xadc.tap30) v(xadc.tap31) v(xadc.tap32) v(xadc.tap33) v(xadc.tap34) v(xadc.tap35) v(xadc.tap36) v(xadc.tap37) v(xadc.tap38) v(xadc.tap39) v(xadc.tap40) v(xadc.tap41) v(xadc.tap42) v(xadc.tap43) v(xadc.tap44) v(xadc.tap45) v(xadc.tap46) v(xadc.tap47) v(xadc.tap48) v(xadc.tap49) v(xadc.tap50) v(xadc.tap51) v(xadc.tap52) v(xadc.tap53) v(xadc.tap54) v(xadc.tap55) v(xadc.tap56) v(xadc.tap57) v(xadc.tap58) v(xadc.tap59) v(xadc.tap60) v(xadc.tap61) v(xadc.tap62) v(xadc.tap63)

* POWER AFTER READY
* Over the sine's whole periods, with every slice deciding in every cycle. The measure sits in
* the control block, because a .meas card beside it made batch ngspice run the transient twice.
meas tran analog_current avg i(vdda) from=$&power_start to=$&power_stop
let analog_mw = -analog_current * supply * 1e3
print analog_mw
.endc
.end
