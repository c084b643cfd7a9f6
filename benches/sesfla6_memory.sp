Sesfla6 slice trip point after a run of opposite decisions against the trip point from rest
.include sesfla6_slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param tap_index=1
.param segment_ohms=100
.param run_cycles=7
.option klu
.csparam vdd_level={vdd}
.csparam period_value={period}
.csparam tmax={period / 40}
.csparam run_cycles_value={run_cycles}

* INPUT
* vin is the test level plus a run offset that falls to zero at the start of the reset phase
* after run_cycles decisions, so the next decision is the first at the test level.
vinput vin_base 0 0.7625
vrun_direction run_direction 0 0
vrun_shape run_shape 0 pwl(0 1 {run_cycles * period} 1 {run_cycles * period + 50p} 0)
brun vin_source vin_base v = v(run_direction) * v(run_shape)

.control
set num_threads=1
save v(q) v(tap) v(xslice.preamp_p) v(xslice.preamp_n)
let failures = 0

* MEASURED TAP
op
let tap_level = v(tap)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
destroy all

* TRIM STEP AT THE RESET CODE
* Preamplifier trip points of codes 0 and 63, each by one secant step from two operating points.
let ends = vector(2)
let index = 0
while index < 2
  let level = vdd_level * index
  alter vtrim0 dc = level
  alter vtrim1 dc = level
  alter vtrim2 dc = level
  alter vtrim3 dc = level
  alter vtrim4 dc = level
  alter vtrim5 dc = level
  let guess = tap_level + (63 * index - 31.5) * 1m
  alter vinput dc = guess
  op
  let first = v(xslice.preamp_p) - v(xslice.preamp_n)
  set first = "$&first"
  setplot const
  destroy all
  let level = guess + 1m
  alter vinput dc = level
  op
  let second = v(xslice.preamp_p) - v(xslice.preamp_n)
  set second = "$&second"
  setplot const
  destroy all
  let slope = ($second - $first) / 1m
  if slope <= 0
    let failures = failures + 1
    let slope = 1
  end
  let ends[index] = guess - $first / slope
  let index = index + 1
end
let step = (ends[1] - ends[0]) / 63
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = vdd_level

* THREE BISECTIONS
* Each reads the decision that follows run_cycles decisions, just before the next evaluation,
* where the logic registers it. In case 0 the input rests at the
* test level throughout. In cases 1 and 2 the run is 50 mV below and 50 mV above it. The
* first decision after an operating point is left out, since it lies 1.4 mV apart from all
* later ones at typical whatever the input did. Nine steps over 32 mV leave 62 uV.
let trip = vector(3)
let tstop = (run_cycles_value + 1.5) * period_value
let case = 0
while case < 3
  let direction = 0
  if case > 0
    let direction = 100m * case - 150m
  end
  alter vrun_direction dc = direction
  let read_time = tstop - 0.05 * period_value
  let low = -16m
  let high = 16m
  repeat 9
    let middle = (low + high) / 2
    let level = tap_level + middle
    alter vinput dc = level
    tran 10p $&tstop 0 $&tmax
    let time_end = time[length(time) - 1]
    let missed = 0
    if time_end < tstop * 0.999
      let missed = 1
    end
    set missed = "$&missed"
    linearize v(q)
    let read_index = floor(read_time / 10p + 0.5)
    let q_read = v(q)[read_index]
    set q_read = "$&q_read"
    setplot const
    destroy all
    let failures = failures + $missed
    if $q_read > vdd_level / 2
      let high = middle
    else
      let low = middle
    end
  end
  if low = -16m | high = 16m
    let failures = failures + 1
  end
  let trip[case] = (low + high) / 2
  let case = case + 1
end

* REPORT
if failures > 0
  echo memory bench: $&failures runs, reads or bisections failed
  print trip
else
  let memory_after_low_steps = (trip[1] - trip[0]) / step
  let memory_after_high_steps = (trip[2] - trip[0]) / step
  let trip_rest_mv = 1000 * trip[0]
  echo memory_after_low_steps = $&memory_after_low_steps
  echo memory_after_high_steps = $&memory_after_high_steps
  echo trip_rest_mv = $&trip_rest_mv
end
.endc
.end
