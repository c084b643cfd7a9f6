Sesfla6 bias lines waking up with the 63 slices' tails and decoupling
.include ../spice/sesfla6_adc.spice
.include sesfla6_logic_reset.spice

.param lowpower=0
.param tramp=20n
.param tswitch=10u
.param tstop=16u

* SUPPLIES AND REFERENCES
* Everything rises together from zero, as at power-up.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vssa vssa 0 0
vddd vddd 0 pwl(0 0 {tramp} {vdd})
vssd vssd 0 0
vrefp vrefp 0 pwl(0 0 {tramp} 1.55)
vrefn vrefn 0 pwl(0 0 {tramp} 0.75)
iref 0 iref pwl(0 0 {tramp} 20u)

* MODE
* lowpower starts in the run's mode and changes to the other one at tswitch.
vmode mode_source 0 pwl(0 0 {tramp} {lowpower * vdd} {tswitch} {lowpower * vdd} {tswitch + 1n} {(1 - lowpower) * vdd})
rmode mode_source lowpower 1k

* CLOCK AND CONTROL
* clk rests low, so the latch tails carry no current and their kicks do not hide the
* settling. The slices' load on vbl is then their gates and their decoupling.
vclock clock_source 0 0
rclock clock_source clk 50
vreset rst_n 0 0
vcal cal 0 0

* INPUT
vinput input_source 0 1.15
rinput input_source vin 50

* CONVERTER
xadc vin vrefp vrefn iref clk lowpower rst_n cal ready code0 code1 code2 code3 code4 code5 vdda vssa vddd vssd sesfla6_adc

.csparam tswitch={tswitch}
.csparam tstop={tstop}

.tran 5n {tstop} 0 20n
.option klu

.control
set num_threads=1
save v(xadc.vbp0) v(xadc.vbl0) v(xadc.vbp31) v(xadc.vbl31) v(xadc.vbp32) v(xadc.vbl32) v(xadc.tap32)
run

* SETTLED VALUES
* Each result is preset to a value that no measure gives, so that a failed measure prints nothing.
let unset = -1e30
let t_settled = tswitch - 10n
let t_final = tstop - 10n
let failures = 0
let ladder_settled = unset
meas tran ladder_settled find v(xadc.tap32) at=$&t_settled
if ladder_settled = unset
  let failures = failures + 1
end

* BIAS LINES
* Each line is read at the generator and at the far slice of both columns. Its wake-up is
* the last exit from a 1% band around the settled value, from the start of the supply
* ramp, and its mode change the same after tswitch.
let wake = 0
let change = 0
foreach line xadc.vbp0 xadc.vbl0 xadc.vbp31 xadc.vbl31 xadc.vbp32 xadc.vbl32
  let before = unset
  let after = unset
  let line_wake = unset
  let line_change = unset
  meas tran before find v($line) at=$&t_settled
  meas tran after find v($line) at=$&t_final
  if before > unset
    let error = abs(v($line) / before - 1)
    meas tran line_wake when error=0.01 cross=last from=0 to=$&t_settled
  end
  if after > unset
    let error = abs(v($line) / after - 1)
    meas tran line_change when error=0.01 cross=last from=$&tswitch to=$&t_final
  end
  if line_wake > unset
    if line_wake > wake
      let wake = line_wake
    end
  else
    let failures = failures + 1
  end
  if line_change > unset
    if line_change - tswitch > change
      let change = line_change - tswitch
    end
  else
    let failures = failures + 1
  end
end

* LADDER
* The slowest mode peaks at mid-ladder, tap 32, which settles last. Its band is 1/16 LSB.
let ladder_wake = unset
if ladder_settled > unset
  let ladder_error = abs(v(xadc.tap32) - ladder_settled)
  meas tran ladder_wake when ladder_error=0.78125e-3 cross=last from=0 to=$&t_settled
end
if ladder_wake = unset
  let failures = failures + 1
end

if failures = 0
  let value = ladder_wake * 1e9
  echo "ladder_wake_ns = $&value"
  if ladder_wake > wake
    let wake = ladder_wake
  end
  let value = wake * 1e9
  echo "wakeup_ns = $&value"
  let value = change * 1e9
  echo "mode_change_ns = $&value"
end
.endc
.end
