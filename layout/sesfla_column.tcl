# SLICE
set pitch 20.0
set slices 31
set slice_width 149.55
set vrefn_strap {0.71 61.2}
set vssa_strap {65.51 124.69}
set vdda_strap {141.05 149.05}
set lowpower_x 67.03
set ladder_x 76.03
set vbl_x 109.1
set vin_x 114.445
set vbp_x 122.295
set ck_x 134.515
set q_y 7.7

# BLOCK PORTS
# Signal ports are given by their x in the block's own um, supply straps by their x range.
set bias_width 65.2
set bias_height 16.8
set bias_lowpower 4.885
set bias_vbl 16.37
set bias_vbp 48.83
set bias_iref 29.42
set bias_vssa {0.5 3.5}
set bias_vdda {61.7 64.7}

set clkdrv_width 20.04
set clkdrv_height 27.15
set clkdrv_ck 9.97
set clkdrv_clk 6.13
set clkdrv_vssa {0.0 5.68}
set clkdrv_vdda {6.58 20.04}

# FLOORPLAN
# block_floor leaves room under the clock driver for the vdda pad at the bottom edge.
set block_floor 3.0
set channel 9.0
set top_band 10.0
set bias_x 9.0
set lowpower_drop_x 75.5
set out_dir build/layout

source layout/draw.tcl

set block_top [expr {$block_floor + max($bias_height, $clkdrv_height)}]
set column_y0 [expr {$block_top + $channel}]
set column_y1 [expr {$column_y0 + $slices * $pitch}]
set height [expr {$column_y1 + $top_band}]
set bias_y [expr {$block_top - $bias_height}]
set clkdrv_x [expr {$ck_x - $clkdrv_ck}]
set clkdrv_y [expr {$block_top - $clkdrv_height}]

if {$bias_x + $bias_width > $lowpower_drop_x - 1.0 || $clkdrv_x < $vbp_x + 1.0 \
        || $clkdrv_x + $clkdrv_width > $slice_width} {
    error "the bias generator or the clock driver no longer fits beside the straps that pass the band"
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Cuts of one via type spread evenly along x between x0 and x1, as many as the pitch allows.
proc via_row {type x0 x1 y size pitch} {
    set count [expr {max(1, int(($x1 - $x0 - $size) / $pitch) + 1)}]
    set start [expr {($x0 + $x1 - ($count - 1) * $pitch) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        $type [expr {$start + $i * $pitch}] $y
    }
}

# START
drc off
gds noduplicates true
gds read $out_dir/sesfla_slice.gds
gds read $out_dir/sesfla_bias.gds
gds read $out_dir/sesfla_clkdrv.gds
cellname create sesfla_column
load sesfla_column
snap internal
box 0 0 0 0

# BLOCKS
for {set k 1} {$k <= $slices} {incr k} {
    place sesfla_slice xslice$k 0 [expr {$column_y0 + ($k - 1) * $pitch}]
}
place sesfla_bias xbias $bias_x $bias_y
place sesfla_clkdrv xclock $clkdrv_x $clkdrv_y

# SEGMENT 32
# Drawn as in the slice, with its lower head on the tap strap of slice 31 and its upper
# head on the vrefp strap.
resistor xtop sky130_fd_pr__res_high_po_5p73 [expr {$ladder_x - 5.97}] [expr {$column_y1 + 1.5}] 2.2 2 0
set low_head [dict get $dev(xtop) near]
set high_head [dict get $dev(xtop) far]
foreach y [list $low_head $high_head] {
    rect m1 [expr {$ladder_x - 5.95}] [expr {$y - 0.9}] [expr {$ladder_x + 5.95}] [expr {$y + 0.9}]
    stack $ladder_x $y
}
rect m3 [expr {$ladder_x - 0.3}] $column_y1 [expr {$ladder_x + 0.3}] [expr {$low_head + 0.3}]
rect m3 [expr {$ladder_x - 0.3}] [expr {$high_head - 0.3}] [expr {$ladder_x + 0.3}] $height

# CHANNEL SIGNALS
# Bias lines and lowpower cross on second metal. lowpower leaves at the bottom edge right
# of the bias generator, and rises to slice 1 on second metal so that the ladder foot can
# cross it on third metal.
set vbp_track [expr {$block_top + 1.0}]
set vbl_track [expr {$block_top + 2.0}]
set lowpower_track [expr {$block_top + 3.0}]
foreach {net track to} [list vbp $vbp_track $vbp_x vbl $vbl_track $vbl_x \
        lowpower $lowpower_track $lowpower_drop_x] {
    set from [expr {$bias_x + [set bias_$net]}]
    vwire m3 $from $block_top $track 0.6
    via2 $from $track
    via2 $to $track
    hwire m2 $track $from $to 0.4
}
vwire m3 $vbl_x $vbl_track $column_y0 0.6
vwire m3 $vbp_x $vbp_track $column_y0 0.6
rect m3 [expr {$lowpower_x - 0.3}] [expr {$column_y0 - 0.6}] [expr {$lowpower_x + 0.3}] $column_y0
via2 $lowpower_x [expr {$column_y0 - 0.3}]
vwire m2 $lowpower_x [expr {$column_y0 - 0.3}] $lowpower_track
rect m3 [expr {$lowpower_drop_x - 0.3}] 0 [expr {$lowpower_drop_x + 0.3}] $lowpower_track

rect m3 [expr {$vin_x - 0.3}] 0 [expr {$vin_x + 0.3}] $column_y0
rect m3 [expr {$ck_x - 0.3}] $block_top [expr {$ck_x + 0.3}] $column_y0
set iref_x [expr {$bias_x + $bias_iref}]
set clk_x [expr {$clkdrv_x + $clkdrv_clk}]
rect m3 [expr {$iref_x - 0.3}] 0 [expr {$iref_x + 0.3}] [expr {$bias_y + 0.3}]
rect m3 [expr {$clk_x - 0.3}] 0 [expr {$clk_x + 0.3}] [expr {$clkdrv_y + 0.3}]

# LADDER FOOT
# Slice 1's rlo reaches a lip of the vrefn strap on a wide third metal band.
lassign $vrefn_strap vrefn_x0 vrefn_x1
set lip_y0 [expr {$column_y0 - 3.0}]
set foot_y0 [expr {$column_y0 - 2.9}]
set foot_y1 [expr {$column_y0 - 0.9}]
set foot_x0 [expr {$vrefn_x1 - 4.0}]
rect m4 $vrefn_x0 $lip_y0 $vrefn_x1 $column_y0
rect m3 $foot_x0 $foot_y0 [expr {$ladder_x + 0.3}] $foot_y1
rect m3 [expr {$ladder_x - 0.3}] $foot_y0 [expr {$ladder_x + 0.3}] $column_y0
for {set y [expr {$foot_y0 + 0.4}]} {$y < $foot_y1 - 0.3} {set y [expr {$y + 0.6}]} {
    via_row via3 [expr {$foot_x0 + 0.1}] [expr {$vrefn_x1 - 0.1}] $y 0.32 0.6
}
# Fourth metal keeps 1.2 um from the vrefn strap, which is the tap capacitors' bottom plate.
set vrefn_feed_x1 [expr {$bias_x - 0.8}]
rect m4 $vrefn_x0 0 $vrefn_feed_x1 $column_y0

# VSSA
# Block straps rise into a bar under the slice straps, and the feed drops from the bar to
# the bottom edge between the two blocks. The bar stays 1.2 um below the vrefn lip.
lassign $vssa_strap vssa_x0 vssa_x1
set bar_y0 [expr {$block_top + 2.9}]
set bar_y1 [expr {$lip_y0 - 1.2}]
set vssa_feed_x0 [expr {$lowpower_drop_x + 1.0}]
set vssa_feed_x1 [expr {$clkdrv_x - 1.0}]
set bar_x0 $vssa_x0
set bar_x1 $vssa_x1
foreach {x range} [list $bias_x $bias_vssa $clkdrv_x $clkdrv_vssa] {
    lassign $range x0 x1
    rect m4 [expr {$x + $x0}] $block_top [expr {$x + $x1}] $bar_y1
    set bar_x0 [expr {min($bar_x0, $x + $x0)}]
    set bar_x1 [expr {max($bar_x1, $x + $x1)}]
}
rect m4 $bar_x0 $bar_y0 $bar_x1 $bar_y1
rect m4 $vssa_x0 $bar_y0 $vssa_x1 $column_y0
rect m4 $vssa_feed_x0 0 $vssa_feed_x1 $bar_y0
rect m4 $vssa_feed_x0 $block_top [expr {$clkdrv_x + [lindex $clkdrv_vssa 1]}] $bar_y0

# VDDA
# The feed runs down on fifth metal from the slice strap, over the clock driver, to a
# fourth metal pad at the bottom edge. A fifth metal bar over the block tops takes the
# blocks' vdda straps to it. The feed stops 0.75 um under slice 1, so that it keeps the
# fifth metal spacing from any top plate there. The stubs stop 0.4 um under the vssa bar,
# the spacing of wide fourth metal, because the bias generator's stub lies under the
# slice's vssa strap where that strap meets the bar.
lassign $vdda_strap vdda_x0 vdda_x1
set stub_y1 [expr {$bar_y0 - 0.4}]
set drop_y [expr {$block_top + 1.45}]
set vdda_bar_x0 $vdda_x0
foreach {x range} [list $bias_x $bias_vdda $clkdrv_x $clkdrv_vdda] {
    lassign $range x0 x1
    rect m4 [expr {$x + $x0}] $block_top [expr {$x + $x1}] $stub_y1
    via_row via4 [expr {$x + $x0 + 0.19}] [expr {$x + $x1 - 0.19}] $drop_y 1.18 1.6
    set vdda_bar_x0 [expr {min($vdda_bar_x0, $x + $x0 - 0.5)}]
}
rect m5 $vdda_bar_x0 [expr {$block_top + 0.4}] $vdda_x1 [expr {$block_top + 2.5}]
rect m5 $vdda_x0 0 $vdda_x1 [expr {$column_y0 - 0.75}]
rect m4 $vdda_x0 [expr {$column_y0 - 3.0}] $vdda_x1 $column_y0
via_row via4 [expr {$vdda_x0 + 0.19}] [expr {$vdda_x1 - 0.19}] [expr {$column_y0 - 1.65}] 1.18 1.6
rect m4 $vdda_x0 0 $vdda_x1 2.4
via_row via4 [expr {$vdda_x0 + 0.19}] [expr {$vdda_x1 - 0.19}] 1.2 1.18 1.6

# TOP EDGE SUPPLIES
rect m4 $vssa_x0 $column_y1 $vssa_x1 $height
rect m4 $vdda_x0 $column_y1 $vdda_x1 $height

# PORTS
set edge 0.6
set labels [list \
    vin m3 [expr {$vin_x - 0.3}] 0 [expr {$vin_x + 0.3}] $edge \
    vrefp m3 [expr {$ladder_x - 0.3}] [expr {$height - $edge}] [expr {$ladder_x + 0.3}] $height \
    vrefn m4 $vrefn_x0 0 $vrefn_feed_x1 $edge \
    iref m3 [expr {$iref_x - 0.3}] 0 [expr {$iref_x + 0.3}] $edge \
    clk m3 [expr {$clk_x - 0.3}] 0 [expr {$clk_x + 0.3}] $edge \
    lowpower m3 [expr {$lowpower_drop_x - 0.3}] 0 [expr {$lowpower_drop_x + 0.3}] $edge]
for {set k 1} {$k <= $slices} {incr k} {
    set y [expr {$column_y0 + ($k - 1) * $pitch + $q_y}]
    lappend labels therm[expr {$k - 1}] m2 [expr {$slice_width - $edge}] [expr {$y - 0.15}] \
        $slice_width [expr {$y + 0.15}]
}
lappend labels vdda m4 $vdda_x0 0 $vdda_x1 $edge vssa m4 $vssa_feed_x0 0 $vssa_feed_x1 $edge
foreach {net layer x0 y0 x1 y1} $labels {
    rect $layer $x0 $y0 $x1 $y1
}
port_labels $labels

# WRITE
write_cell sesfla_column $slice_width $height $out_dir
