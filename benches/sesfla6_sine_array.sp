Sesfla6 array decisions on a sine near Nyquist, logic held in reset
.include ../spice/sesfla6_adc.spice
.include sesfla6_logic_reset.spice

.param lowpower=0
.param period={lowpower > 0.5 ? 16n : 4n}
.param record=64
.param cycles=31
.param sine_start={2 * period}
.param tstop={sine_start + (record + 4) * period}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0
vrefp vrefp 0 1.55
vrefn vrefn 0 0.75
iref vdda iref 20u
vlowpower lowpower 0 {lowpower * vdd}

* CLOCK AND CONTROL
vreset rst_n 0 {vdd}
vcal cal 0 0
vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 50

* INPUT
* A coherent full-scale sine of 31 cycles in 64 samples, 121.1 MHz in fast mode.
binput input_source 0 v={1.15 + 0.4 * sin(2 * pi * cycles / (record * period) * (time - sine_start))}
rinput input_source vin 50

* CONVERTER
* The logic's view holds every trim at code 32, so the therm bits are the slices' own decisions.
xadc vin vrefp vrefn iref clk lowpower rst_n cal ready code0 code1 code2 code3 code4 code5 vdda vssa vddd vssd sesfla6_adc

.tran {period / 100} {tstop} 0 {period / 40}
.option klu

.control
set num_threads=1
save v(clk) v(xadc.therm0) v(xadc.therm1) v(xadc.therm2) v(xadc.therm3) v(xadc.therm4) v(xadc.therm5) v(xadc.therm6) v(xadc.therm7) v(xadc.therm8) v(xadc.therm9) v(xadc.therm10) v(xadc.therm11) v(xadc.therm12) v(xadc.therm13) v(xadc.therm14) v(xadc.therm15) v(xadc.therm16) v(xadc.therm17) v(xadc.therm18) v(xadc.therm19) v(xadc.therm20) v(xadc.therm21) v(xadc.therm22) v(xadc.therm23) v(xadc.therm24) v(xadc.therm25) v(xadc.therm26) v(xadc.therm27) v(xadc.therm28) v(xadc.therm29) v(xadc.therm30) v(xadc.therm31) v(xadc.therm32) v(xadc.therm33) v(xadc.therm34) v(xadc.therm35) v(xadc.therm36) v(xadc.therm37) v(xadc.therm38) v(xadc.therm39) v(xadc.therm40) v(xadc.therm41) v(xadc.therm42) v(xadc.therm43) v(xadc.therm44) v(xadc.therm45) v(xadc.therm46) v(xadc.therm47) v(xadc.therm48) v(xadc.therm49) v(xadc.therm50) v(xadc.therm51) v(xadc.therm52) v(xadc.therm53) v(xadc.therm54) v(xadc.therm55) v(xadc.therm56) v(xadc.therm57) v(xadc.therm58) v(xadc.therm59) v(xadc.therm60) v(xadc.therm61) v(xadc.therm62)
run
set wr_singlescale
set wr_vecnames
wrdata array_waves.txt v(clk) v(xadc.therm0) v(xadc.therm1) v(xadc.therm2) v(xadc.therm3) v(xadc.therm4) v(xadc.therm5) v(xadc.therm6) v(xadc.therm7) v(xadc.therm8) v(xadc.therm9) v(xadc.therm10) v(xadc.therm11) v(xadc.therm12) v(xadc.therm13) v(xadc.therm14) v(xadc.therm15) v(xadc.therm16) v(xadc.therm17) v(xadc.therm18) v(xadc.therm19) v(xadc.therm20) v(xadc.therm21) v(xadc.therm22) v(xadc.therm23) v(xadc.therm24) v(xadc.therm25) v(xadc.therm26) v(xadc.therm27) v(xadc.therm28) v(xadc.therm29) v(xadc.therm30) v(xadc.therm31) v(xadc.therm32) v(xadc.therm33) v(xadc.therm34) v(xadc.therm35) v(xadc.therm36) v(xadc.therm37) v(xadc.therm38) v(xadc.therm39) v(xadc.therm40) v(xadc.therm41) v(xadc.therm42) v(xadc.therm43) v(xadc.therm44) v(xadc.therm45) v(xadc.therm46) v(xadc.therm47) v(xadc.therm48) v(xadc.therm49) v(xadc.therm50) v(xadc.therm51) v(xadc.therm52) v(xadc.therm53) v(xadc.therm54) v(xadc.therm55) v(xadc.therm56) v(xadc.therm57) v(xadc.therm58) v(xadc.therm59) v(xadc.therm60) v(xadc.therm61) v(xadc.therm62)
.endc
.end
