Sesfla6 trim steps over all 64 codes, preamplifier trip points from operating points
.include sesfla6_slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param tap_index=63
.param segment_ohms=100
.csparam vdd_level={vdd}

vinput vin_source 0 1.5375

.control
set num_threads=1
save v(tap) v(xslice.preamp_p) v(xslice.preamp_n) v(xslice.preamp_source) @m.xslice.xpair_tap.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xslice.xpair_in.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* MEASURED TAP
op
let tap_level = v(tap)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
destroy all

* TRIP POINT OF EVERY CODE
* The preamplifier's trip point is where its outputs cross. Each code starts from the last
* code's trip point and takes one secant step from two operating points 1 mV apart, which
* leaves well under 1 uV, since the outputs are nearly linear over a step.
let trip = vector(64)
let gain = vector(64)
let guess = tap_level - 32m
let code = 0
while code < 64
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
  let gain[code] = slope
  let trip[code] = guess - $first / slope
  let guess = trip[code] + 1m
  let code = code + 1
end

* STEPS
let step = vector(63)
let index = 0
while index < 63
  let step[index] = trip[index + 1] - trip[index]
  let index = index + 1
end
let step_up = (trip[63] - trip[32]) / 31
let step_down = (trip[31] - trip[0]) / 31
let step_mean = (trip[63] - trip[0]) / 63
let nonmonotonic = 0
let dnl_worst = 0
let index = 0
while index < 63
  if step[index] <= 0
    let nonmonotonic = nonmonotonic + 1
  end
  let dnl = abs(step[index] / step_mean - 1)
  if dnl > dnl_worst
    let dnl_worst = dnl
  end
  let index = index + 1
end
let range_up = trip[63] - (trip[31] + trip[32]) / 2
let range_down = (trip[31] + trip[32]) / 2 - trip[0]

* FULL TRIM AT THE TAP
* Both pair gates at the tap, the trim at either end of its range. The side that the trim
* sinks from carries the most current, so it has the largest drop and the least drain voltage.
let ir_drop = 0
let margin = 1
let code = 0
while code < 64
  if code = 0
    alter vtrim0 dc = 0
    alter vtrim1 dc = 0
    alter vtrim2 dc = 0
    alter vtrim3 dc = 0
    alter vtrim4 dc = 0
    alter vtrim5 dc = 0
  else
    alter vtrim0 dc = vdd_level
    alter vtrim1 dc = vdd_level
    alter vtrim2 dc = vdd_level
    alter vtrim3 dc = vdd_level
    alter vtrim4 dc = vdd_level
    alter vtrim5 dc = vdd_level
  end
  alter vinput dc = tap_level
  op
  let drop_p = vdd_level - v(xslice.preamp_p)
  let drop_n = vdd_level - v(xslice.preamp_n)
  let margin_p = v(xslice.preamp_p) - v(xslice.preamp_source) - @m.xslice.xpair_tap.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_n = v(xslice.preamp_n) - v(xslice.preamp_source) - @m.xslice.xpair_in.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  set drop_p = "$&drop_p"
  set drop_n = "$&drop_n"
  set margin_p = "$&margin_p"
  set margin_n = "$&margin_n"
  setplot const
  destroy all
  if $drop_p > ir_drop
    let ir_drop = $drop_p
  end
  if $drop_n > ir_drop
    let ir_drop = $drop_n
  end
  if $margin_p < margin
    let margin = $margin_p
  end
  if $margin_n < margin
    let margin = $margin_n
  end
  let code = code + 63
end

* REPORT
* A trip point that went the wrong way or a gain of the wrong sign leaves no step figures.
let gain_low = vecmin(gain)
if gain_low <= 0
  echo trim bench: the preamplifier gain is not positive at every code
else
  let step_up_mv = 1000 * step_up
  let step_down_mv = 1000 * step_down
  let step_smallest_mv = 1000 * vecmin(step)
  let step_largest_mv = 1000 * vecmax(step)
  let range_up_mv = 1000 * range_up
  let range_down_mv = 1000 * range_down
  let preamp_gain = gain[32]
  let saturation_margin_mv = 1000 * margin
  echo trim_step_up_mv = $&step_up_mv
  echo trim_step_down_mv = $&step_down_mv
  echo trim_step_smallest_mv = $&step_smallest_mv
  echo trim_step_largest_mv = $&step_largest_mv
  echo trim_nonmonotonic = $&nonmonotonic
  echo trim_dnl_worst = $&dnl_worst
  echo trim_range_up_mv = $&range_up_mv
  echo trim_range_down_mv = $&range_down_mv
  echo preamp_gain = $&preamp_gain
  echo ir_drop_v = $&ir_drop
  echo saturation_margin_mv = $&saturation_margin_mv
end
.endc
.end
