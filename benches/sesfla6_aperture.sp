Sesfla6 slice aperture delay at taps 1, 32 and 63 against a sine near Nyquist
.include sesfla6_slice_fixture.spice

.param period={lowpower > 0.5 ? 16n : 4n}
.param tap_index=1
.param segment_ohms=100
.param frequency=121.09375e6
.option klu
.csparam tstop={3.3 * period}
.csparam tmax={period / 80}
.csparam edge_time={2.5 * period}
.csparam half_supply={vdd / 2}
.csparam segment_value={segment_ohms}

* INPUT
* A full-scale sine that crosses the level of centre at the time held on crossing, rising when
* direction is positive and falling otherwise.
vcentre centre 0 0.7625
vcrossing crossing 0 0
vdirection direction 0 1
bsine vin_source 0 v = 1.15 + 0.4 * sin(2 * pi * {frequency} * (time - v(crossing)) + (v(direction) > 0 ? asin(max(-1, min(1, (v(centre) - 1.15) / 0.4))) : pi - asin(max(-1, min(1, (v(centre) - 1.15) / 0.4)))))

.control
set num_threads=1
save v(q) v(tap)
let failures = 0
let taps = vector(3)
let taps[0] = 1
let taps[1] = 32
let taps[2] = 63
let aperture = vector(3)

let tap_position = 0
while tap_position < 3

  * SLICE AT THE TAP
  let tap_number = taps[tap_position]
  let below = (tap_number - 1) * segment_value
  if below < 1m
    let below = 1m
  end
  let above = (64 - tap_number) * segment_value
  alter rladder_below = below
  alter rladder_above = above
  op
  let tap_level = v(tap)
  set tap_level = "$&tap_level"
  setplot const
  destroy all
  alter vcentre dc = $tap_level

  * CROSSING TIME
  * Bisection on the time at which vin crosses the tap, for a rising and a falling crossing.
  * The crossing that leaves the decision at the edge on its midpoint is the aperture delay.
  let sum = 0
  let direction_value = 1
  repeat 2
    alter vdirection dc = direction_value
    let early = edge_time - 400p
    let late = edge_time + 400p
    repeat 12
      let middle = (early + late) / 2
      alter vcrossing dc = middle
      tran 5p $&tstop 0 $&tmax
      let time_end = time[length(time) - 1]
      let q_end = v(q)[length(time) - 1]
      set q_end = "$&q_end"
      set time_end = "$&time_end"
      setplot const
      destroy all
      if $time_end < tstop * 0.999
        let failures = failures + 1
      end
      let crossed = 0
      if $q_end > half_supply
        let crossed = 1
      end
      if direction_value < 0
        let crossed = 1 - crossed
      end
      if crossed
        let early = middle
      else
        let late = middle
      end
    end
    if early = edge_time - 400p | late = edge_time + 400p
      let failures = failures + 1
    end
    let sum = sum + (early + late) / 2 - edge_time
    let direction_value = -1
  end
  let aperture[tap_position] = sum / 2
  let tap_position = tap_position + 1
end

* REPORT
* The bow across the ladder is what distorts the converter, so the spread is the figure.
if failures > 0
  echo aperture bench: $&failures runs ended early or a crossing left the 800 ps window
else
  let aperture_1_ps = 1e12 * aperture[0]
  let aperture_32_ps = 1e12 * aperture[1]
  let aperture_63_ps = 1e12 * aperture[2]
  let aperture_spread_ps = 1e12 * (vecmax(aperture) - vecmin(aperture))
  echo aperture_1_ps = $&aperture_1_ps
  echo aperture_32_ps = $&aperture_32_ps
  echo aperture_63_ps = $&aperture_63_ps
  echo aperture_spread_ps = $&aperture_spread_ps
end
.endc
.end
