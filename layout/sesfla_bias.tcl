# SIZES
set reference_w 2
set reference_l 2
set mirror_w 4
set mirror_l 2
set preamp_w 8
set latch_w 2
set diode_l 0.5
set switch_w 40
set switch_l 0.15
set switch_nf 10

# CELL
set gap 0.6
set row_gap 1.5
set supply_strap_w 3.0
set strap_margin 0.5
set out_dir build/layout

source layout/draw.tcl

# START
drc off
cellname create sesfla_bias
load sesfla_bias
snap internal
box 0 0 0 0

# vssa runs along the bottom and vdda along the top at the slice's own offsets, so that
# slice 1 sits on this cell as one slice sits on another. Every nfet row ends at the same
# height, so that all their gate bars share one y.
set vssa_y 0.4
set nfet_y1 9.2
set mirror_y0 11.6
set mirror_y1 [expr {$mirror_y0 + $mirror_w}]
set vdda_y [expr {$mirror_y1 + 0.8}]
set height [expr {$vdda_y + 0.4}]
set gate_y [expr {$nfet_y1 + 0.275}]
set lowpower_y 10.3

# Tracks on second metal over the diffusions
set upper_track_y [expr {$nfet_y1 - 0.6}]
set lower_track_y [expr {$nfet_y1 - 1.4}]
set pgate_y [expr {$mirror_y0 + 0.8}]
set mirror_vbp_y [expr {$mirror_y0 + 2.0}]
set mirror_vbl_y [expr {$mirror_y0 + 3.2}]

# ROWS
# A row is a list of units, each on its own diffusion at one pitch, with the source on the
# left stripe and the drain on the right stripe. Edge is the diffusion's edge on the side
# of the gate pads: the top of an nfet and the bottom of a pfet.
proc row {prefix type x edge w l roles} {
    global gap
    set names {}
    set i 0
    foreach role $roles {
        set name ${prefix}_${role}_$i
        if {[string match *pfet* $type]} {
            mos $name $type $x $edge [list w $w l $l nf 1 topc 0 botc 1]
        } else {
            mos $name $type $x [expr {$edge - $w}] [list w $w l $l nf 1 topc 1 botc 0]
        }
        lappend names $name
        set x [expr {[d $name x1] + $gap}]
        incr i
    }
    return $names
}

# Ties a dummy's gate, source and drain to the rail at rail_y. The gate pad joins the
# outer stripe on the side of the pads.
proc tie_dummy {name outer side rail_y} {
    set x [s $name $outer]
    set gate [g $name 0]
    set pad [d $name $side]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[d $name y1] - 0.3}] [expr {$x + 0.115}] [expr {$pad + 0.115}]
        set far [d $name y0]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$pad - 0.115}] [expr {$x + 0.115}] [expr {[d $name y0] + 0.3}]
        set far [d $name y1]
    }
    rect m1 [expr {min($x, $gate) - 0.115}] [expr {$pad - 0.115}] \
        [expr {max($x, $gate) + 0.115}] [expr {$pad + 0.115}]
    foreach i {0 1} {
        vwire m1 [s $name $i] $rail_y $far 0.23
    }
}

proc to_rail {name stripe rail_y} {
    set far [expr {$rail_y < [d $name y0] ? [d $name y0] : [d $name y1]}]
    vwire m1 [s $name $stripe] $rail_y $far 0.23
}

proc units {names role} {
    return [lsearch -all -inline $names *_${role}_*]
}

# SWITCHES
# Magic's generator interleaves the gate contacts of a multi-finger device shorter than
# 0.26 um, top and bottom, so a switch has gate pads on both sides.
proc switch_device {name x} {
    global dev nfet_y1 switch_w switch_l switch_nf
    set wf [expr {double($switch_w) / $switch_nf}]
    mos $name sky130_fd_pr__nfet_01v8 $x [expr {$nfet_y1 - $wf}] \
        [list w $wf l $switch_l nf $switch_nf topc 1 botc 1]
    dict set dev($name) x0 $x
}

# Both gate bars meet on first metal at the outer end, and the sources reach vssa on
# second metal there, since every stripe has gate pads above and below it.
proc wire_switch {name outer} {
    global vssa_y
    gate_bar top $name $name
    gate_bar bottom $name $name
    if {$outer eq "left"} {
        set x [expr {[d $name x0] - 0.3}]
        set inner_end [expr {[g $name 0] - [d $name pad]}]
    } else {
        set x [expr {[d $name x1] + 0.3}]
        set inner_end [expr {[g $name end] + [d $name pad]}]
    }
    foreach side {top bottom} {
        hwire m1 [d $name $side] $x $inner_end 0.23
    }
    vwire m1 $x [d $name bottom] [d $name top] 0.23

    set source_y [expr {[d $name y0] + 0.5}]
    set sources [stripes $name 0]
    foreach stripe $sources {
        via1 $stripe $source_y
    }
    hwire m2 $source_y $x [lindex $sources [expr {$outer eq "left" ? "end" : 0}]]
    vwire m2 $x $source_y $vssa_y
    via1 $x $vssa_y
}

# NFET ROWS
# From the left: the vbl switch, the vbl diodes, the reference diodes with their copy, the
# vbp diodes and the vbp switch. The reference row is D R R C R R D, the copy at its
# centre. Each line's diode stands among its three switched units, D E E M E D for vbl and
# its mirror image for vbp, so that the two rows sit symmetric about the reference.
set x0 [expr {$strap_margin + $supply_strap_w + 1.0}]
set reference_pitch [expr {$reference_l + 0.58 + $gap}]

switch_device xlatch_switch $x0
set latch_names [row xlatch sky130_fd_pr__nfet_01v8 [expr {[d xlatch_switch x1] + 1.2}] $nfet_y1 \
    $latch_w $diode_l {dummy extra extra diode extra dummy}]
set reference_x0 [expr {[d [lindex $latch_names end] x1] + $row_gap}]
set reference_names [row xreference sky130_fd_pr__nfet_01v8 $reference_x0 $nfet_y1 \
    $reference_w $reference_l {dummy unit unit copy unit unit dummy}]
set preamp_names [row xpreamp sky130_fd_pr__nfet_01v8 \
    [expr {[d [lindex $reference_names end] x1] + $row_gap}] $nfet_y1 \
    $preamp_w $diode_l {dummy extra diode extra extra dummy}]
switch_device xpreamp_switch [expr {[d [lindex $preamp_names end] x1] + 1.2}]

# PFET MIRROR
# D P L P L X L P L P D: the diode X sits over the copy, and the four vbp sources P and the
# four vbl sources L share its centre.
set copy [units $reference_names copy]
set mirror_x0 [expr {[s $copy 0] - 0.145 - 5 * $reference_pitch}]
set mirror_names [row xmirror sky130_fd_pr__pfet_01v8_lvt $mirror_x0 $mirror_y0 \
    $mirror_w $mirror_l {dummy vbp vbl vbp vbl diode vbl vbp vbl vbp dummy}]

# DUMMIES
foreach names [list $latch_names $reference_names $preamp_names] {
    tie_dummy [lindex $names 0] 0 top $vssa_y
    tie_dummy [lindex $names end] 1 top $vssa_y
}
tie_dummy [lindex $mirror_names 0] 0 bottom $vdda_y
tie_dummy [lindex $mirror_names end] 1 bottom $vdda_y

# GATE BARS
foreach names [list $latch_names $reference_names $preamp_names] {
    gate_bar top [lindex $names 1] [lindex $names end-1]
}
gate_bar bottom [lindex $mirror_names 1] [lindex $mirror_names end-1]

# SOURCES
foreach name [concat [units $reference_names unit] [units $reference_names copy] \
    [units $latch_names diode] [units $preamp_names diode]] {
    to_rail $name 0 $vssa_y
}
wire_switch xlatch_switch left
wire_switch xpreamp_switch right
foreach name [lrange $mirror_names 1 end-1] {
    to_rail $name 0 $vdda_y
}

# REFERENCE ROW
# iref joins the unit drains and the gate bar, and leaves on metal 3 at the bottom edge.
set units_ref [units $reference_names unit]
foreach name $units_ref {
    via1 [s $name 1] $upper_track_y
}
hwire m2 $upper_track_y [s [lindex $units_ref 0] 1] [s [lindex $units_ref end] 1]
set iref_x [g [lindex $units_ref 1] 0]
stack $iref_x $gate_y
via2 $iref_x $upper_track_y
rect m3 [expr {$iref_x - 0.3}] 0 [expr {$iref_x + 0.3}] [expr {$gate_y + 0.3}]

# pgate from the copy's drain up to the pfet diode and the mirror's gate bar
set diode [units $mirror_names diode]
set pgate_x [g $copy 0]
via1 [s $copy 1] $lower_track_y
hwire m2 $lower_track_y $pgate_x [s $copy 1]
via2 $pgate_x $lower_track_y
vwire m3 $pgate_x $lower_track_y $pgate_y
stack $pgate_x [d $diode bottom]
via1 [s $diode 1] $pgate_y
hwire m2 $pgate_y $pgate_x [s $diode 1]
via2 $pgate_x $pgate_y

# LINE DIODES
# Each line rises on metal 3 from its diode's gate: it picks up the drains of its row, the
# gate bar and the drains of its four pfet sources, and ends at the top edge.
proc line_row {names switch track_y switched_y mirror_role mirror_y} {
    global gate_y height mirror_names
    set active [lrange $names 1 end-1]
    foreach name $active {
        via1 [s $name 1] $track_y
    }
    set x [g [units $names diode] 0]
    # The track is as wide as the via pads, because the riser's via2 sits between two drain
    # vias and would leave notches under 0.14 um in a narrower track.
    hwire m2 $track_y [s [lindex $active 0] 1] [s [lindex $active end] 1] 0.4
    via2 $x $track_y
    stack $x $gate_y
    set sources [units $mirror_names $mirror_role]
    foreach name $sources {
        via1 [s $name 1] $mirror_y
    }
    hwire m2 $mirror_y [expr {min($x, [s [lindex $sources 0] 1])}] \
        [expr {max($x, [s [lindex $sources end] 1])}]
    via2 $x $mirror_y
    rect m3 [expr {$x - 0.3}] [expr {$track_y - 0.3}] [expr {$x + 0.3}] $height

    # switched sources to the switch's drain
    set extras [units $names extra]
    set ends [stripes $switch 1]
    foreach name $extras {
        lappend ends [s $name 0]
    }
    foreach end $ends {
        via1 $end $switched_y
    }
    hwire m2 $switched_y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    return $x
}
set vbl_x [line_row $latch_names xlatch_switch $upper_track_y $lower_track_y vbl $mirror_vbl_y]
set vbp_x [line_row $preamp_names xpreamp_switch $upper_track_y $lower_track_y vbp $mirror_vbp_y]

# LOWPOWER
# The two switch gates meet on second metal under the well, and lowpower rises on metal 3
# beside the vbl switch.
set lowpower_x [g xlatch_switch 0]
foreach name {xlatch_switch xpreamp_switch} {
    set x [g $name 0]
    via1 $x $gate_y
    vwire m2 $x $gate_y $lowpower_y
}
hwire m2 $lowpower_y $lowpower_x [g xpreamp_switch 0]
via2 $lowpower_x $lowpower_y
rect m3 [expr {$lowpower_x - 0.3}] [expr {$lowpower_y - 0.3}] [expr {$lowpower_x + 0.3}] $height

# WELL AND RAILS
set cell_x1 [expr {[d xpreamp_switch x1] + 1.0 + $supply_strap_w + $strap_margin}]
set well_x0 [expr {$mirror_x0 - 0.8}]
set well_x1 [expr {[d [lindex $mirror_names end] x1] + 0.8}]
rect nwell $well_x0 [expr {$mirror_y0 - 0.9}] $well_x1 [expr {$height - 0.05}]
ntap_strip [expr {$well_x0 + 0.4}] [expr {$well_x1 - 0.4}] [expr {$height - 0.415}]
rect m1 0 [expr {$vssa_y - 0.25}] $cell_x1 [expr {$vssa_y + 0.25}]
rect m1 0 [expr {$vdda_y - 0.25}] $cell_x1 [expr {$vdda_y + 0.25}]
ptap_strip 0.3 [expr {$cell_x1 - 0.3}] $vssa_y

# SUPPLY STRAPS
# vssa on metal 4 at the left end and vdda at the right end, both through the full height.
set vssa_strap_x0 $strap_margin
set vssa_strap_x1 [expr {$vssa_strap_x0 + $supply_strap_w}]
set vdda_strap_x1 [expr {$cell_x1 - $strap_margin}]
set vdda_strap_x0 [expr {$vdda_strap_x1 - $supply_strap_w}]
rect m4 $vssa_strap_x0 0 $vssa_strap_x1 $height
rect m4 $vdda_strap_x0 0 $vdda_strap_x1 $height
for {set x [expr {$vssa_strap_x0 + 0.5}]} {$x < $vssa_strap_x1 - 0.4} {set x [expr {$x + 1.0}]} {
    rail_stack $x $vssa_y
}
for {set x [expr {$vdda_strap_x0 + 0.5}]} {$x < $vdda_strap_x1 - 0.4} {set x [expr {$x + 1.0}]} {
    rail_stack $x $vdda_y
}

# PORTS
set top_band [expr {$height - 0.6}]
set labels(iref) [list m3 [expr {$iref_x - 0.3}] 0 [expr {$iref_x + 0.3}] 0.6]
foreach {net x} [list lowpower $lowpower_x vbp $vbp_x vbl $vbl_x] {
    set labels($net) [list m3 [expr {$x - 0.3}] $top_band [expr {$x + 0.3}] $height]
}
set labels(vdda) [list m4 $vdda_strap_x0 $top_band $vdda_strap_x1 $height]
set labels(vssa) [list m4 $vssa_strap_x0 $top_band $vssa_strap_x1 $height]
port_array labels {iref lowpower vbp vbl vdda vssa}

# WRITE
write_cell sesfla_bias $cell_x1 $height $out_dir
