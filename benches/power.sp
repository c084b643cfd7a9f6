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


* SUPPLY DROP ALONG THE COLUMN
* Mean drop from the pins to each slice's own vdda and vssa nodes, over the same periods.
* The pins are ideal sources, so vdda's drop is vdd less its mean and vssa's is its mean.
.meas tran vdda_level1 avg v(xadc.xcolumn.vdda1) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop1 param='vdd - vdda_level1'
.meas tran vdda_level2 avg v(xadc.xcolumn.vdda2) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop2 param='vdd - vdda_level2'
.meas tran vdda_level3 avg v(xadc.xcolumn.vdda3) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop3 param='vdd - vdda_level3'
.meas tran vdda_level4 avg v(xadc.xcolumn.vdda4) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop4 param='vdd - vdda_level4'
.meas tran vdda_level5 avg v(xadc.xcolumn.vdda5) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop5 param='vdd - vdda_level5'
.meas tran vdda_level6 avg v(xadc.xcolumn.vdda6) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop6 param='vdd - vdda_level6'
.meas tran vdda_level7 avg v(xadc.xcolumn.vdda7) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop7 param='vdd - vdda_level7'
.meas tran vdda_level8 avg v(xadc.xcolumn.vdda8) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop8 param='vdd - vdda_level8'
.meas tran vdda_level9 avg v(xadc.xcolumn.vdda9) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop9 param='vdd - vdda_level9'
.meas tran vdda_level10 avg v(xadc.xcolumn.vdda10) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop10 param='vdd - vdda_level10'
.meas tran vdda_level11 avg v(xadc.xcolumn.vdda11) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop11 param='vdd - vdda_level11'
.meas tran vdda_level12 avg v(xadc.xcolumn.vdda12) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop12 param='vdd - vdda_level12'
.meas tran vdda_level13 avg v(xadc.xcolumn.vdda13) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop13 param='vdd - vdda_level13'
.meas tran vdda_level14 avg v(xadc.xcolumn.vdda14) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop14 param='vdd - vdda_level14'
.meas tran vdda_level15 avg v(xadc.xcolumn.vdda15) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop15 param='vdd - vdda_level15'
.meas tran vdda_level16 avg v(xadc.xcolumn.vdda16) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop16 param='vdd - vdda_level16'
.meas tran vdda_level17 avg v(xadc.xcolumn.vdda17) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop17 param='vdd - vdda_level17'
.meas tran vdda_level18 avg v(xadc.xcolumn.vdda18) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop18 param='vdd - vdda_level18'
.meas tran vdda_level19 avg v(xadc.xcolumn.vdda19) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop19 param='vdd - vdda_level19'
.meas tran vdda_level20 avg v(xadc.xcolumn.vdda20) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop20 param='vdd - vdda_level20'
.meas tran vdda_level21 avg v(xadc.xcolumn.vdda21) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop21 param='vdd - vdda_level21'
.meas tran vdda_level22 avg v(xadc.xcolumn.vdda22) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop22 param='vdd - vdda_level22'
.meas tran vdda_level23 avg v(xadc.xcolumn.vdda23) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop23 param='vdd - vdda_level23'
.meas tran vdda_level24 avg v(xadc.xcolumn.vdda24) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop24 param='vdd - vdda_level24'
.meas tran vdda_level25 avg v(xadc.xcolumn.vdda25) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop25 param='vdd - vdda_level25'
.meas tran vdda_level26 avg v(xadc.xcolumn.vdda26) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop26 param='vdd - vdda_level26'
.meas tran vdda_level27 avg v(xadc.xcolumn.vdda27) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop27 param='vdd - vdda_level27'
.meas tran vdda_level28 avg v(xadc.xcolumn.vdda28) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop28 param='vdd - vdda_level28'
.meas tran vdda_level29 avg v(xadc.xcolumn.vdda29) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop29 param='vdd - vdda_level29'
.meas tran vdda_level30 avg v(xadc.xcolumn.vdda30) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop30 param='vdd - vdda_level30'
.meas tran vdda_level31 avg v(xadc.xcolumn.vdda31) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop31 param='vdd - vdda_level31'
.meas tran vssa_drop1 avg v(xadc.xcolumn.vssa1) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop2 avg v(xadc.xcolumn.vssa2) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop3 avg v(xadc.xcolumn.vssa3) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop4 avg v(xadc.xcolumn.vssa4) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop5 avg v(xadc.xcolumn.vssa5) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop6 avg v(xadc.xcolumn.vssa6) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop7 avg v(xadc.xcolumn.vssa7) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop8 avg v(xadc.xcolumn.vssa8) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop9 avg v(xadc.xcolumn.vssa9) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop10 avg v(xadc.xcolumn.vssa10) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop11 avg v(xadc.xcolumn.vssa11) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop12 avg v(xadc.xcolumn.vssa12) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop13 avg v(xadc.xcolumn.vssa13) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop14 avg v(xadc.xcolumn.vssa14) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop15 avg v(xadc.xcolumn.vssa15) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop16 avg v(xadc.xcolumn.vssa16) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop17 avg v(xadc.xcolumn.vssa17) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop18 avg v(xadc.xcolumn.vssa18) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop19 avg v(xadc.xcolumn.vssa19) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop20 avg v(xadc.xcolumn.vssa20) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop21 avg v(xadc.xcolumn.vssa21) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop22 avg v(xadc.xcolumn.vssa22) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop23 avg v(xadc.xcolumn.vssa23) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop24 avg v(xadc.xcolumn.vssa24) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop25 avg v(xadc.xcolumn.vssa25) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop26 avg v(xadc.xcolumn.vssa26) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop27 avg v(xadc.xcolumn.vssa27) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop28 avg v(xadc.xcolumn.vssa28) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop29 avg v(xadc.xcolumn.vssa29) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop30 avg v(xadc.xcolumn.vssa30) from={first_cycle * period} to={last_cycle * period}
.meas tran vssa_drop31 avg v(xadc.xcolumn.vssa31) from={first_cycle * period} to={last_cycle * period}
.meas tran vdda_drop_mv param='1e3 * max(vdda_drop1, max(vdda_drop2, max(vdda_drop3, max(vdda_drop4, max(vdda_drop5, max(vdda_drop6, max(vdda_drop7, max(vdda_drop8, max(vdda_drop9, max(vdda_drop10, max(vdda_drop11, max(vdda_drop12, max(vdda_drop13, max(vdda_drop14, max(vdda_drop15, max(vdda_drop16, max(vdda_drop17, max(vdda_drop18, max(vdda_drop19, max(vdda_drop20, max(vdda_drop21, max(vdda_drop22, max(vdda_drop23, max(vdda_drop24, max(vdda_drop25, max(vdda_drop26, max(vdda_drop27, max(vdda_drop28, max(vdda_drop29, max(vdda_drop30, vdda_drop31))))))))))))))))))))))))))))))'
.meas tran vssa_drop_mv param='1e3 * max(vssa_drop1, max(vssa_drop2, max(vssa_drop3, max(vssa_drop4, max(vssa_drop5, max(vssa_drop6, max(vssa_drop7, max(vssa_drop8, max(vssa_drop9, max(vssa_drop10, max(vssa_drop11, max(vssa_drop12, max(vssa_drop13, max(vssa_drop14, max(vssa_drop15, max(vssa_drop16, max(vssa_drop17, max(vssa_drop18, max(vssa_drop19, max(vssa_drop20, max(vssa_drop21, max(vssa_drop22, max(vssa_drop23, max(vssa_drop24, max(vssa_drop25, max(vssa_drop26, max(vssa_drop27, max(vssa_drop28, max(vssa_drop29, max(vssa_drop30, vssa_drop31))))))))))))))))))))))))))))))'
.meas tran supply_drop_mv param='max(vdda_drop_mv, vssa_drop_mv)'

.save i(vdda) i(vddd) v(xadc.xcolumn.vdda1) v(xadc.xcolumn.vssa1) v(xadc.xcolumn.vdda2) v(xadc.xcolumn.vssa2) v(xadc.xcolumn.vdda3) v(xadc.xcolumn.vssa3) v(xadc.xcolumn.vdda4) v(xadc.xcolumn.vssa4) v(xadc.xcolumn.vdda5) v(xadc.xcolumn.vssa5) v(xadc.xcolumn.vdda6) v(xadc.xcolumn.vssa6) v(xadc.xcolumn.vdda7) v(xadc.xcolumn.vssa7) v(xadc.xcolumn.vdda8) v(xadc.xcolumn.vssa8) v(xadc.xcolumn.vdda9) v(xadc.xcolumn.vssa9) v(xadc.xcolumn.vdda10) v(xadc.xcolumn.vssa10) v(xadc.xcolumn.vdda11) v(xadc.xcolumn.vssa11) v(xadc.xcolumn.vdda12) v(xadc.xcolumn.vssa12) v(xadc.xcolumn.vdda13) v(xadc.xcolumn.vssa13) v(xadc.xcolumn.vdda14) v(xadc.xcolumn.vssa14) v(xadc.xcolumn.vdda15) v(xadc.xcolumn.vssa15) v(xadc.xcolumn.vdda16) v(xadc.xcolumn.vssa16) v(xadc.xcolumn.vdda17) v(xadc.xcolumn.vssa17) v(xadc.xcolumn.vdda18) v(xadc.xcolumn.vssa18) v(xadc.xcolumn.vdda19) v(xadc.xcolumn.vssa19) v(xadc.xcolumn.vdda20) v(xadc.xcolumn.vssa20) v(xadc.xcolumn.vdda21) v(xadc.xcolumn.vssa21) v(xadc.xcolumn.vdda22) v(xadc.xcolumn.vssa22) v(xadc.xcolumn.vdda23) v(xadc.xcolumn.vssa23) v(xadc.xcolumn.vdda24) v(xadc.xcolumn.vssa24) v(xadc.xcolumn.vdda25) v(xadc.xcolumn.vssa25) v(xadc.xcolumn.vdda26) v(xadc.xcolumn.vssa26) v(xadc.xcolumn.vdda27) v(xadc.xcolumn.vssa27) v(xadc.xcolumn.vdda28) v(xadc.xcolumn.vssa28) v(xadc.xcolumn.vdda29) v(xadc.xcolumn.vssa29) v(xadc.xcolumn.vdda30) v(xadc.xcolumn.vssa30) v(xadc.xcolumn.vdda31) v(xadc.xcolumn.vssa31)
.end
