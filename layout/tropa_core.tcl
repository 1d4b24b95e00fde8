# device sizes of tropa_cell, as in its schematic (um)
set m1_w 32
set m1_l 0.15
set m1_nf 16
set m2_w 48
set m2_l 0.5
set m2_nf 8
set cg_w 8.5
set cg_l 8.5
set rg_w 0.35
set rg_l 20
set stopper_w 5.73
# Magic checks P+ poly.1a on the shorter side of the resistor body, which is l
# less 0.16 um, so the stopper is 0.51 um long and not the generator's 0.5 um least
set stopper_l 0.51

# wiring (um)
set drain_width 3.0
set gate_width 1.0
set gate_space 2.0
set vcg_width 1.0
set vss_width 2.0
set m1_strap 0.6
set m2_strap 0.8
set mid_width 1.0
set strap_gap 1.0
set spine_width 1.0

set out_dir build/layout

# Magic's sky130 generators draw these offsets, which the straps must meet:
# stripe pitch beyond the gate length, guard ring outer edge beyond the outer
# stripe and beyond the finger end, thick-oxide marker beyond the same, and
# the gate contact pads above and below the fingers
set lv_pitch_extra 0.33
set lv_ring_x 0.655
set lv_ring_y 0.87
set lv_implant 0.125
set hv_pitch_extra 0.29
set hv_ring_x 0.755
set hv_ring_y 1.05
set hv_marker_x 1.0
set hv_marker_y 1.295
set pad_low 0.16
set pad_high 0.39

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# a via over a rectangle; both metals grow 0.06 um so that every cut keeps its enclosure
proc cut {via lower upper x0 y0 x1 y1} {
    rect $lower [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect $upper [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect $via $x0 $y0 $x1 $y1
}

# square vias from metal `bottom` up to metal `top`, centred on (x, y)
proc stack {bottom top x y {size 0.44}} {
    set half [expr {$size / 2.0}]
    set vias {{} via1 via2 via3}
    for {set level $bottom} {$level < $top} {incr level} {
        cut [lindex $vias $level] metal$level metal[expr {$level + 1}] \
            [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc device {name generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
}

proc poly_resistor {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# the generated cells are symmetric, so the middle of the bounding box is the device's origin
proc centre {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {[u $x] - ($x1 - $x0) / 2}] [expr {[u $y] - ($y1 - $y0) / 2}]
    select clear
}

proc size {name} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
}

drc off
units internal
snap internal
file mkdir $out_dir

set m1_finger [expr {double($m1_w) / $m1_nf}]
set m1_pitch [expr {$m1_l + $lv_pitch_extra}]
set m1_outer [expr {$m1_nf / 2.0 * $m1_pitch}]
set m1_half_x [expr {$m1_outer + $lv_ring_x + $lv_implant}]
set m1_half_y [expr {$m1_finger / 2.0 + $lv_ring_y + $lv_implant}]
set m2_finger [expr {double($m2_w) / $m2_nf}]
set m2_pitch [expr {$m2_l + $hv_pitch_extra}]
set m2_outer [expr {$m2_nf / 2.0 * $m2_pitch}]
set m2_half_x [expr {$m2_outer + $hv_marker_x}]
set m2_half_y [expr {$m2_finger / 2.0 + $hv_marker_y}]

# unit cell
cellname create tropa_cell
load tropa_cell

device c1 sky130_fd_pr__cap_mim_m3_1 w $cg_w l $cg_l
lassign [size c1] cap_width cap_height
device r1 [poly_resistor $rg_w] w $rg_w l $rg_l guard 0
device r2 [poly_resistor $stopper_w] w $stopper_w l $stopper_l guard 0
select cell r1
clockwise 90
select clear
lassign [size r1] res_length
lassign [size r2] stopper_width stopper_height
device m1 sky130_fd_pr__nfet_01v8 w $m1_finger l $m1_l nf $m1_nf guard 1
device m2 sky130_fd_pr__nfet_g5v0d10v5 w $m2_finger l $m2_l nf $m2_nf guard 1

# columns: Cg with the gate stopper above it, the two devices, vss spine
set cap_x0 0.6
set cap_x1 [expr {$cap_x0 + $cap_width}]
set stopper_x [expr {$cap_x1 - $stopper_width / 2.0}]
set half_device [expr {max($m1_half_x, $m2_half_x)}]
set cell_width [expr {max($cap_x1 + 0.8 + 2 * $half_device + 1.2 + $spine_width + 0.6, $res_length + 2.0)}]
set spine_x1 [expr {$cell_width - 0.6}]
set spine_x0 [expr {$spine_x1 - $spine_width}]
set device_x [expr {$spine_x0 - 0.6 - $half_device}]

# rows from the gate side: vcg band, Rg, lower device, cascode, vss band
set vcg_y0 0.5
set vcg_y1 [expr {$vcg_y0 + $vcg_width}]
set res_y [expr {$vcg_y1 + 1.2}]
set m1_y [expr {$res_y + 1.2 + $m1_half_y}]
set m2_y [expr {$m1_y + $m1_half_y + 1.0 + $m2_half_y}]
set cap_y0 [expr {$m1_y - $m1_half_y}]
set cap_y1 [expr {$cap_y0 + $cap_height}]
set stopper_y [expr {$cap_y1 + 0.1 + $stopper_height / 2.0}]
set vss_y0 [expr {max($stopper_y + $stopper_height / 2.0 + 0.3, $m2_y + $m2_half_y + 1.6)}]
set vss_y1 [expr {$vss_y0 + $vss_width}]
set cell_height [expr {$vss_y1 + 0.5}]

centre c1 [expr {($cap_x0 + $cap_x1) / 2.0}] [expr {($cap_y0 + $cap_y1) / 2.0}]
centre r1 [expr {$cell_width / 2.0}] $res_y
centre r2 $stopper_x $stopper_y
centre m1 $device_x $m1_y
centre m2 $device_x $m2_y

# source and drain straps: the outer stripes of each device are its source
# Each strap lies beyond a gate row and reaches its own stripes through stubs.
# A strap across the fingers would pass over every stripe of the other net, and
# on the cascode that crossing was most of the drain-to-mid coupling of the wiring.
proc straps {centre_y nf pitch outer finger strap} {
    global device_x pad_high strap_gap
    set end [expr {$finger / 2.0}]
    set reach [expr {$end + $pad_high + $strap_gap + $strap / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$device_x + ($k - $nf / 2.0) * $pitch}]
        set side [expr {$k % 2 ? 1 : -1}]
        set pad_y [expr {$centre_y + $side * ($end - 0.19)}]
        rect metal1 [expr {$x - 0.13}] [expr {$pad_y - 0.19}] [expr {$x + 0.13}] [expr {$pad_y + 0.19}]
        rect via1 [expr {$x - 0.13}] [expr {$pad_y - 0.13}] [expr {$x + 0.13}] [expr {$pad_y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$pad_y - $side * 0.19}] [expr {$x + 0.13}] [expr {$centre_y + $side * $reach}]
    }
    set source_y [expr {$centre_y - $reach}]
    set drain_y [expr {$centre_y + $reach}]
    set half [expr {$strap / 2.0}]
    rect metal2 [expr {$device_x - $outer - 0.13}] [expr {$source_y - $half}] [expr {$device_x + $outer + 0.13}] [expr {$source_y + $half}]
    rect metal2 [expr {$device_x - $outer + $pitch - 0.13}] [expr {$drain_y - $half}] [expr {$device_x + $outer - $pitch + 0.13}] [expr {$drain_y + $half}]
    return [list $source_y $drain_y]
}
lassign [straps $m1_y $m1_nf $m1_pitch $m1_outer $m1_finger $m1_strap] m1_source_y m1_drain_y
lassign [straps $m2_y $m2_nf $m2_pitch $m2_outer $m2_finger $m2_strap] m2_source_y m2_drain_y

# mid node
rect metal2 [expr {$device_x - $mid_width / 2.0}] $m1_drain_y [expr {$device_x + $mid_width / 2.0}] $m2_source_y

# gate bars over and under the fingers, joined on the left
foreach {centre_y finger outer pitch} [list $m1_y $m1_finger $m1_outer $m1_pitch $m2_y $m2_finger $m2_outer $m2_pitch] {
    set join_x1 [expr {$device_x - $outer - 0.315}]
    set join_x0 [expr {$join_x1 - 0.3}]
    set bar_x1 [expr {$device_x + $outer - $pitch / 2.0 + 0.23}]
    foreach side {1 -1} {
        rect metal1 $join_x0 [expr {$centre_y + $side * ($finger / 2.0 + $pad_low)}] $bar_x1 [expr {$centre_y + $side * ($finger / 2.0 + $pad_high)}]
    }
    rect metal1 $join_x0 [expr {$centre_y - $finger / 2.0 - $pad_high}] $join_x1 [expr {$centre_y + $finger / 2.0 + $pad_high}]
}
set gate_x1 [expr {$device_x - $m1_outer - 0.315}]
set gate_x0 [expr {$gate_x1 - 0.3}]
rect metal1 $gate_x0 0 $gate_x1 $m1_y

# Cg bottom plate up to the stopper's far end, and its near end across to the cascode's gate bars
set cap_contact_y [expr {$stopper_y + $stopper_height / 4.0}]
stack 1 3 $stopper_x $cap_contact_y
rect metal3 [expr {$stopper_x - 0.28}] [expr {$cap_y1 - 0.5}] [expr {$stopper_x + 0.28}] $cap_contact_y
set cg_y [expr {$stopper_y - $stopper_height / 4.0}]
set cg_x [expr {($cap_x1 + $device_x - $m2_outer) / 2.0}]
set join_x1 [expr {$device_x - $m2_outer - 0.315}]
rect metal1 $stopper_x [expr {$cg_y - 0.2}] $join_x1 [expr {$cg_y + 0.2}]
rect metal1 [expr {$join_x1 - 0.3}] $m2_y $join_x1 [expr {$cg_y + 0.2}]
set res_left [expr {$cell_width / 2.0 - $rg_l / 2.0 - 1.0}]
set res_right [expr {$cell_width / 2.0 + $rg_l / 2.0 + 1.0}]
set plate_x [expr {($cap_x0 + $cap_x1) / 2.0}]
stack 1 3 $res_left $res_y
rect metal3 [expr {$res_left - 0.28}] $res_y [expr {$res_left + 0.28}] [expr {$cap_y0 + 0.78}]
rect metal3 [expr {min($res_left, $plate_x) - 0.28}] [expr {$cap_y0 + 0.22}] [expr {max($res_left, $plate_x) + 0.28}] [expr {$cap_y0 + 0.78}]

# Rg to the vcg band
rect metal2 0 $vcg_y0 $cell_width $vcg_y1
rect metal1 [expr {$res_right - 0.28}] $vcg_y0 [expr {$res_right + 0.28}] [expr {$res_y + 0.2}]
stack 1 2 $res_right [expr {($vcg_y0 + $vcg_y1) / 2.0}]

# vss: spine, guard rings, lower source strap, Cg top plate, band
rect metal2 $spine_x0 [expr {$m1_source_y - $m1_strap / 2.0}] $spine_x1 $vss_y1
rect metal2 $device_x [expr {$m1_source_y - $m1_strap / 2.0}] $spine_x1 [expr {$m1_source_y + $m1_strap / 2.0}]
foreach {centre_y ring_x ring_span} [list \
        $m1_y [expr {$device_x + $m1_outer + $lv_ring_x}] [expr {$m1_finger / 2.0 + $lv_ring_y - 0.4}] \
        $m2_y [expr {$device_x + $m2_outer + $hv_ring_x}] [expr {$m2_finger / 2.0 + $hv_ring_y - 0.4}]] {
    rect viali [expr {$ring_x - 0.17}] [expr {$centre_y - $ring_span}] $ring_x [expr {$centre_y + $ring_span}]
    rect metal1 [expr {$ring_x - 0.2}] [expr {$centre_y - $ring_span - 0.06}] [expr {$spine_x0 + 0.6}] [expr {$centre_y + $ring_span + 0.06}]
    cut via1 metal1 metal2 [expr {$spine_x0 + 0.1}] [expr {$centre_y - 0.5}] [expr {$spine_x1 - 0.1}] [expr {$centre_y + 0.5}]
}
rect metal3 0 $vss_y0 $cell_width $vss_y1
cut via2 metal2 metal3 [expr {$spine_x0 + 0.1}] [expr {$vss_y0 + 0.2}] [expr {$spine_x1 - 0.1}] [expr {$vss_y1 - 0.2}]
set plate_x0 [expr {$cap_x0 + 1.0}]
set plate_x1 [expr {$cap_x1 - $stopper_width - 0.8}]
rect metal4 $plate_x0 [expr {$cap_y1 - 1.5}] $plate_x1 $vss_y1
cut via3 metal3 metal4 [expr {$plate_x0 + 0.3}] [expr {$vss_y0 + 0.3}] [expr {$plate_x1 - 0.3}] [expr {$vss_y1 - 0.3}]

# drain up to the cell edge
cut via2 metal2 metal3 [expr {$device_x - 0.7}] [expr {$m2_drain_y - 0.25}] [expr {$device_x + 0.7}] [expr {$m2_drain_y + 0.25}]
cut via3 metal3 metal4 [expr {$device_x - 0.7}] [expr {$m2_drain_y - 0.25}] [expr {$device_x + 0.7}] [expr {$m2_drain_y + 0.25}]
rect metal4 [expr {$device_x - 0.8}] $m2_drain_y [expr {$device_x + 0.8}] $cell_height

# core: two rows of eight mirrored about the drain manifold, gates on the outer edges
cellname create tropa_core
load tropa_core

set track_pitch [expr {$gate_width + $gate_space}]
set row1_y [expr {2 * $track_pitch}]
set row2_y [expr {$row1_y + $cell_height + $drain_width + 1.0}]
set core_top [expr {$row2_y + $cell_height + 2 * $track_pitch}]
set cells_x1 [expr {8 * $cell_width}]
set manifold_y0 [expr {$row1_y + $cell_height + 0.5}]
set manifold_y1 [expr {$manifold_y0 + $drain_width}]
set vcg_x -2.0
set gate_a_x [expr {$vcg_x - $track_pitch}]
set gate_b_x [expr {$gate_a_x - $track_pitch}]

# gate_a runs nearer the cells than gate_b
proc track {row gate} {
    global row1_y row2_y cell_height track_pitch gate_width gate_space
    set offset [expr {$gate_space - 0.5 + ($gate eq "gate_a" ? 0 : $track_pitch)}]
    if {$row == 0} {
        set y1 [expr {$row1_y - $offset}]
        return [list [expr {$y1 - $gate_width}] $y1]
    }
    set y0 [expr {$row2_y + $cell_height + $offset}]
    return [list $y0 [expr {$y0 + $gate_width}]]
}

# groups interleaved ABBA along each row
set order {A B B A A B B A}
set next(A) 0
set next(B) 8
for {set row 0} {$row < 2} {incr row} {
    if {$row == 0} {
        set flip 1
        set base $row1_y
    } else {
        set flip -1
        set base [expr {$row2_y + $cell_height}]
    }
    for {set column 0} {$column < 8} {incr column} {
        set group [lindex $order $column]
        set index $next($group)
        incr next($group)
        set gate [expr {$group eq "A" ? "gate_a" : "gate_b"}]
        set x [expr {$column * $cell_width}]
        set y [expr {$row == 0 ? $row1_y : $row2_y}]

        box values [u $x] [u $y] [u $x] [u $y]
        getcell tropa_cell
        identify x$index
        if {$row == 1} {
            upsidedown
            move to [u $x] [u $y]
        }
        select clear

        # gate to its track
        lassign [track $row $gate] track_y0 track_y1
        rect metal1 [expr {$x + $gate_x0}] $base [expr {$x + $gate_x1}] [expr {$row == 0 ? $track_y0 : $track_y1}]
        cut via1 metal1 metal2 [expr {$x + $gate_x0 + 0.02}] [expr {$track_y0 + 0.3}] [expr {$x + $gate_x1 - 0.02}] [expr {$track_y1 - 0.3}]

        # drain into the manifold
        rect metal4 [expr {$x + $device_x - 0.8}] [expr {$base + $flip * $cell_height}] [expr {$x + $device_x + 0.8}] [expr {($manifold_y0 + $manifold_y1) / 2.0}]

        # inner nets, labelled here so that benches can probe them after extraction
        set mid_y [expr {$base + $flip * ($m1_drain_y + $m2_source_y) / 2.0}]
        set cg_label_y [expr {$base + $flip * $cg_y}]
        set cap_label_y [expr {$base + $flip * $cap_contact_y}]
        foreach {net layer net_x net_y} [list mid metal2 $device_x $mid_y cg metal1 $cg_x $cg_label_y cg_cap metal3 $stopper_x $cap_label_y] {
            set label_x [expr {$x + $net_x}]
            rect $layer [expr {$label_x - 0.2}] [expr {$net_y - 0.2}] [expr {$label_x + 0.2}] [expr {$net_y + 0.2}]
            box values [u $label_x] [u $net_y] [u $label_x] [u $net_y]
            label x${index}_$net c $layer
        }
    }
}

# drain manifold, leaving on the right
rect metal4 [expr {$device_x - 0.8}] $manifold_y0 [expr {$cells_x1 + 1.0}] $manifold_y1

# gate tracks, joined on the left
foreach {gate join_x} [list gate_a $gate_a_x gate_b $gate_b_x] {
    foreach row {0 1} {
        lassign [track $row $gate] y0 y1
        rect metal2 [expr {$join_x - 0.5}] $y0 $cells_x1 $y1
        cut via2 metal2 metal3 [expr {$join_x - 0.4}] [expr {$y0 + 0.3}] [expr {$join_x + 0.4}] [expr {$y1 - 0.3}]
    }
    rect metal3 [expr {$join_x - 0.5}] [lindex [track 0 $gate] 0] [expr {$join_x + 0.5}] [lindex [track 1 $gate] 1]
}

# vcg bands, joined on the left
foreach {y0 y1} [list [expr {$row1_y + $vcg_y0}] [expr {$row1_y + $vcg_y1}] [expr {$row2_y + $cell_height - $vcg_y1}] [expr {$row2_y + $cell_height - $vcg_y0}]] {
    rect metal2 [expr {$vcg_x - 0.5}] $y0 0 $y1
    cut via2 metal2 metal3 [expr {$vcg_x - 0.35}] [expr {$y0 + 0.15}] [expr {$vcg_x + 0.35}] [expr {$y1 - 0.15}]
}
rect metal3 [expr {$vcg_x - 0.5}] [expr {$row1_y + $vcg_y0}] [expr {$vcg_x + 0.5}] [expr {$row2_y + $cell_height - $vcg_y0}]

# vss bands, joined across the channel on the left
rect metal3 -1.0 [expr {$row1_y + $vss_y0}] 0 [expr {$row2_y + $cell_height - $vss_y0}]

# ports
set middle [expr {($manifold_y0 + $manifold_y1) / 2.0}]
foreach {name layer x} [list gate_a metal3 $gate_a_x gate_b metal3 $gate_b_x vcg metal3 $vcg_x vss metal3 -0.5 drain metal4 [expr {$cells_x1 + 0.5}]] {
    box values [u $x] [u $middle] [u $x] [u $middle]
    label $name c $layer
    port make
}

puts "tropa_cell [format {%.2f x %.2f} $cell_width $cell_height] um"
puts "tropa_core [format {%.2f x %.2f} [expr {$cells_x1 + 1.0 - $gate_b_x + 0.5}] $core_top] um"

# the build takes this file as the sign of a run without error
gds write $out_dir/tropa_core.gds
quit -noprompt
