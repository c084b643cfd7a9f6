# SIZES
set pair_w 28
set pair_l 0.35
set pair_nf 4
set tail_w 60
set tail_l 0.5
set tail_nf 8
set load_l 16
set latch_in_w 4
set latch_in_l 0.3
set vbl_cap_w 38.5
set vbp_cap_w 9.6
set tap_cap_w 57
set cap_l 17.5

# CELL
set pitch 20.0
set supply_strap_w 8.0
set out_dir build/layout

if {$pair_nf % 4 != 0} {
    error "pair_nf must be a multiple of 4 for the ABBA pattern of two-finger units"
}
if {double($pair_w) / $pair_nf < 3.0 || $latch_in_w / 2.0 < 2.0} {
    error "pair fingers under 3 um or latch input fingers under 2 um leave no room for the tracks"
}

source layout/draw.tcl

# START
# The kit's via and tap helpers read the box in internal units, so the script keeps
# Magic's default units and gives every coordinate with a um suffix. Snapping to the
# internal grid keeps 5 nm coordinates from being rounded to lambda.
drc off
cellname create sesfla_slice
load sesfla_slice
snap internal
box 0 0 0 0

set vssa_y 0.4
set vdda_y 19.6

# The tap capacitor takes the left end of the slice, and the devices start to its right.
# The 4 um between its cap layer and the vbl capacitor's contact holds the tap drop, whose
# metal 5 arm keeps 1.6 um from that contact.
set tap_cap_x0 3.8
set origin_x [expr {$tap_cap_x0 + $tap_cap_w + 4.0}]

# SHORTING SWITCHES
set short_y 4.2
mos xshort_n sky130_fd_pr__pfet_01v8 [expr {$origin_x + 1.2}] $short_y {w 4 l 0.15 nf 1 topc 0 botc 1}
mos xshort_p sky130_fd_pr__pfet_01v8 [expr {[d xshort_n x1] + 0.6}] $short_y {w 4 l 0.15 nf 1 topc 0 botc 1}
set well_a_x1 [expr {[d xshort_p x1] + 0.6}]
rect nwell [expr {$origin_x + 0.6}] 3.3 $well_a_x1 9.9
ntap_strip [expr {$origin_x + 1.0}] [expr {$well_a_x1 - 0.4}] 9.2
rect m1 [expr {$origin_x + 0.9}] 9.035 [expr {$well_a_x1 - 0.3}] 9.365
foreach name {xshort_n xshort_p} {
    vwire m1 [s $name 0] [d $name y1] $vdda_y 0.23
}
gate_bar bottom xshort_n xshort_p
set lowpower_x [expr {([g xshort_n 0] + [g xshort_p 0]) / 2.0}]
stack $lowpower_x [d xshort_n bottom]

# LOADS
# Ten stripes across the cell: dummy, A B B A A B B A, dummy. A is the vin side and ends
# in preamp_n, B ends in preamp_p. Each side is four units in series that turn at the
# heads, so both chains start at vdda and end at the preamplifier on the right.
# The ladder segment sits left of the loads, so that the loads' output heads face the
# pair and the preamplifier outputs stay short.
set ladder_x0 [expr {$well_a_x1 + 1.4}]
set ladder_x1 [expr {$ladder_x0 + 11.94}]
set load_x0 [expr {$ladder_x1 + 1.4}]
# Poly resistors keep 0.48 um from any diffusion, the substrate tap strip included.
resistor xload sky130_fd_pr__res_high_po_1p41 $load_x0 1.0 $load_l 10 1
set load_x1 [expr {$load_x0 + [dict get $dev(xload) total]}]
proc ly {i} { return [lindex [dict get $::dev(xload) c] $i] }
set left [dict get $dev(xload) near]
set right [dict get $dev(xload) far]

# left heads
tie_heads xload 0 0 near
rect m1 [expr {$left - 1.06}] $vssa_y [expr {$left + 1.06}] [ly 0]
via1 $left [ly 1]
via1 $left [ly 4]
vwire m2 $left [ly 1] [ly 4]
tie_heads xload 2 3 near
tie_heads xload 6 7 near
via1 $left [ly 5]
via1 $left [ly 8]
vwire m2 $left [ly 5] [ly 8]
tie_heads xload 9 9 near
rect m1 [expr {$left - 1.06}] [ly 9] [expr {$left + 1.06}] $vdda_y

# right heads
tie_heads xload 0 0 far
rect m1 [expr {$right - 1.06}] $vssa_y [expr {$right + 1.06}] [ly 0]
tie_heads xload 4 5 far
via1 $right [ly 3]
via1 $right [ly 6]
vwire m2 $right [ly 3] [ly 6]
tie_heads xload 7 9 far
rect m1 [expr {$right - 1.06}] [ly 9] [expr {$right + 1.06}] $vdda_y

# mid nodes to the switches
hwire m1 [expr {([ly 2] + [ly 3]) / 2.0}] [s xshort_p 1] $left
set mid_n_y [expr {$short_y + 3.4}]
hwire m2 $mid_n_y [s xshort_n 1] $left
via1 [s xshort_n 1] $mid_n_y

# DECOUPLING
# The bias capacitors take their bottom plate from vssa. The vbl capacitor is flipped so
# that its top plate and the vbp capacitor's face each other across a gap that carries the
# vssa and vbl straps and the vbp drop. Top plates keep 0.85 um from the top and bottom
# edges, so that the metal 5 of abutting slices stays apart. Bottom plates run to both
# edges instead, and abutting slices join them into the column's vssa and vrefn straps.
set cap_y0 [expr {($pitch - $cap_l) / 2.0}]
set plate_y0 [expr {$cap_y0 - 0.4}]
set plate_y1 [expr {$cap_y0 + $cap_l + 0.4}]
set gap_x0 [expr {max($origin_x + 0.6 + 3.2 + $vbl_cap_w, $load_x1 + 1.4)}]
mim xdecap_vbl [expr {$gap_x0 - $vbl_cap_w}] $cap_y0 $vbl_cap_w $cap_l 1
mim xdecap_vbp [expr {$gap_x0 + 4.9}] $cap_y0 $vbp_cap_w $cap_l 0
set vssa_x [expr {$gap_x0 + 0.7}]
set vbl_x [expr {$gap_x0 + 2.0}]
set vbp_drop_x [expr {$gap_x0 + 2.9}]
set vbp_track_y 7.2

# tap capacitor, flipped so that its top plate faces the switches
# The drop's metal 4 island keeps 1.34 um from the cap layer, which Magic asks of metal 4
# on another net beside a MIM.
mim xdecap_tap $tap_cap_x0 $cap_y0 $tap_cap_w $cap_l 1
set tap_island_x [expr {[d xdecap_tap x1] + 2.0}]

# bottom plates to the vssa strap
rect m4 [d xdecap_vbl plate_x0] 0 [d xdecap_vbl plate_x1] $pitch
rect m4 [d xdecap_vbp plate_x0] 0 [d xdecap_vbp plate_x1] $pitch
rect m4 [expr {$gap_x0 + 0.3}] 0 [expr {$gap_x0 + 1.0}] $pitch
rect m4 [expr {$gap_x0 + 0.3}] 0 [expr {[d xdecap_vbp x0] - 0.3}] [expr {$plate_y0 + 1.0}]
for {set y 2.0} {$y < $plate_y1 - 0.5} {set y [expr {$y + 2.0}]} {
    via3 $vssa_x $y
}

# vrefn strap
rect m4 [d xdecap_tap plate_x0] 0 [d xdecap_tap plate_x1] $pitch

# top plates
plate_drop [d xdecap_vbl x1] $vbl_x 14.0 13.0
plate_drop [d xdecap_vbp x0] $vbp_drop_x 5.0 6.0
vwire m3 $vbp_drop_x 6.0 $vbp_track_y
via2 $vbp_drop_x $vbp_track_y

# PREAMPLIFIER PAIR
# Two-finger units in ABBA order share their outer (source) stripes, with a one-finger
# dummy at each end. A dummy's gate and outer side sit on vssa, so that it adds no gate
# or junction capacitance to preamp_source.
set pair_wf [expr {double($pair_w) / $pair_nf}]
set pair_y1 15.4
set pair_y0 [expr {$pair_y1 - $pair_wf}]
set pair_step [expr {$pair_l + 0.29}]
set units $pair_nf

set pair_x0 [expr {$gap_x0 + 4.0}]

mos xpair_dummy_l sky130_fd_pr__nfet_01v8_lvt $pair_x0 $pair_y0 \
    [list w $pair_wf l $pair_l nf 1 topc 1 botc 0]
set pair_names {}
for {set u 0} {$u < $units} {incr u} {
    set side [expr {($u % 4 == 0 || $u % 4 == 3) ? "in" : "tap"}]
    set name xpair_${side}_$u
    set x [expr {$pair_x0 + (1 + 2 * $u) * $pair_step}]
    if {$side eq "in"} {
        mos $name sky130_fd_pr__nfet_01v8_lvt $x $pair_y0 \
            [list w $pair_wf l $pair_l nf 2 topc 0 botc 1]
    } else {
        mos $name sky130_fd_pr__nfet_01v8_lvt $x $pair_y0 \
            [list w $pair_wf l $pair_l nf 2 topc 1 botc 0]
    }
    lappend pair_names $name
}
mos xpair_dummy_r sky130_fd_pr__nfet_01v8_lvt [expr {$pair_x0 + (1 + 2 * $units) * $pair_step}] \
    $pair_y0 [list w $pair_wf l $pair_l nf 1 topc 1 botc 0]
set pair_x1 [d xpair_dummy_r x1]

# Outputs and source run 1.4 um apart over the pair, the tail and the latch, because
# their coupling slows the preamplifier as much as the latch input gates do.
set source_y 15.0
set preamp_p_y 13.6
set preamp_n_y 12.2

foreach {name outer} {xpair_dummy_l 0 xpair_dummy_r 1} {
    set x [s $name $outer]
    set gate [g $name 0]
    set top [d $name top]
    rect m1 [expr {$x - 0.115}] [expr {$pair_y1 - 0.3}] [expr {$x + 0.115}] [expr {$top + 0.115}]
    rect m1 [expr {min($x, $gate) - 0.115}] [expr {$top - 0.115}] \
        [expr {max($x, $gate) + 0.115}] [expr {$top + 0.115}]
}
vwire m1 [s xpair_dummy_l 0] $vssa_y $pair_y0 0.23
set in_first {}
set tap_first {}
foreach name $pair_names {
    via1 [s $name 0] $source_y
    via1 [s $name 2] $source_y
    if {[string match *_in_* $name]} {
        via1 [s $name 1] $preamp_n_y
        if {$in_first eq ""} { set in_first $name }
        set in_last $name
    } else {
        via1 [s $name 1] $preamp_p_y
        if {$tap_first eq ""} { set tap_first $name }
        set tap_last $name
    }
}
gate_bar bottom $in_first $in_last
gate_bar top $tap_first $tap_last
set vin_x [expr {($pair_x0 + $pair_x1) / 2.0}]
stack $vin_x [d $in_first bottom]

# LADDER SEGMENT
# Two stripes in parallel, rlo at the bottom head and tap at the top head, placed so
# that the top head meets the tap gate bar of the pair.
set tap_y [d $tap_first top]
set ladder_y0 [expr {$tap_y - 6.36 + 1.08}]
resistor xsegment sky130_fd_pr__res_high_po_5p73 $ladder_x0 $ladder_y0 2.2 2 0
set ladder_x [expr {($ladder_x0 + $ladder_x1) / 2.0}]
set rlo_y [dict get $dev(xsegment) near]
rect m1 [expr {$ladder_x0 + 0.02}] [expr {$rlo_y - 0.9}] [expr {$ladder_x1 - 0.02}] [expr {$rlo_y + 0.9}]
rect m1 [expr {$ladder_x0 + 0.02}] [expr {$tap_y - 0.9}] [expr {$ladder_x1 - 0.02}] [expr {$tap_y + 0.9}]
stack $ladder_x $rlo_y
stack $ladder_x $tap_y

# tap crosses the loads on metal 3 and drops to the gate bar next to the pair
set tap_drop_x [expr {$load_x1 + 1.0}]
hwire m3 $tap_y $ladder_x $tap_drop_x
via2 $tap_drop_x $tap_y
hwire m2 $tap_y $tap_drop_x [g $tap_last 1]
via1 [g $tap_first 0] $tap_y
via1 [g $tap_last 1] $tap_y

# tap capacitor's top plate, over the switches on second metal
plate_drop [d xdecap_tap x1] $tap_island_x $tap_y [expr {$tap_y - 1.0}]
vwire m3 $tap_island_x [expr {$tap_y - 1.0}] $tap_y
via2 $tap_island_x $tap_y
hwire m2 $tap_y $tap_island_x $ladder_x

# preamplifier outputs leave the loads' right heads and climb to their tracks
set preamp_p_x [expr {$load_x1 + 0.6}]
set preamp_n_x [expr {$load_x1 + 1.4}]
hwire m1 [ly 1] $right $preamp_n_x
hwire m1 [ly 2] $right $preamp_p_x
vwire m1 $preamp_n_x [ly 1] $preamp_n_y
vwire m1 $preamp_p_x [ly 2] $preamp_p_y
via1 $preamp_n_x $preamp_n_y
via1 $preamp_p_x $preamp_p_y

# PREAMPLIFIER TAIL
set tail_wf [expr {double($tail_w) / $tail_nf}]
set tail_x0 [expr {$pair_x1 + 1.2}]
mos xpreamp_tail sky130_fd_pr__nfet_01v8 $tail_x0 [expr {$pair_y1 - $tail_wf}] \
    [list w $tail_wf l $tail_l nf $tail_nf topc 1 botc 0]
for {set i 0} {$i <= $tail_nf} {incr i} {
    if {$i % 2 == 0} {
        vwire m1 [s xpreamp_tail $i] $vssa_y [d xpreamp_tail y0] 0.23
    } else {
        via1 [s xpreamp_tail $i] $source_y
    }
}
gate_bar top xpreamp_tail xpreamp_tail
hwire m2 $source_y [s $in_first 0] [s xpreamp_tail [expr {$tail_nf - 1 + $tail_nf % 2}]]
hwire m1 11.0 [s xpair_dummy_r 1] [s xpreamp_tail 0]
set tail_x1 [d xpreamp_tail x1]
set vbp_x [expr {($tail_x0 + $tail_x1) / 2.0}]
stack $vbp_x [d xpreamp_tail top]
hwire m2 $vbp_track_y $vbp_drop_x $vbp_x
via2 $vbp_x $vbp_track_y

# STRONGARM LATCH
# Bottom row: the latch tail. Middle row: cross nfet, input, clocked device, input,
# cross nfet. Top row in the well: reset, reset, cross pfet, cross pfet, reset, reset.
set latch_x0 [expr {$tail_x1 + 5.0}]
set row_y 4.5
set in_wf [expr {$latch_in_w / 2.0}]
set gap 0.6

mos xcross_np sky130_fd_pr__nfet_01v8 $latch_x0 $row_y {w 4 l 0.3 nf 1 topc 1 botc 0}
mos xlatch_in_p sky130_fd_pr__nfet_01v8 [expr {[d xcross_np x1] + $gap}] $row_y \
    [list w $in_wf l $latch_in_l nf 2 topc 1 botc 0]
mos xclocked sky130_fd_pr__nfet_01v8 [expr {[d xlatch_in_p x1] + $gap}] $row_y \
    {w 4 l 0.15 nf 1 topc 1 botc 0}
mos xlatch_in_n sky130_fd_pr__nfet_01v8 [expr {[d xclocked x1] + $gap}] $row_y \
    [list w $in_wf l $latch_in_l nf 2 topc 1 botc 0]
mos xcross_nn sky130_fd_pr__nfet_01v8 [expr {[d xlatch_in_n x1] + $gap}] $row_y \
    {w 4 l 0.3 nf 1 topc 1 botc 0}
set latch_x1 [d xcross_nn x1]
set ck_x [g xclocked 0]

set row_short [expr {min($in_wf, 4.0)}]
set drain_y [expr {$row_y + 0.35}]
set common_y [expr {$row_y + $row_short - 0.3}]
set foot_via_y [expr {$row_y + $row_short / 2.0}]

# latch tail, centred under the middle row
set tail_fingers 16
set latch_tail_w [expr {$tail_fingers * 0.79 + 0.29}]
set latch_tail_x0 [expr {($latch_x0 + $latch_x1 - $latch_tail_w) / 2.0}]
mos xlatch_tail sky130_fd_pr__nfet_01v8 $latch_tail_x0 1.2 \
    [list w 2 l 0.5 nf $tail_fingers topc 1 botc 0]
set foot_y 2.2
for {set i 0} {$i <= $tail_fingers} {incr i} {
    if {$i % 2 == 0} {
        vwire m1 [s xlatch_tail $i] $vssa_y [d xlatch_tail y0] 0.23
    } else {
        via1 [s xlatch_tail $i] $foot_y
    }
}
hwire m2 $foot_y [s xlatch_tail 1] [s xlatch_tail [expr {$tail_fingers - 1}]]
gate_bar top xlatch_tail xlatch_tail
via1 [s xclocked 1] $foot_via_y
vwire m2 [s xclocked 1] $foot_via_y $foot_y

# common source node
foreach name {xlatch_in_p xlatch_in_n} { via1 [s $name 1] $common_y }
via1 [s xclocked 0] $common_y
hwire m2 $common_y [s xlatch_in_p 1] [s xlatch_in_n 1]

# clock to the clocked device
stack $ck_x [d xclocked top]

# gates of the input pair
set latch_p_y 10.6
set latch_n_y 11.3
gate_bar top xlatch_in_p xlatch_in_p
gate_bar top xlatch_in_n xlatch_in_n
set in_p_riser [s xlatch_in_p 1]
set in_n_riser [s xlatch_in_n 1]
pad_riser $in_p_riser [d xlatch_in_p top] $preamp_p_y
pad_riser $in_n_riser [d xlatch_in_n top] $preamp_n_y
hwire m2 $preamp_p_y $preamp_p_x $in_p_riser
hwire m2 $preamp_n_y $preamp_n_x $in_n_riser
via1 $in_p_riser $preamp_p_y
via1 $in_n_riser $preamp_n_y

# top row, mirrored about the clocked device
set band_y1 18.8
set cross_x0 [expr {[g xcross_np 0] - 0.44}]
set cross_pn_x0 [expr {[g xcross_nn 0] - 0.44}]
mos xcross_pp sky130_fd_pr__pfet_01v8 $cross_x0 [expr {$band_y1 - 4}] {w 4 l 0.3 nf 1 topc 0 botc 1}
mos xcross_pn sky130_fd_pr__pfet_01v8 $cross_pn_x0 [expr {$band_y1 - 4}] {w 4 l 0.3 nf 1 topc 0 botc 1}
mos xreset_lp sky130_fd_pr__pfet_01v8 [expr {$cross_x0 - 0.73 - $gap}] [expr {$band_y1 - 1}] \
    {w 1 l 0.15 nf 1 topc 0 botc 1}
mos xreset_dp sky130_fd_pr__pfet_01v8 [expr {$cross_x0 - 2 * (0.73 + $gap)}] [expr {$band_y1 - 1}] \
    {w 1 l 0.15 nf 1 topc 0 botc 1}
mos xreset_ln sky130_fd_pr__pfet_01v8 [expr {[d xcross_pn x1] + $gap}] [expr {$band_y1 - 1}] \
    {w 1 l 0.15 nf 1 topc 0 botc 1}
mos xreset_dn sky130_fd_pr__pfet_01v8 [expr {[d xcross_pn x1] + 0.73 + 2 * $gap}] [expr {$band_y1 - 1}] \
    {w 1 l 0.15 nf 1 topc 0 botc 1}

set drain_p_x [expr {[s xreset_dp 0] - 0.145 - 0.5}]
set drain_n_x [expr {[d xreset_dn x1] + 0.5}]

# sources to vdda
foreach {name i} {xreset_dp 0 xreset_lp 0 xcross_pp 1 xcross_pn 0 xreset_ln 1 xreset_dn 1} {
    vwire m1 [s $name $i] [d $name y1] $vdda_y 0.23
}

# drains of the input pair
foreach {name stripes} {xcross_np {1} xlatch_in_p {0 2}} {
    foreach i $stripes { via1 [s $name $i] $drain_y }
}
hwire m2 $drain_y $drain_p_x [s xlatch_in_p 2]
foreach {name stripes} {xlatch_in_n {0 2} xcross_nn {0}} {
    foreach i $stripes { via1 [s $name $i] $drain_y }
}
hwire m2 $drain_y [s xlatch_in_n 0] $drain_n_x
via1 $drain_p_x $drain_y
via1 $drain_n_x $drain_y

# reset switches on the drain nodes
set band_link_y 18.3
via1 [s xreset_dp 1] $band_link_y
hwire m2 $band_link_y $drain_p_x [s xreset_dp 1]
via1 $drain_p_x $band_link_y
vwire m1 $drain_p_x $drain_y $band_link_y
via1 [s xreset_dn 0] $band_link_y
hwire m2 $band_link_y [s xreset_dn 0] $drain_n_x
via1 $drain_n_x $band_link_y
vwire m1 $drain_n_x $drain_y $band_link_y

# latch_p and latch_n: cross drains, reset drains and the opposite cross gates
via1 [s xreset_lp 1] $band_link_y
via1 [s xcross_pp 0] $band_link_y
hwire m2 $band_link_y [s xreset_lp 1] [s xcross_pp 0]
via1 [s xreset_ln 0] $band_link_y
via1 [s xcross_pn 1] $band_link_y
hwire m2 $band_link_y [s xcross_pn 1] [s xreset_ln 0]

set riser_low [expr {$row_y + 1.9}]
set riser_high [expr {$band_y1 - 3.6}]
stack [s xcross_np 0] $riser_low
stack [s xcross_pp 0] $riser_high
vwire m3 [s xcross_np 0] $riser_low $riser_high
via2 [s xcross_np 0] $latch_p_y
stack [s xcross_nn 1] $riser_low
stack [s xcross_pn 1] $riser_high
vwire m3 [s xcross_nn 1] $riser_low $riser_high
via2 [s xcross_nn 1] $latch_n_y

# cross gates: each nfet gate meets the pfet gate above it
pad_riser [g xcross_np 0] [d xcross_np top] [d xcross_pp bottom]
pad_riser [g xcross_nn 0] [d xcross_nn top] [d xcross_pn bottom]
via1 [g xcross_np 0] $latch_n_y
via1 [g xcross_nn 0] $latch_p_y

# clock to the reset switches
set reset_gate_y [d xreset_lp bottom]
gate_bar bottom xreset_dp xreset_lp
gate_bar bottom xreset_ln xreset_dn
via1 [g xreset_lp 0] $reset_gate_y
via1 [g xreset_ln 0] $reset_gate_y
hwire m2 $reset_gate_y [g xreset_lp 0] [g xreset_ln 0]
via2 $ck_x $reset_gate_y

# SR LATCH
set sr_x0 [expr {$drain_n_x + 1.2}]
set sr_row_y 4.5
set sr_band_y0 [expr {$band_y1 - 1}]
# Minimum-length neighbours cannot share a diffusion here: their poly pads would sit
# 0.11 um apart. Each device gets its own diffusion and a strap joins the shared node.
proc nand {prefix x} {
    global sr_row_y sr_band_y0
    set next [expr {$x + 1.03}]
    mos ${prefix}_p1 sky130_fd_pr__pfet_01v8 $x $sr_band_y0 {w 1 l 0.15 nf 1 topc 0 botc 1}
    mos ${prefix}_p2 sky130_fd_pr__pfet_01v8 $next $sr_band_y0 {w 1 l 0.15 nf 1 topc 0 botc 1}
    mos ${prefix}_n1 sky130_fd_pr__nfet_01v8 $x $sr_row_y {w 1 l 0.15 nf 1 topc 1 botc 0}
    mos ${prefix}_n2 sky130_fd_pr__nfet_01v8 $next $sr_row_y {w 1 l 0.15 nf 1 topc 1 botc 0}
    foreach half {p n} {
        rect m1 [expr {[s ${prefix}_${half}1 1] - 0.115}] [d ${prefix}_${half}1 y0] \
            [expr {[s ${prefix}_${half}2 0] + 0.115}] [d ${prefix}_${half}1 y1]
    }
}
nand xset $sr_x0
nand xreset [expr {$sr_x0 + 3.0}]

foreach prefix {xset xreset} {
    vwire m1 [s ${prefix}_p1 0] [d ${prefix}_p1 y1] $vdda_y 0.23
    vwire m1 [s ${prefix}_p2 1] [d ${prefix}_p2 y1] $vdda_y 0.23
    vwire m1 [s ${prefix}_n2 1] $vssa_y [d ${prefix}_n2 y0] 0.23
    foreach i {1 2} {
        pad_riser [g ${prefix}_n$i 0] [d ${prefix}_n$i top] [d ${prefix}_p$i bottom]
    }
}

set q_y 7.7
set qb_y 7.0
via1 [g xset_n1 0] $latch_p_y
via1 [g xreset_n1 0] $latch_n_y
hwire m2 $latch_p_y [s xcross_np 0] [g xset_n1 0]
hwire m2 $latch_n_y [g xcross_np 0] [g xreset_n1 0]

# q and qb
stack [s xset_p1 1] $band_link_y
vwire m3 [s xset_p1 1] $band_link_y $q_y
via2 [s xset_p1 1] $q_y
via1 [s xset_n1 0] [expr {$sr_row_y + 0.5}]
vwire m2 [s xset_n1 0] [expr {$sr_row_y + 0.5}] $q_y
via1 [g xreset_n2 0] $q_y

stack [s xreset_p1 1] $band_link_y
vwire m3 [s xreset_p1 1] $band_link_y $qb_y
via2 [s xreset_p1 1] $qb_y
via1 [s xreset_n1 0] [expr {$sr_row_y + 0.5}]
vwire m2 [s xreset_n1 0] [expr {$sr_row_y + 0.5}] $qb_y
via1 [g xset_n2 0] $qb_y
hwire m2 $qb_y [g xset_n2 0] [s xreset_p1 1]
set sr_x1 [d xreset_n2 x1]

# well over the latch and the SR latch
set band_x0 [expr {$drain_p_x - 0.8}]
set band_x1 [expr {$sr_x1 + 0.8}]
rect nwell $band_x0 13.3 $band_x1 19.95
ntap_strip [expr {$band_x0 + 0.4}] [expr {$band_x1 - 0.4}] 19.585

# VBL TO THE LATCH TAIL
# vbl runs under the pair and the tail to the left end of the latch tail's gate bar.
set vbl_track_y [d xlatch_tail top]
set vbl_tap_x [expr {[s xlatch_tail 0] + 0.3}]
via1 $vbl_tap_x $vbl_track_y
hwire m2 $vbl_track_y $vbl_x $vbl_tap_x
via2 $vbl_x $vbl_track_y
set vdda_x [expr {$sr_x1 + 1.0}]
set cell_x1 [expr {$vdda_x + 1.0}]

# q leaves on the right
rect m2 [expr {[s xset_n1 0] - 0.15}] [expr {$q_y - 0.15}] $cell_x1 [expr {$q_y + 0.15}]

# RAILS
rect m1 0 [expr {$vssa_y - 0.25}] $cell_x1 [expr {$vssa_y + 0.25}]
rect m1 0 [expr {$vdda_y - 0.25}] $cell_x1 [expr {$vdda_y + 0.25}]
ptap_strip 0.3 [expr {$cell_x1 - 0.3}] $vssa_y
stack $vssa_x $vssa_y
stack $vdda_x $vdda_y

# SUPPLY STRAPS
# vdda gets a metal 4 strap over the SR latch. The vssa strap is the bottom plate of the
# bias capacitors, which the vssa rail reaches through stacks under both plates. The
# stacks stand clear of the metal 3 lines that cross the bottom edge.
set vdda_strap_x1 [expr {$cell_x1 - 0.5}]
set vdda_strap_x0 [expr {$vdda_strap_x1 - $supply_strap_w}]
rect m4 $vdda_strap_x0 0 $vdda_strap_x1 $pitch
for {set x [expr {$vdda_strap_x0 + 0.5}]} {$x < $vdda_strap_x1 - 0.4} {set x [expr {$x + 1.2}]} {
    rail_stack $x $vdda_y
}
for {set y 1.0} {$y < $vdda_y - 1.0} {set y [expr {$y + 1.5}]} {
    via3 $vdda_x $y
}

set crossings [list $lowpower_x $ladder_x $vssa_x $vin_x $vbp_x]
foreach name {xdecap_vbl xdecap_vbp} {
    set x0 [expr {[d $name plate_x0] + 0.5}]
    set x1 [expr {[d $name plate_x1] - 0.5}]
    for {set x $x0} {$x <= $x1} {set x [expr {$x + 1.5}]} {
        set clear 1
        foreach crossing $crossings {
            if {abs($x - $crossing) < 1.0} { set clear 0 }
        }
        if {$clear} { rail_stack $x $vssa_y }
    }
}

# STRAPS
set straps [list \
    lowpower $lowpower_x 0 $pitch \
    vin $vin_x 0 $pitch \
    rlo $ladder_x 0 [expr {$rlo_y + 0.3}] \
    tap $ladder_x [expr {$tap_y - 0.3}] $pitch \
    vbp $vbp_x 0 $pitch \
    ck $ck_x 0 $pitch \
    vbl $vbl_x 0 $pitch \
    vssa $vssa_x 0 $pitch \
    vdda $vdda_x 0 $pitch]
foreach {net x y0 y1} $straps {
    rect m3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
}

# PORTS
set order {vin tap rlo ck vbp vbl lowpower q vrefn vdda vssa}
foreach {net x y0 y1} $straps {
    set labels($net) [list m3 [expr {$x - 0.3}] [expr {$y1 - 0.6}] [expr {$x + 0.3}] $y1]
}
set top_band [expr {$pitch - 0.6}]
set labels(vrefn) [list m4 [d xdecap_tap plate_x0] $top_band [d xdecap_tap plate_x1] $pitch]
set labels(vssa) [list m4 [d xdecap_vbl plate_x0] $top_band [d xdecap_vbl plate_x1] $pitch]
set labels(vdda) [list m4 $vdda_strap_x0 $top_band $vdda_strap_x1 $pitch]
set labels(q) [list m2 [expr {$cell_x1 - 0.6}] [expr {$q_y - 0.15}] $cell_x1 [expr {$q_y + 0.15}]]
port_array labels $order

# WRITE
write_cell sesfla_slice $cell_x1 $pitch $out_dir
