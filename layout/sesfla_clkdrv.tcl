# SIZES
# Total width and fingers of each stage's nfet and pfet. At l = 0.15 the generator contacts
# each finger's gate at one end only, so fingers stay near 4 um to keep the poly short. That
# moves the devices of 7 um and wider out of their schematic model bin into the 3 to 5 um one.
set l 0.15
set sizes {
    1 {0.8 1 2 1}
    2 {3 1 8 2}
    3 {9 2 26 8}
    4 {32 8 96 24}
}

# CELL
# Gate bars keep clear of the source and drain bars, and second metal meets each stripe
# only near the end that faces its bar, so that the stage outputs see little wiring
# capacitance.
set bar_offset 0.6
set source_bar_h 0.6
set drain_bar_h 1.0
set bar_space 0.25
set stripe_contact 1.2
set out_dir build/layout

source layout/draw.tcl

proc span {nf} {
    return [expr {$nf * [finger_step $::l $nf] + 0.29}]
}

# A via1 column on a source or drain stripe, without the extra first metal that via1_draw
# adds at the sides, which would close the 0.48 um stripe pitch.
proc stripe_via {x y0 y1} {
    box [um [expr {$x - 0.13}]] [um [expr {$y0 + 0.05}]] [um [expr {$x + 0.13}]] [um [expr {$y1 - 0.05}]]
    paint via1
}

# START
drc off
cellname create sesfla_clkdrv
load sesfla_clkdrv
snap internal
box 0 0 0 0

# COLUMNS
# nfets on the left and pfets on the right of one well edge. The gap between them carries
# the first metal spine that joins each stage's gate bars and takes its input from below.
set widest_n 0
set widest_p 0
foreach {stage size} $sizes {
    lassign $size wn nfn wp nfp
    set widest_n [expr {max($widest_n, [span $nfn])}]
    set widest_p [expr {max($widest_p, [span $nfp])}]
}
set ptap_x 0.5
set n_x1 [expr {$ptap_x + 0.9 + $widest_n}]
set spine_x [expr {$n_x1 + 0.6}]
set p_x0 [expr {$spine_x + 0.6}]
set ntap_x [expr {$p_x0 + $widest_p + 0.9}]
set cell_x1 [expr {$ntap_x + 0.6}]

# STAGES
# One row a stage, from stage 1 at the bottom to the last stage at the top. Sources run
# down on second metal to a bar under the row, drains up to a bar over it.
set y0 [expr {0.3 + $source_bar_h + $bar_offset}]
set previous_landing ""
foreach {stage size} $sizes {
    lassign $size wn nfn wp nfp
    set n xstage${stage}_n
    set p xstage${stage}_p
    mos $n sky130_fd_pr__nfet_01v8 [expr {$n_x1 - [span $nfn]}] $y0 \
        [list w [expr {double($wn) / $nfn}] l $l nf $nfn topc 1 botc 1]
    mos $p sky130_fd_pr__pfet_01v8 $p_x0 $y0 \
        [list w [expr {double($wp) / $nfp}] l $l nf $nfp topc 1 botc 1]
    set y1 [expr {max([d $n y1], [d $p y1])}]

    # stripes
    # A single-finger nfet has its drain on the right and a single-finger pfet on the left,
    # so that both drains face the spine.
    set sources($n) [stripes $n 0]
    set drains($n) [stripes $n 1]
    set sources($p) [stripes $p [expr {$nfp == 1}]]
    set drains($p) [stripes $p [expr {$nfp != 1}]]

    set source_y1 [expr {$y0 - $bar_offset}]
    set source_y0 [expr {$source_y1 - $source_bar_h}]
    set drain_y0 [expr {$y1 + $bar_offset}]
    set drain_y1 [expr {$drain_y0 + $drain_bar_h}]
    foreach name [list $n $p] {
        set reach [expr {min([d $name y1] - [d $name y0], $stripe_contact)}]
        set contact_y1 [expr {[d $name y0] + $reach}]
        set contact_y0 [expr {[d $name y1] - $reach}]
        foreach x $sources($name) {
            rect m2 [expr {$x - 0.13}] $source_y0 [expr {$x + 0.13}] $contact_y1
            stripe_via $x [d $name y0] $contact_y1
        }
        foreach x $drains($name) {
            rect m2 [expr {$x - 0.13}] $contact_y0 [expr {$x + 0.13}] $drain_y1
            stripe_via $x $contact_y0 [d $name y1]
        }
    }

    # source bars, joined to the tap columns
    set vssa_x1 [expr {[lindex $sources($n) end] + 0.13}]
    set vdda_x0 [expr {[lindex $sources($p) 0] - 0.13}]
    rect m2 [expr {$ptap_x - 0.25}] $source_y0 $vssa_x1 $source_y1
    rect m2 $vdda_x0 $source_y0 [expr {$ntap_x + 0.25}] $source_y1
    set source_y [expr {($source_y0 + $source_y1) / 2.0}]
    foreach x [concat $ptap_x $sources($n) $sources($p) $ntap_x] {
        supply_stack $x $source_y
    }
    via1 $ptap_x $source_y
    via1 $ntap_x $source_y

    # drain bar
    set drain_bar($stage) [list [expr {[lindex $drains($n) 0] - 0.13}] $drain_y0 \
        [expr {[lindex $drains($p) end] + 0.13}] $drain_y1]
    rect m2 {*}$drain_bar($stage)

    # gate bars and spine
    foreach name [list $n $p] {
        set x0 [expr {min([g $name 0] - [d $name pad], $spine_x)}]
        set x1 [expr {max([g $name end] + [d $name pad], $spine_x)}]
        rect m1 $x0 [expr {[d $name y0] - 0.45}] $x1 [expr {[d $name bottom] + 0.115}]
        rect m1 $x0 [expr {[d $name top] - 0.115}] $x1 [expr {[d $name y1] + 0.45}]
    }
    if {$previous_landing eq ""} {
        set landing 0.6
        stack $spine_x $landing
        set clk_landing $landing
    } else {
        set landing $previous_landing
        via1 $spine_x $landing
    }
    rect m1 [expr {$spine_x - 0.2}] [expr {$landing - 0.13}] [expr {$spine_x + 0.2}] [expr {$y1 + 0.45}]
    set previous_landing [expr {($drain_y0 + $drain_y1) / 2.0}]

    set row_top($stage) $y1
    set y0 [expr {$drain_y1 + $bar_space + $source_bar_h + $bar_offset}]
}

lassign $drain_bar(4) ck_x0 ck_y0 ck_x1 ck_y1
set cell_y1 [expr {$ck_y1 + 0.4}]

# CK OUTPUT
# The drain bar of the last stage meets the port through a via2 array at its middle.
set ck_x [expr {($ck_x0 + $ck_x1) / 2.0}]
set ck_y [expr {($ck_y0 + $ck_y1) / 2.0}]
box [um [expr {$ck_x - 1.1}]] [um [expr {$ck_y - 0.35}]] [um [expr {$ck_x + 1.1}]] [um [expr {$ck_y + 0.35}]]
sky130::via2_draw
rect m3 [expr {$ck_x - 1.2}] $ck_y0 [expr {$ck_x + 1.2}] $cell_y1

# CLK INPUT
rect m3 [expr {$spine_x - 0.3}] 0 [expr {$spine_x + 0.3}] [expr {$clk_landing + 0.2}]

# TAPS AND WELL
set tap_y0 0.6
set tap_y1 $row_top(4)
ptap_column $ptap_x $tap_y0 $tap_y1
ntap_column $ntap_x $tap_y0 $tap_y1
foreach x [list $ptap_x $ntap_x] {
    rect m1 [expr {$x - 0.25}] [expr {$tap_y0 - 0.1}] [expr {$x + 0.25}] [expr {$tap_y1 + 0.1}]
}
rect nwell $spine_x [expr {$tap_y0 - 0.35}] [expr {$ntap_x + 0.35}] [expr {$tap_y1 + 0.6}]

# SUPPLY STRAPS
set vssa_strap_x1 [expr {$spine_x - 0.45}]
set vdda_strap_x0 [expr {$spine_x + 0.45}]
rect m4 0 0 $vssa_strap_x1 $cell_y1
rect m4 $vdda_strap_x0 0 $cell_x1 $cell_y1

# PORTS
set top_band [expr {$cell_y1 - 0.6}]
set labels(clk) [list m3 [expr {$spine_x - 0.3}] 0 [expr {$spine_x + 0.3}] 0.6]
set labels(ck) [list m3 [expr {$ck_x - 1.2}] $top_band [expr {$ck_x + 1.2}] $cell_y1]
set labels(vdda) [list m4 $vdda_strap_x0 $top_band $cell_x1 $cell_y1]
set labels(vssa) [list m4 0 $top_band $vssa_strap_x1 $cell_y1]
port_array labels {clk ck vdda vssa}

# WRITE
write_cell sesfla_clkdrv $cell_x1 $cell_y1 $out_dir
