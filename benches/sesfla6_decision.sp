Sesfla6 slice decision time at 6.25 mV overdrive
.include sesfla6_slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param tap_index=1
.param segment_ohms=100
.param overdrive=6.25m
.option klu
.csparam tstop={6.25 * period}
.csparam tmax={period / 40}
.csparam read_end={2 * period}
.csparam rise_window={4.25 * period}
.csparam fall_window={5.25 * period}
.csparam final_read={6.2 * period}
.csparam half_supply={vdd / 2}

* INPUT
* With the step on, vin lies above the trip point at the edges at 0.5, 2.5 and 4.5 periods
* and below it at 1.5, 3.5 and 5.5 periods. The centre is the slice's own trip point at the
* reset code, found first with the step off.
vcentre centre 0 0.7625
vstep_enable step_enable 0 0
vstep_shape step_shape 0 pulse(-1 1 {period / 4} 50p 50p {period - 50p} {2 * period})
bstep vin_source centre v = v(step_enable) * {overdrive} * v(step_shape)

.control
set num_threads=1
save v(left_ck32) v(q) v(tap)
let failures = 0

* MEASURED TAP
op
let tap_level = v(tap)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
destroy all

* TRIP POINT
* Bisection with the step off, q read at the end of the second decision.
let low = -16m
let high = 16m
repeat 9
  let middle = (low + high) / 2
  let level = tap_level + middle
  alter vcentre dc = level
  tran 10p $&read_end 0 $&tmax
  let q_end = v(q)[length(time) - 1]
  set q_end = "$&q_end"
  setplot const
  destroy all
  if $q_end > half_supply
    let high = middle
  else
    let low = middle
  end
end
if low = -16m | high = 16m
  let failures = failures + 1
end
let centre_level = tap_level + (low + high) / 2
alter vcentre dc = centre_level
alter vstep_enable dc = 1

tran 10p $&tstop 0 $&tmax

* DECISION TIMES
* The q edge after the window start belongs to the ck edge that starts the same window.
let rise = -1
let fall = -1
let high_read = -1
let low_read = -1
meas tran rise trig v(left_ck32) val=$&half_supply td=$&rise_window rise=1 targ v(q) val=$&half_supply td=$&rise_window rise=1
meas tran fall trig v(left_ck32) val=$&half_supply td=$&fall_window rise=1 targ v(q) val=$&half_supply td=$&fall_window fall=1
meas tran high_read find v(q) at=$&fall_window
meas tran low_read find v(q) at=$&final_read

* REPORT
* A failed measure keeps the -1 it was given, and a q that did not follow vin fails too.
let complete = 1
if failures > 0 | rise < 0 | fall < 0
  let complete = 0
end
if high_read < half_supply | low_read > half_supply | low_read < -0.5
  let complete = 0
end
if complete
  let decision_ns = 1e9 * rise
  if fall > rise
    let decision_ns = 1e9 * fall
  end
  echo decision_ns = $&decision_ns
else
  echo decision bench: no trip point, q did not follow vin, or a measure failed
end
.endc
.end
