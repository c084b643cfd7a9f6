Sesfla slice offset at tap 1 by bisection
.include slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param cycles=2
.csparam tstop={cycles * period}
.csparam tmax={period / 40}
.csparam vdd_level={vdd}

vinput vin_source 0 0.775

.control
save v(q) v(tap1) v(xslice.preamp_p) v(xslice.preamp_n)
let failures = 0

* MEASURED TAP
op
let tap_level = v(tap1)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
destroy all

* BISECTION
* The source is changed by alter, which keeps the full precision of the level and needs no
* reset. q at the end of the step is high when vin is above the trip point.
let low = -40m
let high = 40m
repeat 12
  let middle = (low + high) / 2
  let level = tap_level + middle
  alter vinput dc = level
  tran 10p $&tstop 0 $&tmax
  let q_end = v(q)[length(time) - 1]
  let time_end = time[length(time) - 1]
  set q_end = "$&q_end"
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
  destroy all
end
let offset = (low + high) / 2

* A trip point outside the search range leaves one bound where it started.
let bracketed = 1
if low = -40m
  let bracketed = 0
end
if high = 40m
  let bracketed = 0
end

* PREAMPLIFIER GAIN AT THE TRIP POINT
let level = tap_level + offset - 0.5m
alter vinput dc = level
op
let output_low = v(xslice.preamp_p) - v(xslice.preamp_n)
set output_low = "$&output_low"
setplot const
let level = tap_level + offset + 0.5m
alter vinput dc = level
op
let output_high = v(xslice.preamp_p) - v(xslice.preamp_n)
let gain = (output_high - $output_low) / 1m
set gain = "$&gain"
setplot const

* REPORT
if failures > 0
  echo offset bench: no reading of q in $&failures of 12 steps
else
  if bracketed = 0
    echo offset bench: the trip point lies outside plus or minus 40 mV
  else
    let offset_mv = offset * 1000
    echo offset_mv = $&offset_mv
    echo preamp_gain = $gain
  end
end
.endc
.end
