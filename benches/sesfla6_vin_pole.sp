Sesfla6 input pole from 50 ohm into vin, 63 slices at their operating point
.include ../spice/sesfla6_adc.spice
.include sesfla6_logic_reset.spice

.param lowpower=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vdd}
vssd vssd 0 0
vrefp vrefp 0 1.55
vrefn vrefn 0 0.75
iref vdda iref 20u
vlowpower lowpower 0 {lowpower * vdd}

* CLOCK AND CONTROL
* clk rests low, so every latch sits in reset and every preamplifier at its operating point.
vclock clock_source 0 0
rclock clock_source clk 50
vreset rst_n 0 {vdd}
vcal cal 0 0

* INPUT
vinput input_source 0 dc 1.15 ac 1
rinput input_source vin 50

* CONVERTER
xadc vin vrefp vrefn iref clk lowpower rst_n cal ready code0 code1 code2 code3 code4 code5 vdda vssa vddd vssd sesfla6_adc

.control
set num_threads=1
save v(vin) v(xadc.vin31) v(xadc.vin32) i(vinput)

* INPUT LEVELS
* The pairs' capacitance changes as each one steers, so the input is held near both ends of
* the range and at mid-scale, and the worst figures are printed. Each level's run is a plot
* of its own, so the running results are kept as variables.
set worst_pole_text = "1e30"
set worst_capacitance_text = "0"
set failures_text = "0"
foreach level 0.78125 1.15625 1.51875
  alter vinput dc = $level
  ac dec 20 10meg 10g
  let unset = -1e30
  let worst_pole = $worst_pole_text
  let worst_capacitance = $worst_capacitance_text
  let failures = $failures_text

  * POLES
  * The lowest -3 dB frequency of the pin and of the far slice of each column.
  let pole_pin = unset
  let pole_left = unset
  let pole_right = unset
  meas ac pole_pin when vdb(vin)=-3.0103 fall=1
  meas ac pole_left when vdb(xadc.vin31)=-3.0103 fall=1
  meas ac pole_right when vdb(xadc.vin32)=-3.0103 fall=1
  if pole_pin > unset
    if pole_pin < worst_pole
      let worst_pole = pole_pin
    end
  else
    let failures = failures + 1
  end
  if pole_left > unset
    if pole_left < worst_pole
      let worst_pole = pole_left
    end
  else
    let failures = failures + 1
  end
  if pole_right > unset
    if pole_right < worst_pole
      let worst_pole = pole_right
    end
  else
    let failures = failures + 1
  end

  * CAPACITANCE
  * At 10 MHz the wire resistance is negligible, so the pin's admittance is the whole load.
  let susceptance_curve = imag(-i(vinput) / v(vin))
  let susceptance = unset
  meas ac susceptance find susceptance_curve at=10meg
  if susceptance > unset
    let capacitance = susceptance / (2 * pi * 10e6)
    if capacitance > worst_capacitance
      let worst_capacitance = capacitance
    end
    let value = capacitance * 1e12
    echo "input at $level V: $&value pF"
  else
    let failures = failures + 1
  end

  set worst_pole_text = "$&worst_pole"
  set worst_capacitance_text = "$&worst_capacitance"
  set failures_text = "$&failures"
end

let failures = $failures_text
if failures = 0
  let value = $worst_pole_text / 1e6
  echo "vin_pole_mhz = $&value"
  let value = $worst_capacitance_text * 1e12
  echo "vin_capacitance_pf = $&value"
end
.endc
.end
