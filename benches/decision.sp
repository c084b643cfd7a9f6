Sesfla slice decision time at 12.5 mV overdrive
.include slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param overdrive=12.5m
.csparam tstop={6.25 * period}
.csparam tmax={period / 40}
.csparam rise_window={4.25 * period}
.csparam fall_window={5.25 * period}
.csparam final_read={6.2 * period}
.csparam half_supply={vdd / 2}

* INPUT
* vin steps between the sampling edges, so it is above tap at the edges at 0.5, 2.5 and 4.5
* periods and below it at 1.5, 3.5 and 5.5 periods. The centre is set to the measured tap.
vcentre centre 0 0.775
vstep vin_source centre pulse({-overdrive} {overdrive} {period / 4} 50p 50p {period - 50p} {2 * period})

.control
save v(ck1) v(q) v(vbl1) v(tap1)

* MEASURED TAP
op
let tap_level = v(tap1)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
destroy all
alter vcentre dc = tap_level

tran 10p $&tstop 0 $&tmax

* DECISION TIMES
* The q edge after the window start belongs to the ck edge that starts the same window.
let decision_rise = -1
let decision_fall = -1
let q_after_rise = -1
let q_after_fall = -1
meas tran decision_rise trig v(ck1) val=$&half_supply td=$&rise_window rise=1 targ v(q) val=$&half_supply td=$&rise_window rise=1
meas tran decision_fall trig v(ck1) val=$&half_supply td=$&fall_window rise=1 targ v(q) val=$&half_supply td=$&fall_window fall=1
meas tran q_after_rise find v(q) at=$&fall_window
meas tran q_after_fall find v(q) at=$&final_read

* BIAS LINE KICK
let vbl_settled = -1
let vbl_highest = -1
let vbl_lowest = -1
meas tran vbl_settled find v(vbl1) at=0
meas tran vbl_highest max v(vbl1) from=$&rise_window to=$&tstop
meas tran vbl_lowest min v(vbl1) from=$&rise_window to=$&tstop

* REPORT
let complete = 1
if decision_rise < 0
  let complete = 0
end
if decision_fall < 0
  let complete = 0
end
if vbl_settled < 0
  let complete = 0
end
if vbl_highest < 0
  let complete = 0
end
if vbl_lowest < 0
  let complete = 0
end
if q_after_rise < half_supply
  let complete = 0
end
if q_after_fall > half_supply
  let complete = 0
end
if q_after_fall < -0.5
  let complete = 0
end
if complete
  let decision_ns = 1e9 * decision_rise
  if decision_fall > decision_rise
    let decision_ns = 1e9 * decision_fall
  end
  let vbl_kick_mv = 1000 * (vbl_highest - vbl_settled)
  if vbl_settled - vbl_lowest > vbl_highest - vbl_settled
    let vbl_kick_mv = 1000 * (vbl_settled - vbl_lowest)
  end
  echo decision_ns = $&decision_ns
  echo vbl_kick_mv = $&vbl_kick_mv
else
  echo decision bench: q did not follow vin or a measure failed
end
.endc
.end
