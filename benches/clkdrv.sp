Sesfla clock driver into the latch clocks of the column

.param lowpower=0
.param period={lowpower > 0.5 ? 16n : 4n}
.param tstop={3.5 * period}

* SUPPLIES
* The slices' clock loads sit on their own supply, so that vdda carries the driver alone.
vdda vdda 0 {vdd}
vssa vssa 0 0
vload vload 0 {vdd}

* CLOCK
vclock clock_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclock clock_source clk 50

* DRIVER
xdriver clk ck0 vdda vssa sesfla_clkdrv

* LATCH CLOCK LOAD
* One clocked nfet and four pfet reset switches of the StrongARM latch, with their channels
* tied where the latch holds them at the clock edge.
.subckt latch_clock_load ck vload vssa
xclocked vssa ck vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset1 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset3 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset4 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends latch_clock_load

* COLUMN
* Per pitch: the ck strap on 0.6 um metal 3 (1.57 ohm) and the ck wiring of one extracted
* slice (5.5 fF).
rck0 ck0 ck1 1.57
cck1 ck1 vssa 5.5f
xload1 ck1 vload vssa latch_clock_load
rck1 ck1 ck2 1.57
cck2 ck2 vssa 5.5f
xload2 ck2 vload vssa latch_clock_load
rck2 ck2 ck3 1.57
cck3 ck3 vssa 5.5f
xload3 ck3 vload vssa latch_clock_load
rck3 ck3 ck4 1.57
cck4 ck4 vssa 5.5f
xload4 ck4 vload vssa latch_clock_load
rck4 ck4 ck5 1.57
cck5 ck5 vssa 5.5f
xload5 ck5 vload vssa latch_clock_load
rck5 ck5 ck6 1.57
cck6 ck6 vssa 5.5f
xload6 ck6 vload vssa latch_clock_load
rck6 ck6 ck7 1.57
cck7 ck7 vssa 5.5f
xload7 ck7 vload vssa latch_clock_load
rck7 ck7 ck8 1.57
cck8 ck8 vssa 5.5f
xload8 ck8 vload vssa latch_clock_load
rck8 ck8 ck9 1.57
cck9 ck9 vssa 5.5f
xload9 ck9 vload vssa latch_clock_load
rck9 ck9 ck10 1.57
cck10 ck10 vssa 5.5f
xload10 ck10 vload vssa latch_clock_load
rck10 ck10 ck11 1.57
cck11 ck11 vssa 5.5f
xload11 ck11 vload vssa latch_clock_load
rck11 ck11 ck12 1.57
cck12 ck12 vssa 5.5f
xload12 ck12 vload vssa latch_clock_load
rck12 ck12 ck13 1.57
cck13 ck13 vssa 5.5f
xload13 ck13 vload vssa latch_clock_load
rck13 ck13 ck14 1.57
cck14 ck14 vssa 5.5f
xload14 ck14 vload vssa latch_clock_load
rck14 ck14 ck15 1.57
cck15 ck15 vssa 5.5f
xload15 ck15 vload vssa latch_clock_load
rck15 ck15 ck16 1.57
cck16 ck16 vssa 5.5f
xload16 ck16 vload vssa latch_clock_load
rck16 ck16 ck17 1.57
cck17 ck17 vssa 5.5f
xload17 ck17 vload vssa latch_clock_load
rck17 ck17 ck18 1.57
cck18 ck18 vssa 5.5f
xload18 ck18 vload vssa latch_clock_load
rck18 ck18 ck19 1.57
cck19 ck19 vssa 5.5f
xload19 ck19 vload vssa latch_clock_load
rck19 ck19 ck20 1.57
cck20 ck20 vssa 5.5f
xload20 ck20 vload vssa latch_clock_load
rck20 ck20 ck21 1.57
cck21 ck21 vssa 5.5f
xload21 ck21 vload vssa latch_clock_load
rck21 ck21 ck22 1.57
cck22 ck22 vssa 5.5f
xload22 ck22 vload vssa latch_clock_load
rck22 ck22 ck23 1.57
cck23 ck23 vssa 5.5f
xload23 ck23 vload vssa latch_clock_load
rck23 ck23 ck24 1.57
cck24 ck24 vssa 5.5f
xload24 ck24 vload vssa latch_clock_load
rck24 ck24 ck25 1.57
cck25 ck25 vssa 5.5f
xload25 ck25 vload vssa latch_clock_load
rck25 ck25 ck26 1.57
cck26 ck26 vssa 5.5f
xload26 ck26 vload vssa latch_clock_load
rck26 ck26 ck27 1.57
cck27 ck27 vssa 5.5f
xload27 ck27 vload vssa latch_clock_load
rck27 ck27 ck28 1.57
cck28 ck28 vssa 5.5f
xload28 ck28 vload vssa latch_clock_load
rck28 ck28 ck29 1.57
cck29 ck29 vssa 5.5f
xload29 ck29 vload vssa latch_clock_load
rck29 ck29 ck30 1.57
cck30 ck30 vssa 5.5f
xload30 ck30 vload vssa latch_clock_load
rck30 ck30 ck31 1.57
cck31 ck31 vssa 5.5f
xload31 ck31 vload vssa latch_clock_load

.csparam period={period}
.csparam supply={vdd}

.tran 1p {tstop} 0 5p

.control
save v(clk) v(ck1) v(ck31) i(vdda)
run

* Edges are taken in the third period, after the start-up transient.
let unset = -1e30
let low = 0.1 * supply
let middle = 0.5 * supply
let high = 0.9 * supply
let t_from = period
let t_to = 3 * period
let rise_edge = unset
let fall_edge = unset
let rise_skew = unset
let fall_skew = unset
let rise_delay = unset
let fall_delay = unset
let supply_current = unset
meas tran rise_edge trig v(ck31) val=$&low rise=3 targ v(ck31) val=$&high rise=3
meas tran fall_edge trig v(ck31) val=$&high fall=3 targ v(ck31) val=$&low fall=3
meas tran rise_skew trig v(ck1) val=$&middle rise=3 targ v(ck31) val=$&middle rise=3
meas tran fall_skew trig v(ck1) val=$&middle fall=3 targ v(ck31) val=$&middle fall=3
meas tran rise_delay trig v(clk) val=$&middle rise=3 targ v(ck31) val=$&middle rise=3
meas tran fall_delay trig v(clk) val=$&middle fall=3 targ v(ck31) val=$&middle fall=3
meas tran supply_current avg i(vdda) from=$&t_from to=$&t_to

* WORST OF RISE AND FALL
if rise_edge > unset
  if fall_edge > unset
    let value = rise_edge * 1e12
    if fall_edge > rise_edge
      let value = fall_edge * 1e12
    end
    echo "edge_ps = $&value"
  end
end
if rise_skew > unset
  if fall_skew > unset
    let value = abs(rise_skew) * 1e12
    if abs(fall_skew) > abs(rise_skew)
      let value = abs(fall_skew) * 1e12
    end
    echo "skew_ps = $&value"
  end
end
if rise_delay > unset
  if fall_delay > unset
    let value = rise_delay * 1e12
    if fall_delay > rise_delay
      let value = fall_delay * 1e12
    end
    echo "delay_ps = $&value"
  end
end
if supply_current > unset
  let value = -supply_current * supply * 1e6
  echo "clock_power_uw = $&value"
end
.endc
.end

