Sesfla power with the gate-level encoder
.include ../spice/sesfla_adc.spice
.include ../build/encoder/sesfla_encoder.spice

.param lowpower=0
.param period={lowpower > 0.5 ? 16n : 4n}
.param reset_cycles=4
.param first_cycle=8
.param last_cycle=40
.param tstop={(last_cycle + 1) * period}

* Full-scale sine at 13/32 of the sample rate, so every slice and most encoder nets toggle.
.param frequency={13 / (32 * period)}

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

* MODE AND RESET
vlowpower lowpower 0 {lowpower * vdd}
vreset reset_source 0 pwl(0 0 {reset_cycles * period} 0 {reset_cycles * period + 100p} {vdd})
rreset reset_source rst_n 1k

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 50

* INPUT
vinput input_source 0 sin(1.15 0.4 {frequency})
rinput input_source vin 50

* CONVERTER
xadc vin vrefp vrefn iref clk lowpower rst_n code0 code1 code2 code3 code4 vdda vssa vddd vssd sesfla_adc
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f

.tran {period / 100} {tstop} 0 {period / 20}
* KLU halved the run time of the sine deck, a whole converter like this one, and the
* extracted slices split every multi-finger device into many more.
.option klu

* POWER OVER WHOLE PERIODS
.meas tran analog_current avg i(vdda) from={first_cycle * period} to={last_cycle * period}
.meas tran digital_current avg i(vddd) from={first_cycle * period} to={last_cycle * period}
.meas tran analog_mw param='-analog_current * vdd * 1e3'
.meas tran digital_mw param='-digital_current * vdd * 1e3'
.meas tran power_mw param='analog_mw + digital_mw'

.save i(vdda) i(vddd)
.end
