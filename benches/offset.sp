Sesfla slice offset at tap 1 by bisection, both ends of the column
.include slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.option klu
.param cycles=2
.csparam tstop={cycles * period}
.csparam tmax={period / 40}
.csparam vdd_level={vdd}

vinput vin_source 0 0.775
vinput_far vin_far_source 0 0.775

.control
save v(q) v(q_far) v(tap1) v(tap1_far) v(xslice.preamp_p) v(xslice.preamp_n) v(xslice_far.preamp_p) v(xslice_far.preamp_n)
let failures = 0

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

* BISECTION
* Both slices are searched in the same steps, each with its own bounds. The sources are
* changed by alter, which keeps the full precision of the level and needs no reset. q at the
* end of a step is high when the input is above the trip point.
let low = -40m
let high = 40m
let low_far = -40m
let high_far = 40m
repeat 12
  let middle = (low + high) / 2
  let middle_far = (low_far + high_far) / 2
  let level = tap_level + middle
  let level_far = tap_far_level + middle_far
  alter vinput dc = level
  alter vinput_far dc = level_far
  tran 10p $&tstop 0 $&tmax
  let q_end = v(q)[length(time) - 1]
  let q_far_end = v(q_far)[length(time) - 1]
  let time_end = time[length(time) - 1]
  set q_end = "$&q_end"
  set q_far_end = "$&q_far_end"
  set time_end = "$&time_end"
  setplot const
  if $time_end < tstop * 0.999
    let failures = failures + 1
  end
  if $q_end > vdd_level / 2
    let high = middle
  else
    let low = middle
  end
  if $q_far_end > vdd_level / 2
    let high_far = middle_far
  else
    let low_far = middle_far
  end
  destroy all
end
let offset = (low + high) / 2
let offset_far = (low_far + high_far) / 2

* A trip point outside the search range leaves one bound where it started.
let bracketed = 1
if low = -40m | high = 40m | low_far = -40m | high_far = 40m
  let bracketed = 0
end

* PREAMPLIFIER GAIN AT THE TRIP POINTS
let level = tap_level + offset - 0.5m
let level_far = tap_far_level + offset_far - 0.5m
alter vinput dc = level
alter vinput_far dc = level_far
op
let output_low = v(xslice.preamp_p) - v(xslice.preamp_n)
let output_far_low = v(xslice_far.preamp_p) - v(xslice_far.preamp_n)
set output_low = "$&output_low"
set output_far_low = "$&output_far_low"
setplot const
let level = tap_level + offset + 0.5m
let level_far = tap_far_level + offset_far + 0.5m
alter vinput dc = level
alter vinput_far dc = level_far
op
let output_high = v(xslice.preamp_p) - v(xslice.preamp_n)
let output_far_high = v(xslice_far.preamp_p) - v(xslice_far.preamp_n)
let gain = (output_high - $output_low) / 1m
let gain_far = (output_far_high - $output_far_low) / 1m
set gain = "$&gain"
set gain_far = "$&gain_far"
setplot const

* REPORT
if failures > 0
  echo offset bench: no reading of q in $&failures of 12 steps
else
  if bracketed = 0
    echo offset bench: a trip point lies outside plus or minus 40 mV
  else
    let offset_mv = offset * 1000
    let offset_far_mv = offset_far * 1000
    echo offset_mv = $&offset_mv
    echo offset_far_mv = $&offset_far_mv
    echo preamp_gain = $gain
    echo preamp_gain_far = $gain_far
  end
end
.endc
.end
