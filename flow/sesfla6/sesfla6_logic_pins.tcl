# SLICE PINS
# Each column has 32 positions of 20 um from the bottom edge. Slices 1 to 31 take the left
# column from the bottom, and slices 32 to 63 take the right column from the top, so that
# slice 32 sits at the top of the right column where the ladder turns. Each position holds
# the slice's q and then its six trim bits, least significant first.
set position_y0 5.0
set position_pitch 20.0
set pin_pitch 2.0
set right_x 99.88

proc place_slice_pins { slice x y pin_pitch } {
    set k [expr {$slice - 1}]
    place_pin -pin_name therm\[$k\] -layer met3 -location [list $x [expr {$y + $pin_pitch}]] -pin_size {0.8 0.3}
    for {set b 0} {$b < 6} {incr b} {
        set index [expr {6 * $k + $b}]
        place_pin -pin_name trim\[$index\] -layer met3 \
            -location [list $x [expr {$y + (2 + $b) * $pin_pitch}]] -pin_size {0.8 0.3}
    }
}

for {set slice 1} {$slice <= 31} {incr slice} {
    place_slice_pins $slice 0.4 [expr {$position_y0 + ($slice - 1) * $position_pitch}] $pin_pitch
}
for {set slice 32} {$slice <= 63} {incr slice} {
    place_slice_pins $slice $right_x [expr {$position_y0 + (63 - $slice) * $position_pitch}] $pin_pitch
}

# BOTTOM EDGE
# clk sits mid-edge, above the clock driver in the band between the columns. calen joins the
# control pins there, because it reaches both columns along that band.
place_pin -pin_name clk -layer met4 -location {50.14 0.5} -pin_size {0.3 1.0}
set_io_pin_constraint -pin_names {rst_n cal lowpower calen} -region bottom:20-45
set_io_pin_constraint -pin_names {ready code[*]} -region bottom:55-80
