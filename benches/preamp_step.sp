Sesfla preamplifier lag after a large step about tap 1
.include slice_fixture.spice

.param lowpower=0
.param period={lowpower > 0.5 ? 16n : 4n}
.param swing=0.2
.param edge=50p
.csparam tstop={3.75 * period}
.csparam tmax=5p
.csparam rise_start={1.25 * period}
.csparam fall_start={3.25 * period}

* INPUT
* vin rises at 1.25 periods and falls at 3.25 periods. Both steps start in the same phase of
* the clock, after the latch reset kick has settled and before the next sampling edge.
vcentre centre 0 0.775
vstep vin_source centre pwl(0 {-swing} {1.25 * period} {-swing} {1.25 * period + edge} {swing}
+ {3.25 * period} {swing} {3.25 * period + edge} {-swing})

.control
save v(tap1) v(vin) v(xslice.preamp_p) v(xslice.preamp_n)

* MEASURED TAP
op
let tap_level = v(tap1)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
destroy all
alter vcentre dc = tap_level

tran 1p $&tstop 0 $&tmax
let output = v(xslice.preamp_p) - v(xslice.preamp_n)

* SETTLED LEVELS
* Each level is read where the other step starts, so both sit in the same clock phase.
let output_low = 1
let output_high = -1
meas tran output_low find output at=$&rise_start
meas tran output_high find output at=$&fall_start
let low_mark = output_low + 0.1 * (output_high - output_low)
let high_mark = output_low + 0.9 * (output_high - output_low)

* LAGS AND RISE
let rise_lag = -1
let fall_lag = -1
let rise_time = -1
meas tran rise_lag trig v(vin) val=$&tap_level td=$&rise_start rise=1 targ output val=0 td=$&rise_start rise=1
meas tran fall_lag trig v(vin) val=$&tap_level td=$&fall_start fall=1 targ output val=0 td=$&fall_start fall=1
meas tran rise_time trig output val=$&low_mark td=$&rise_start rise=1 targ output val=$&high_mark td=$&rise_start rise=1

* REPORT
let complete = 1
if output_low > -0.1
  let complete = 0
end
if output_high < 0.1
  let complete = 0
end
if rise_lag < 0
  let complete = 0
end
if fall_lag < 0
  let complete = 0
end
if rise_time < 0
  let complete = 0
end
if complete
  let rise_lag_ps = 1e12 * rise_lag
  let fall_lag_ps = 1e12 * fall_lag
  let rise_time_ps = 1e12 * rise_time
  echo rise_lag_ps = $&rise_lag_ps
  echo fall_lag_ps = $&fall_lag_ps
  echo rise_time_ps = $&rise_time_ps
else
  echo preamp step bench: the output did not settle on both sides or a measure failed
end
.endc
.end
