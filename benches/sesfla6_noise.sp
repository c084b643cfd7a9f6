Sesfla6 slice input-referred noise and the calibration switch's pole
.include sesfla6_slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param tap_index=1
.param segment_ohms=100
.csparam vdd_level={vdd}

vinput vin_source 0 dc 0.7625 ac 1

.control
set num_threads=1
let failures = 0

* MEASURED TAP
op
let tap_level = v(tap)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
destroy all
alter vinput dc = tap_level

* PREAMPLIFIER GAIN
ac dec 10 1k 1k
let gain = abs(v(xslice.preamp_p) - v(xslice.preamp_n)) / abs(v(vin_source))
let gain_value = gain
set gain_value = "$&gain_value"
setplot const
destroy all
let gain = $gain_value

* LOAD ON VIN
* The slice's capacitance at 100 MHz, from the current through the 50 ohm source resistor,
* less the fixture's 2 fF of vin wire.
ac lin 1 100Meg 100Meg
let admittance = (v(vin_source) - v(vin)) / 50 / v(vin)
let load_value = imag(admittance) / (2 * pi * 100Meg) - 2f
set load_value = "$&load_value"
setplot const
destroy all
let vin_load_ff = 1e15 * $load_value

* NOISE AT THE PREAMPLIFIER OUTPUTS
* The latch is held in reset, so this is the noise that the latch samples, referred to the
* input by the low-frequency gain.
noise v(xslice.preamp_p, xslice.preamp_n) vinput dec 20 1k 100G
setplot noise2
let output_noise = onoise_total
set output_noise = "$&output_noise"
setplot const
destroy all
let noise_uv = 1e6 * $output_noise / gain

* SWITCH POLE
* From vin to the pair's gate at the bottom, middle and top of the input range.
let pole_lowest = 1e15
let level_index = 0
while level_index < 3
  let level = 0.7625 + level_index * 0.3875
  alter vinput dc = level
  ac dec 40 10Meg 100G
  let response = abs(v(xslice.gate) / v(vin))
  let pole = -1
  meas ac pole when response=0.7071 fall=1
  set pole = "$&pole"
  setplot const
  destroy all
  if $pole < 0
    let failures = failures + 1
  else
    if $pole < pole_lowest
      let pole_lowest = $pole
    end
  end
  let level_index = level_index + 1
end

* REPORT
if failures > 0 | gain <= 0
  echo noise bench: no gain, or the switch response did not fall to 0.707 below 100 GHz
else
  let switch_pole_ghz = pole_lowest / 1e9
  echo noise_uv = $&noise_uv
  echo noise_gain = $&gain
  echo switch_pole_ghz = $&switch_pole_ghz
  echo vin_load_ff = $&vin_load_ff
end
.endc
.end
