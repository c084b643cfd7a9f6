Sesfla6 clock driver into the latch clocks of both columns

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
xdriver clk ck_driver vdda vssa sesfla6_clkdrv

* FEEDS TO THE COLUMNS
* The driver sits in the band between the columns. Each feed is 140 um of 2 um metal 3 to
* the foot of its column's ck strap, 70 squares and about 15 fF, split at both ends.
cfeed_driver ck_driver vssa 15f
rfeed_left ck_driver ck_left0 3.3
cfeed_left ck_left0 vssa 7.5f
rfeed_right ck_driver ck_right0 3.3
cfeed_right ck_right0 vssa 7.5f

* LEFT COLUMN
* Slices 1 to 31 from the bottom. The top position holds the ladder's turn and no slice.
xleft1 ck_left0 ck_left1 vload vssa clock_pitch
xleft2 ck_left1 ck_left2 vload vssa clock_pitch
xleft3 ck_left2 ck_left3 vload vssa clock_pitch
xleft4 ck_left3 ck_left4 vload vssa clock_pitch
xleft5 ck_left4 ck_left5 vload vssa clock_pitch
xleft6 ck_left5 ck_left6 vload vssa clock_pitch
xleft7 ck_left6 ck_left7 vload vssa clock_pitch
xleft8 ck_left7 ck_left8 vload vssa clock_pitch
xleft9 ck_left8 ck_left9 vload vssa clock_pitch
xleft10 ck_left9 ck_left10 vload vssa clock_pitch
xleft11 ck_left10 ck_left11 vload vssa clock_pitch
xleft12 ck_left11 ck_left12 vload vssa clock_pitch
xleft13 ck_left12 ck_left13 vload vssa clock_pitch
xleft14 ck_left13 ck_left14 vload vssa clock_pitch
xleft15 ck_left14 ck_left15 vload vssa clock_pitch
xleft16 ck_left15 ck_left16 vload vssa clock_pitch
xleft17 ck_left16 ck_left17 vload vssa clock_pitch
xleft18 ck_left17 ck_left18 vload vssa clock_pitch
xleft19 ck_left18 ck_left19 vload vssa clock_pitch
xleft20 ck_left19 ck_left20 vload vssa clock_pitch
xleft21 ck_left20 ck_left21 vload vssa clock_pitch
xleft22 ck_left21 ck_left22 vload vssa clock_pitch
xleft23 ck_left22 ck_left23 vload vssa clock_pitch
xleft24 ck_left23 ck_left24 vload vssa clock_pitch
xleft25 ck_left24 ck_left25 vload vssa clock_pitch
xleft26 ck_left25 ck_left26 vload vssa clock_pitch
xleft27 ck_left26 ck_left27 vload vssa clock_pitch
xleft28 ck_left27 ck_left28 vload vssa clock_pitch
xleft29 ck_left28 ck_left29 vload vssa clock_pitch
xleft30 ck_left29 ck_left30 vload vssa clock_pitch
xleft31 ck_left30 ck_left31 vload vssa clock_pitch

* RIGHT COLUMN
* Slices 63 down to 32 from the bottom, so slice 32 at the top is the far end.
xright1 ck_right0 ck_right1 vload vssa clock_pitch
xright2 ck_right1 ck_right2 vload vssa clock_pitch
xright3 ck_right2 ck_right3 vload vssa clock_pitch
xright4 ck_right3 ck_right4 vload vssa clock_pitch
xright5 ck_right4 ck_right5 vload vssa clock_pitch
xright6 ck_right5 ck_right6 vload vssa clock_pitch
xright7 ck_right6 ck_right7 vload vssa clock_pitch
xright8 ck_right7 ck_right8 vload vssa clock_pitch
xright9 ck_right8 ck_right9 vload vssa clock_pitch
xright10 ck_right9 ck_right10 vload vssa clock_pitch
xright11 ck_right10 ck_right11 vload vssa clock_pitch
xright12 ck_right11 ck_right12 vload vssa clock_pitch
xright13 ck_right12 ck_right13 vload vssa clock_pitch
xright14 ck_right13 ck_right14 vload vssa clock_pitch
xright15 ck_right14 ck_right15 vload vssa clock_pitch
xright16 ck_right15 ck_right16 vload vssa clock_pitch
xright17 ck_right16 ck_right17 vload vssa clock_pitch
xright18 ck_right17 ck_right18 vload vssa clock_pitch
xright19 ck_right18 ck_right19 vload vssa clock_pitch
xright20 ck_right19 ck_right20 vload vssa clock_pitch
xright21 ck_right20 ck_right21 vload vssa clock_pitch
xright22 ck_right21 ck_right22 vload vssa clock_pitch
xright23 ck_right22 ck_right23 vload vssa clock_pitch
xright24 ck_right23 ck_right24 vload vssa clock_pitch
xright25 ck_right24 ck_right25 vload vssa clock_pitch
xright26 ck_right25 ck_right26 vload vssa clock_pitch
xright27 ck_right26 ck_right27 vload vssa clock_pitch
xright28 ck_right27 ck_right28 vload vssa clock_pitch
xright29 ck_right28 ck_right29 vload vssa clock_pitch
xright30 ck_right29 ck_right30 vload vssa clock_pitch
xright31 ck_right30 ck_right31 vload vssa clock_pitch
xright32 ck_right31 ck_right32 vload vssa clock_pitch

.subckt clock_pitch ck_in ck vload vssa
* One 20 um pitch of the 0.6 um metal 3 ck strap, the ck wiring that one extracted slice
* holds, and the latch's clocked nfet and four pfet reset switches with their channels tied
* where the latch holds them at the clock edge.
rck ck_in ck 1.57
cck ck vssa 5.5f
xclocked vssa ck vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset1 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset3 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset4 vload ck vload vload sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_pitch

.csparam period={period}
.csparam supply={vdd}

.tran 1p {tstop} 0 5p

.control
set num_threads=1
save v(clk) v(ck_left1) v(ck_left31) v(ck_right1) v(ck_right32) i(vdda)
run

* Edges are taken in the third period, after the start-up transient.
let unset = -1e30
let low = 0.1 * supply
let middle = 0.5 * supply
let high = 0.9 * supply
let t_from = period
let t_to = 3 * period
let left_rise_edge = unset
let left_fall_edge = unset
let right_rise_edge = unset
let right_fall_edge = unset
let left_rise_skew = unset
let left_fall_skew = unset
let right_rise_skew = unset
let right_fall_skew = unset
let left_rise_delay = unset
let left_fall_delay = unset
let right_rise_delay = unset
let right_fall_delay = unset
let supply_current = unset
meas tran left_rise_edge trig v(ck_left31) val=$&low rise=3 targ v(ck_left31) val=$&high rise=3
meas tran left_fall_edge trig v(ck_left31) val=$&high fall=3 targ v(ck_left31) val=$&low fall=3
meas tran right_rise_edge trig v(ck_right32) val=$&low rise=3 targ v(ck_right32) val=$&high rise=3
meas tran right_fall_edge trig v(ck_right32) val=$&high fall=3 targ v(ck_right32) val=$&low fall=3
meas tran left_rise_skew trig v(ck_left1) val=$&middle rise=3 targ v(ck_left31) val=$&middle rise=3
meas tran left_fall_skew trig v(ck_left1) val=$&middle fall=3 targ v(ck_left31) val=$&middle fall=3
meas tran right_rise_skew trig v(ck_right1) val=$&middle rise=3 targ v(ck_right32) val=$&middle rise=3
meas tran right_fall_skew trig v(ck_right1) val=$&middle fall=3 targ v(ck_right32) val=$&middle fall=3
meas tran left_rise_delay trig v(clk) val=$&middle rise=3 targ v(ck_left31) val=$&middle rise=3
meas tran left_fall_delay trig v(clk) val=$&middle fall=3 targ v(ck_left31) val=$&middle fall=3
meas tran right_rise_delay trig v(clk) val=$&middle rise=3 targ v(ck_right32) val=$&middle rise=3
meas tran right_fall_delay trig v(clk) val=$&middle fall=3 targ v(ck_right32) val=$&middle fall=3
meas tran supply_current avg i(vdda) from=$&t_from to=$&t_to

* WORST OF BOTH COLUMNS AND BOTH EDGES
* A figure is printed only when all four of its measures ran.
let edge_values = vector(4)
let edge_values[0] = left_rise_edge
let edge_values[1] = left_fall_edge
let edge_values[2] = right_rise_edge
let edge_values[3] = right_fall_edge
if vecmin(edge_values) > unset
  let value = vecmax(edge_values) * 1e12
  echo "edge_ps = $&value"
end

let skew_values = vector(4)
let skew_values[0] = left_rise_skew
let skew_values[1] = left_fall_skew
let skew_values[2] = right_rise_skew
let skew_values[3] = right_fall_skew
if vecmin(skew_values) > unset
  let value = vecmax(abs(skew_values)) * 1e12
  echo "skew_ps = $&value"
end

let delay_values = vector(4)
let delay_values[0] = left_rise_delay
let delay_values[1] = left_fall_delay
let delay_values[2] = right_rise_delay
let delay_values[3] = right_fall_delay
if vecmin(delay_values) > unset
  let value = vecmax(delay_values) * 1e12
  echo "delay_ps = $&value"
  let value = abs(delay_values[0] - delay_values[2]) * 1e12
  if abs(delay_values[1] - delay_values[3]) * 1e12 > value
    let value = abs(delay_values[1] - delay_values[3]) * 1e12
  end
  echo "column_skew_ps = $&value"
end

if supply_current > unset
  let value = -supply_current * supply * 1e6
  echo "clock_power_uw = $&value"
end
.endc
.end
