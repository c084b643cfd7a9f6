Sesfla6 slice offset before and after calibration by successive approximation
.include sesfla6_slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param tap_index=1
.param segment_ohms=100
.option klu
.csparam vdd_level={vdd}
.csparam period_value={period}
.csparam tmax={period / 40}

vinput vin_source 0 0.7625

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

* SEARCH
* Both pair gates sit at the tap. From the reset code 32 each bit from the most significant
* is set on trial and kept when at least 3 of 5 decisions are high. Each trial starts from an
* operating point and drops its first decision, which lies apart from all later ones. q is
* read just before the next evaluation, where the logic registers it, since a latch near its
* trip point at ss_cold may take longer than the high half of ck to resolve.
alter vcalen dc = vdd_level
alter vinput dc = tap_level
let decision_end = 6.5 * period_value
let kept = 0
let trial_bit = 5
while trial_bit >= 0
  let code = kept + 2^trial_bit
  let bit = 0
  while bit < 6
    let level = vdd_level * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    if bit = 0
      alter vtrim0 dc = level
    end
    if bit = 1
      alter vtrim1 dc = level
    end
    if bit = 2
      alter vtrim2 dc = level
    end
    if bit = 3
      alter vtrim3 dc = level
    end
    if bit = 4
      alter vtrim4 dc = level
    end
    if bit = 5
      alter vtrim5 dc = level
    end
    let bit = bit + 1
  end
  tran 10p $&decision_end 0 $&tmax
  let time_end = time[length(time) - 1]
  let missed = 0
  if time_end < decision_end * 0.999
    let missed = 1
  end
  set missed = "$&missed"
  linearize v(q)
  let ones = 0
  let decision = 0
  while decision < 5
    let read_index = floor(((decision + 2.45) * period_value) / 10p + 0.5)
    if v(q)[read_index] > vdd_level / 2
      let ones = ones + 1
    end
    let decision = decision + 1
  end
  set ones = "$&ones"
  setplot const
  destroy all
  let failures = failures + $missed
  if $ones >= 3
    let kept = code
  end
  let trial_bit = trial_bit - 1
end
let final_code = kept

* PREAMPLIFIER TRIP POINTS OF FIVE CODES
* Codes 31 and 32 give the untrimmed trip point between them, codes 0 and 63 the range, and
* the final code its shift. Each takes one secant step from two operating points.
alter vcalen dc = 0
let codes = vector(5)
let codes[0] = 31
let codes[1] = 32
let codes[2] = 0
let codes[3] = 63
let codes[4] = final_code
let preamp_trip = vector(5)
let index = 0
while index < 5
  let code = codes[index]
  let bit = 0
  while bit < 6
    let level = vdd_level * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    if bit = 0
      alter vtrim0 dc = level
    end
    if bit = 1
      alter vtrim1 dc = level
    end
    if bit = 2
      alter vtrim2 dc = level
    end
    if bit = 3
      alter vtrim3 dc = level
    end
    if bit = 4
      alter vtrim4 dc = level
    end
    if bit = 5
      alter vtrim5 dc = level
    end
    let bit = bit + 1
  end
  let guess = tap_level + (code - 31.5) * 1m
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
  let preamp_trip[index] = guess - $first / slope
  let index = index + 1
end
let preamp_middle = (preamp_trip[0] + preamp_trip[1]) / 2
let step = (preamp_trip[3] - preamp_trip[2]) / 63
let range_up = preamp_trip[3] - preamp_middle
let range_down = preamp_middle - preamp_trip[2]
let shift = preamp_trip[4] - preamp_middle

* TRIP POINT AT THE FINAL CODE
* Bisection with vin on the pair, each step from an operating point, q read just before the
* third evaluation. Eight steps over 16 mV leave 62 uV.
let tstop = 2.5 * period_value
let read_index = floor(2.45 * period_value / 10p + 0.5)
let low = -8m
let high = 8m
repeat 8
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
let calibrated = (low + high) / 2
let bracketed = 1
if low = -8m | high = 8m
  let bracketed = 0
end

* REPORT
if failures > 0
  echo offset bench: $&failures reads or operating points failed
else
  if bracketed = 0
    echo offset bench: the calibrated trip point lies outside plus or minus 8 mV
  else
    let untrimmed = calibrated - shift
    let available = range_up
    if untrimmed > 0
      let available = range_down
    end
    let calibrated_mv = 1000 * calibrated
    let untrimmed_mv = 1000 * untrimmed
    let trim_margin_mv = 1000 * (available - 2 * step - abs(untrimmed))
    let step_mv = 1000 * step
    echo calibrated_mv = $&calibrated_mv
    echo untrimmed_mv = $&untrimmed_mv
    echo trim_margin_mv = $&trim_margin_mv
    echo final_code = $&final_code
    echo step_mv = $&step_mv
  end
end
.endc
.end
