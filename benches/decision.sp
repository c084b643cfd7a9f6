Sesfla slice decision time at 12.5 mV overdrive, both ends of the column
.include slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param overdrive=12.5m
.csparam tstop={6.25 * period}
.csparam tmax={period / 40}
.csparam rise_window={4.25 * period}
.csparam fall_window={5.25 * period}
.csparam final_read={6.2 * period}
.csparam half_supply={vdd / 2}

* INPUTS
* vin steps between the sampling edges, so it is above tap at the edges at 0.5, 2.5 and 4.5
* periods and below it at 1.5, 3.5 and 5.5 periods. Each centre is set to its measured tap.
vcentre centre 0 0.775
vstep vin_source centre pulse({-overdrive} {overdrive} {period / 4} 50p 50p {period - 50p} {2 * period})
vcentre_far centre_far 0 0.775
vstep_far vin_far_source centre_far pulse({-overdrive} {overdrive} {period / 4} 50p 50p {period - 50p} {2 * period})

.control
save v(ck1) v(q) v(vbl1) v(tap1) v(ck31) v(q_far) v(vbl31) v(tap1_far)

* MEASURED TAPS
op
let tap_level = v(tap1)
let tap_far_level = v(tap1_far)
set tap_level = "$&tap_level"
set tap_far_level = "$&tap_far_level"
setplot const
let tap_level = $tap_level
let tap_far_level = $tap_far_level
destroy all
alter vcentre dc = tap_level
alter vcentre_far dc = tap_far_level

tran 10p $&tstop 0 $&tmax

* DECISION TIMES
* The q edge after the window start belongs to the ck edge that starts the same window.
let near_rise = -1
let near_fall = -1
let near_high = -1
let near_low = -1
let far_rise = -1
let far_fall = -1
let far_high = -1
let far_low = -1
meas tran near_rise trig v(ck1) val=$&half_supply td=$&rise_window rise=1 targ v(q) val=$&half_supply td=$&rise_window rise=1
meas tran near_fall trig v(ck1) val=$&half_supply td=$&fall_window rise=1 targ v(q) val=$&half_supply td=$&fall_window fall=1
meas tran near_high find v(q) at=$&fall_window
meas tran near_low find v(q) at=$&final_read
meas tran far_rise trig v(ck31) val=$&half_supply td=$&rise_window rise=1 targ v(q_far) val=$&half_supply td=$&rise_window rise=1
meas tran far_fall trig v(ck31) val=$&half_supply td=$&fall_window rise=1 targ v(q_far) val=$&half_supply td=$&fall_window fall=1
meas tran far_high find v(q_far) at=$&fall_window
meas tran far_low find v(q_far) at=$&final_read

* BIAS LINE KICK
let near_settled = -1
let near_highest = -1
let near_lowest = -1
let far_settled = -1
let far_highest = -1
let far_lowest = -1
meas tran near_settled find v(vbl1) at=0
meas tran near_highest max v(vbl1) from=$&rise_window to=$&tstop
meas tran near_lowest min v(vbl1) from=$&rise_window to=$&tstop
meas tran far_settled find v(vbl31) at=0
meas tran far_highest max v(vbl31) from=$&rise_window to=$&tstop
meas tran far_lowest min v(vbl31) from=$&rise_window to=$&tstop

* REPORT
* A failed measure keeps the -1 it was given, and a q that did not follow vin fails too.
let complete = 1
if near_rise < 0 | near_fall < 0 | far_rise < 0 | far_fall < 0
  let complete = 0
end
if near_settled < 0 | near_highest < 0 | near_lowest < 0
  let complete = 0
end
if far_settled < 0 | far_highest < 0 | far_lowest < 0
  let complete = 0
end
if near_high < half_supply | far_high < half_supply
  let complete = 0
end
if near_low > half_supply | far_low > half_supply | near_low < -0.5 | far_low < -0.5
  let complete = 0
end
if complete
  let decision_near_ns = 1e9 * near_rise
  if near_fall > near_rise
    let decision_near_ns = 1e9 * near_fall
  end
  let decision_far_ns = 1e9 * far_rise
  if far_fall > far_rise
    let decision_far_ns = 1e9 * far_fall
  end
  let decision_ns = decision_near_ns
  if decision_far_ns > decision_near_ns
    let decision_ns = decision_far_ns
  end
  let vbl_kick_mv = 1000 * (near_highest - near_settled)
  if near_settled - near_lowest > near_highest - near_settled
    let vbl_kick_mv = 1000 * (near_settled - near_lowest)
  end
  let vbl_kick_far_mv = 1000 * (far_highest - far_settled)
  if far_settled - far_lowest > far_highest - far_settled
    let vbl_kick_far_mv = 1000 * (far_settled - far_lowest)
  end
  echo decision_ns = $&decision_ns
  echo decision_near_ns = $&decision_near_ns
  echo decision_far_ns = $&decision_far_ns
  echo vbl_kick_mv = $&vbl_kick_mv
  echo vbl_kick_far_mv = $&vbl_kick_far_mv
else
  echo decision bench: q did not follow vin at one end, or a measure failed
end
.endc
.end
