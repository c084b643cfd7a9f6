# DRAWING HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc um {value} {
    return [grid $value]um
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc centred_box {x y size} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$size / 2.0}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} {
    centred_box $x $y 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred_box $x $y 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred_box $x $y 0.32
    sky130::via3_draw
}

proc via4 {x y} {
    centred_box $x $y 1.18
    sky130::via4_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# DEVICE PLACEMENT
# The generator stretches the finger pitch of a multi-finger device to 0.48 um when the
# gate is shorter than that allows, and then puts the gate contacts on alternate sides.
proc finger_step {l nf} {
    return [expr {$nf > 1 ? max($l + 0.29, 0.48) : $l + 0.29}]
}

# A MOS device is placed by the lower left corner of its diffusion. Its record holds the
# x of each source or drain stripe, the x of each gate, the diffusion's y range and the
# y of the gate pads.
proc mos {name type x y params} {
    global dev
    set p [sky130::${type}_defaults]
    dict set p guard 0
    foreach {key value} $params {
        dict set p $key $value
    }
    set w [dict get $p w]
    set l [dict get $p l]
    set nf [dict get $p nf]
    set topc [dict get $p topc]
    set botc [dict get $p botc]
    if {[string match *pfet* $type]} {
        set well 0.18
        set bottom 0.5
        set pad 0.32
    } else {
        set well 0.0
        set bottom [expr {$botc ? 0.44 : 0.13}]
        set pad 0.275
    }
    box [um [expr {$x - $well}]] [um [expr {$y - $bottom}]] \
        [um [expr {$x - $well}]] [um [expr {$y - $bottom}]]
    magic::gencell sky130::$type $name {*}$p
    set step [finger_step $l $nf]
    set stripes {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + 0.145 + $i * $step}]
        if {$i < $nf} {
            lappend gates [expr {$x + 0.145 + ($i + 0.5) * $step}]
        }
    }
    set dev($name) [dict create s $stripes g $gates y0 $y y1 [expr {$y + $w}] \
        top [expr {$y + $w + $pad}] bottom [expr {$y - $pad}] \
        x1 [expr {$x + $nf * $step + 0.29}] pad [expr {max($l - 0.04, 0.29) / 2.0}]]
}

proc s {name i} {
    global dev
    return [lindex [dict get $dev($name) s] $i]
}

proc g {name i} {
    global dev
    return [lindex [dict get $dev($name) g] $i]
}

proc d {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# The stripes of a multi-finger device that have the parity given: 0 for its sources, 1 for
# its drains.
proc stripes {name parity} {
    global dev
    set xs {}
    set i 0
    foreach x [dict get $dev($name) s] {
        if {$i % 2 == $parity} {
            lappend xs $x
        }
        incr i
    }
    return $xs
}

# A riser of first metal that starts at the centre of a gate pad, so that it does not
# reach down (or up) towards the source and drain stripes.
proc pad_riser {x from to {width 0.29}} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] $from [expr {$x + $half}] $to
}

# Joins the gate pads of one device (or a run of devices) on one side with a bar of
# the pads' own metal.
proc gate_bar {side first last} {
    set y [d $first $side]
    set x0 [expr {[lindex [dict get [set ::dev($first)] g] 0] - [d $first pad]}]
    set x1 [expr {[lindex [dict get [set ::dev($last)] g] end] + [d $last pad]}]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

# A poly resistor array is placed by the lower left corner of its poly. Stripes run
# along y unless turned, and the record holds the centre of each stripe and of each head.
proc resistor {name type x y length stripes turned} {
    global dev
    set p [sky130::${type}_defaults]
    dict set p guard 0
    dict set p l $length
    dict set p nx $stripes
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$p
    set width [dict get $p w]
    set total [expr {$length + 4.16}]
    if {$turned} {
        select cell $name
        clockwise 90
        move to [um $x] [um $y]
        select clear
    }
    set centres {}
    for {set i 0} {$i < $stripes} {incr i} {
        lappend centres [expr {($turned ? $y : $x) + $width / 2.0 + $i * ($width + 0.48)}]
    }
    set near [expr {($turned ? $x : $y) + 1.08}]
    set far [expr {($turned ? $x : $y) + $total - 1.08}]
    set dev($name) [dict create c $centres near $near far $far width $width total $total]
}

proc tie_heads {name first last end} {
    global dev
    set half [expr {[dict get $dev($name) width] / 2.0 - 0.05}]
    set a [lindex [dict get $dev($name) c] $first]
    set b [lindex [dict get $dev($name) c] $last]
    set centre [dict get $dev($name) $end]
    rect m1 [expr {$centre - 1.06}] [expr {min($a, $b) - $half}] \
        [expr {$centre + 1.06}] [expr {max($a, $b) + $half}]
}

# A MIM capacitor is placed by the lower left corner of its cap layer, and its record
# holds the cap layer's extent and the x extent of its bottom plate. The generator puts the
# bottom plate contact 3.2 um to the right of the cap layer, or to the left when flipped,
# and that contact's metal 5 reaches 0.405 um above and below it. The bottom plate reaches
# 0.4 um past the cap layer on the open side and 3.09 um on the contact side.
proc mim {name x y w l flipped} {
    global dev
    set p [sky130::sky130_fd_pr__cap_mim_m3_2_defaults]
    dict set p w $w
    dict set p l $l
    # The generator stops at 30 um a side unless told otherwise. The kit's model has no such limit.
    dict set p wmax [expr {max($w, [dict get $p wmax])}]
    dict set p lmax [expr {max($l, [dict get $p lmax])}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 $name {*}$p
    select cell $name
    if {$flipped} {
        sideways
    }
    move to [um [expr {$flipped ? $x - 3.2 : $x - 0.4}]] [um [expr {$y - 0.405}]]
    select clear
    # The generator's fixed bounding box would be written as a boundary shape inside
    # the slice, so it is dropped once the device is in place.
    cellname property [instance list celldef $name] FIXED_BBOX ""
    set near [expr {$flipped ? 3.09 : 0.4}]
    set far [expr {$flipped ? 0.4 : 3.09}]
    set dev($name) [dict create x0 $x x1 [expr {$x + $w}] y0 $y y1 [expr {$y + $l}] \
        plate_x0 [expr {$x - $near}] plate_x1 [expr {$x + $w + $far}]]
}

# Brings a top plate down to metal 3 beside its bottom plate: an arm of metal 5 from the
# plate's edge to a metal 4 island, via4 at y and via3 at via3_y.
proc plate_drop {edge x y via3_y} {
    set reach [expr {$x > $edge ? 0.8 : -0.8}]
    rect m5 [expr {$edge - $reach}] [expr {$y - 0.8}] [expr {$x + $reach}] [expr {$y + 0.8}]
    rect m4 [expr {$x - 0.59}] [expr {min($y - 0.59, $via3_y - 0.165)}] \
        [expr {$x + 0.59}] [expr {max($y + 0.59, $via3_y + 0.165)}]
    via4 $x $y
    via3 $x $via3_y
}

# Stacks from second metal, or from a first metal rail, up to a metal 4 strap above. The
# metal 3 pad is painted first so that it meets the minimum area without painting over the
# vias.
proc supply_stack {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
    via3 $x $y
}

proc rail_stack {x y} {
    supply_stack $x $y
    via1 $x $y
}

# SUPPLY RAILS AND TAPS
# Strips run along x and columns along y, 0.18 um wide.
proc ptap_strip {x0 x1 y} {
    box [um $x0] [um [expr {$y - 0.09}]] [um $x1] [um [expr {$y + 0.09}]]
    sky130::subconn_draw
    paint mcon
}

proc ptap_column {x y0 y1} {
    box [um [expr {$x - 0.09}]] [um $y0] [um [expr {$x + 0.09}]] [um $y1]
    sky130::subconn_draw
    paint mcon
}

# The n tap's local interconnect and implant reach past the box at its two ends.
proc ntap_box {ends} {
    paint nsc
    pushbox
    foreach side $ends { box grow $side 0.08um }
    paint li
    foreach side $ends { box grow $side 0.04um }
    paint nsd
    popbox
    paint mcon
}

proc ntap_strip {x0 x1 y} {
    box [um $x0] [um [expr {$y - 0.09}]] [um $x1] [um [expr {$y + 0.09}]]
    ntap_box {e w}
}

proc ntap_column {x y0 y1} {
    box [um [expr {$x - 0.09}]] [um $y0] [um [expr {$x + 0.09}]] [um $y1]
    ntap_box {n s}
}

# PORTS
# Labels each port on its metal in the order given, which sets its port index, and prints
# where it sits.
proc port_labels {labels} {
    set index 1
    foreach {net layer x0 y0 x1 y1} $labels {
        box [um $x0] [um $y0] [um $x1] [um $y1]
        label $net c $layer
        port make $index
        puts "port $net: $layer x [grid $x0] to [grid $x1], y [grid $y0] to [grid $y1]"
        incr index
    }
}

proc port_array {array order} {
    upvar 1 $array labels
    set ports {}
    foreach net $order {
        lappend ports $net {*}$labels($net)
    }
    port_labels $ports
}

# WRITE
proc write_cell {name width height folder} {
    puts "$name: [grid $width] x [grid $height] um"
    file mkdir $folder
    gds write $folder/$name.gds
    quit -noprompt
}
