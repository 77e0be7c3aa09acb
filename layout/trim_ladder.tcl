# trim_ladder layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load trim_ladder -silent
units internal
snap internal

# String units, a_lo end first; each length is shared by eight units.
set unit_lengths {1.33 1.20 1.08 0.97 0.87 0.77 0.68 0.60}
set unit_pitch 3.33
set string_gap 0.8

# Select bits of the first-level trees, one line a branch from the a_lo end: the bits
# of the first, second and third level of that branch. The top tree uses 3, 4 and 5.
set branch_bits(a) {
    {0 1 2}
    {0 1 2}
    {0 1 2}
    {0 1 2}
    {0 1 2}
    {0 1 2}
    {0 1 2}
    {0 1 2}
}
set branch_bits(b) [lrepeat 8 {0 1 2}]
set top_bits {3 4 5}

# Tree B is held at code 32 by tying its select tracks to vdd and vss.
set held_code 32

# Across a tree, u runs from the pfet centre away from the strings.
set track_u0 4.75
set track_pitch 0.45
set level_u {0 -3.5 -2.5 -1.5 -0.5 0.5}
set stack_u 3.4
set drop_u 4.0
set nfet_u 10.4
set join_u(out) 11.6
set join_u(in0) 12.3
set join_u(in1) 13.0
set tap_u 13.9

# m1 up to m3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Place a generated device turned a quarter anticlockwise, centred on x, y.
proc place_turned {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[u $x] - ($x1 + $x2) / 2}]i
    move n [expr {[u $y] - ($y1 + $y2) / 2}]i
    select clear
}

# string node j sits between units j - 1 and j
proc node_x {j} {
    global unit_pitch
    return [expr {$unit_pitch * $j + 0.515}]
}

proc slot_x {g} {
    global unit_pitch
    return [expr {$unit_pitch * $g}]
}

# tree coordinates
proc ty {u} {
    global tree_y tree_sign
    return [expr {$tree_y + $tree_sign * $u}]
}

proc trect {layer x1 u1 x2 u2} { rect $layer $x1 [ty $u1] $x2 [ty $u2] }
proc tvwire {layer x u1 u2 width} { vwire $layer $x [ty $u1] [ty $u2] $width }
proc thwire {layer x1 x2 u width} { hwire $layer $x1 $x2 [ty $u] $width }

proc track_u {track} {
    global track_u0 track_pitch
    return [expr {$track_u0 + $track * $track_pitch}]
}

# level of the mux in gap g of the in-order tree
proc mux_level {g} {
    set level 0
    while {(($g + 1) >> $level) % 2 == 0} { incr level }
    return $level
}

proc mux_bit {tree g level} {
    global branch_bits top_bits
    if {$level < 3} { return [lindex $branch_bits($tree) [expr {$g >> 3}] $level] }
    return [lindex $top_bits [expr {$level - 3}]]
}

# One 2:1 mux of lvt transmission gates in the slot at x. The nfet under each pfet
# belongs to the other gate, so the pfet of one gate and the nfet of the other share
# their select stub; the crossed sources are joined below the nfets.
proc mux {tree g} {
    global tree_sign drop_u stack_u nfet_u join_u level_u
    set x [slot_x $g]
    set level [mux_level $g]
    set bit [mux_bit $tree $g $level]
    set pc [expr {$tree_sign > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set nc [expr {$tree_sign > 0 ? "topc 0 botc 1" : "topc 1 botc 0"}]

    foreach side {0 1} left {0.19 1.855} {
        place sky130_fd_pr__pfet_01v8_lvt p${tree}_${g}_$side [expr {$x + $left}] [ty 0] \
            w 9 l 0.35 nf 1 guard 0 {*}$pc
    }
    foreach side {1 0} left {0.47 2.135} {
        place sky130_fd_pr__nfet_01v8_lvt n${tree}_${g}_$side [expr {$x + $left}] [ty $nfet_u] \
            w 1 l 0.15 nf 1 guard 0 {*}$nc
    }

    # select stubs: pfet 0 with nfet 1 on sel, pfet 1 with nfet 0 on selb
    foreach gate {0.835 2.5} track [list [expr {2 * $bit}] [expr {2 * $bit + 1}]] {
        tvwire m1 [expr {$x + $gate}] 4.725 [expr {$nfet_u - 0.62}] 0.23
        via1 [expr {$x + $gate}] [ty [track_u $track]]
    }

    # pfet columns up to m2 and down to m3; the out columns joined on m1
    thwire m1 [expr {$x + 1.155}] [expr {$x + 2.18}] $stack_u 0.34
    foreach net {in0 out in1} column {0.515 1.665 2.82} {
        set cx [expr {$x + $column}]
        via1 $cx [ty $stack_u]
        tvwire m2 $cx $stack_u $drop_u 0.2
        via2 $cx [ty $drop_u]
        tvwire m3 $cx $drop_u $join_u($net) 0.3
        via2 $cx [ty $join_u($net)]
        set stub($net) $cx
    }

    # nfet columns down to their joins
    foreach column {0.615 1.055 2.28 2.72} net {in1 out out in0} {
        set cx [expr {$x + $column}]
        tvwire m1 $cx $nfet_u $join_u($net) 0.23
        via1 $cx [ty $join_u($net)]
    }
    thwire m2 [expr {$x + 1.055}] [expr {$x + 2.28}] $join_u(out) 0.2
    thwire m2 [expr {$x + 0.515}] [expr {$x + 2.72}] $join_u(in0) 0.2
    thwire m2 [expr {$x + 0.615}] [expr {$x + 2.82}] $join_u(in1) 0.2

    return [list $level $stub(in0) $stub(out) $stub(in1)]
}

# A whole tree of 63 muxes in order, its level tracks on m3 over the pfets, its select
# tracks on m2 between the pfets and the nfets; returns the x of the root's output.
proc tree {tree} {
    global level_u stack_u tree_sign
    for {set g 0} {$g < 63} {incr g} {
        set pins($g) [mux $tree $g]
    }
    for {set g 0} {$g < 63} {incr g} {
        lassign $pins($g) level in0 out in1
        if {$level == 5} {
            set root $out
        } else {
            tvwire m2 $out $stack_u [lindex $level_u [expr {$level + 1}]] 0.2
            via2 $out [ty [lindex $level_u [expr {$level + 1}]]]
        }
        if {$level == 0} continue
        set reach [expr {1 << ($level - 1)}]
        set u [lindex $level_u $level]
        set left [lindex $pins([expr {$g - $reach}]) 2]
        set right [lindex $pins([expr {$g + $reach}]) 2]
        foreach stub [list $in0 $in1] child [list $left $right] {
            tvwire m2 $stub $stack_u $u 0.2
            via2 $stub [ty $u]
            thwire m3 $stub $child $u 0.3
        }
    }
    return $root
}

# graded strings
# Rows A and B are the same units in the same order, A above the axis and B mirrored below.
set row_half [expr {[lindex $unit_lengths 0] / 2.0 + 2.02}]
set row_y(a) [expr {$string_gap / 2.0 + $row_half}]
set row_y(b) [expr {-$row_y(a)}]
foreach row {a b} {
    foreach length $unit_lengths group {0 1 2 3 4 5 6 7} {
        set first [expr {8 * $group}]
        set units 8
        if {$group == 0} { set first -1; set units 9 }
        if {$group == 7} { set units 9 }
        place sky130_fd_pr__res_high_po_2p85 r${row}$group [expr {[node_x $first] + 0.24}] $row_y($row) \
            w 2.85 l $length nx $units guard 0
    }
}

proc unit_length {j} {
    global unit_lengths
    return [lindex $unit_lengths [expr {min(7, max(0, $j >> 3))}]]
}

# head m1 of unit j spans v from l/2 - 0.025 to l/2 + 2.02 on either side of its row
# Node j is on the near side (towards its tree) for even j, so a_lo and a_hi are too.
foreach row {a b} sign {1 -1} {
    set centre $row_y($row)
    for {set j 0} {$j <= 64} {incr j} {
        set near [expr {$j % 2 == 0 ? 1 : -1}]
        set lengths {}
        if {$j > 0} { lappend lengths [unit_length [expr {$j - 1}]] }
        if {$j < 64} { lappend lengths [unit_length $j] }
        set inner [expr {[tcl::mathfunc::max {*}$lengths] / 2.0 - 0.025}]
        set outer [expr {[tcl::mathfunc::min {*}$lengths] / 2.0 + 2.02}]
        set v [expr {($inner + $outer) / 2.0}]
        set y [expr {$centre + $sign * $near * $v}]
        set x [node_x $j]
        if {$j > 0 && $j < 64} {
            rect m1 [expr {$x - 0.3}] [expr {$centre + $sign * $near * $inner}] \
                [expr {$x + 0.3}] [expr {$centre + $sign * $near * $outer}]
        } elseif {$j == 0} {
            set x [expr {$x + 0.45}]
        } else {
            set x [expr {$x - 0.45}]
        }
        via1 $x $y
        set node_via($row,$j) [list $x $y]
    }
}

# dummies: both heads to the guard ring in li
set ring_box [guard_ring [expr {[node_x -1] + 0.24}] [expr {$row_y(b) - $row_half}] \
    [expr {[node_x 65] - 0.24}] [expr {$row_y(a) + $row_half}] 0.6]
lassign $ring_box ring_x1 ring_y1 ring_x2 ring_y2
foreach row {a b} {
    foreach j {-1 64} edge [list $ring_x1 $ring_x2] {
        set x1 [expr {[node_x $j] + 0.24}]
        set x2 [expr {$x1 + 2.85}]
        foreach side {1 -1} {
            set y [expr {$row_y($row) + $side * ([unit_length [expr {max(0, $j)}]] / 2.0 + 1.0)}]
            if {$j < 0} {
                rect li $edge [expr {$y - 0.3}] [expr {$x1 + 1.0}] [expr {$y + 0.3}]
            } else {
                rect li [expr {$x2 - 1.0}] [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
            }
        }
    }
}

# inverter column and right margin
set inverter_x0 211.2
set inverter_pitch 2.4
set inverter_x1 [expr {$inverter_x0 + 5 * $inverter_pitch + 1.94}]
set x_a_hi [expr {$inverter_x1 + 1.2}]
set x_b_hi [expr {$x_a_hi + 0.8}]
set x_vdd [expr {$x_b_hi + 0.8}]
set x_vss [expr {$x_vdd + 0.8}]

# trees: A above its string, B mirrored below
set tree_offset [expr {$ring_y2 + 0.8 + 5.9}]
set join_y(a) [expr {$ring_y2 + 0.55}]
set join_y(b) [expr {-$join_y(a)}]
foreach tree {a b} sign {1 -1} {
    set tree_y [expr {$sign * $tree_offset}]
    set tree_sign $sign
    set root($tree) [tree $tree]

    # one n-well over the pfet row, tapped to vref at its left end and along its far side
    trect nwell -1.9 -5.9 [expr {[slot_x 62] + 3.2}] 4.905
    tap_strip nsd -1.5 [expr {[slot_x 62] + 3.0}] [ty -5.35]
    trect nsd -1.5 -4.0 -0.9 4.0
    trect li -1.38 -3.9 -1.02 3.9
    trect m1 -1.38 -3.9 -1.02 3.9
    rect nsc -1.285 [ty -3.8] -1.115 [ty 3.8]
    rect mcon -1.285 [ty -3.8] -1.115 [ty 3.8]
    set well_y($tree) [ty 0]

    # substrate strip beyond the nfets
    tap_strip psd -7.4 [expr {$tree eq "b" ? $x_vss + 0.4 : [slot_x 63]}] [ty $tap_u]
    set strip_y($tree) [ty $tap_u]

    # select tracks
    for {set track 0} {$track < 12} {incr track} {
        set track_y($tree,$track) [ty [track_u $track]]
    }

    # string nodes up to the join row, then to the first-level inputs
    for {set j 0} {$j <= 64} {incr j} {
        lassign $node_via($tree,$j) x y
        vwire m2 $x $y $join_y($tree) 0.2
        if {$j == 64} continue
        set g [expr {$j & ~1}]
        set stub [expr {[slot_x $g] + ($j % 2 ? 2.82 : 0.515)}]
        tvwire m2 $stub $stack_u [expr {($join_y($tree) - $tree_y) * $sign}] 0.2
        hwire m2 $x $stub $join_y($tree) 0.2
    }
}

# complement inverters beside tree A's select tracks, pfets on vdd
set tree_y $tree_offset
set tree_sign 1
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$inverter_x0 + $k * $inverter_pitch}]
    place sky130_fd_pr__pfet_01v8 pi$k $x [ty -2.8] w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
    place sky130_fd_pr__nfet_01v8 ni$k [expr {$x + 0.18}] [ty -1.0] w 0.42 l 1 nf 1 guard 0 topc 0 botc 1

    # gate pads joined, then up to m3 and to the trim track
    trect m1 [expr {$x + 0.49}] -2.25 [expr {$x + 1.45}] -1.215
    set gate [expr {$x + 0.97}]
    stack $gate [ty -1.73]
    tvwire m3 $gate -1.73 [track_u [expr {2 * $k}]] 0.3
    via2 $gate [ty [track_u [expr {2 * $k}]]]
    pin trim$k m1 $gate [ty -1.73]

    # drains joined on m2, then to the complement track
    set drain [expr {$x + 1.615}]
    via1 $drain [ty -2.9]
    via1 $drain [ty -0.85]
    tvwire m2 $drain -2.9 1.2 0.2
    set out [expr {$x + 1.85}]
    thwire m2 $drain $out 1.2 0.2
    via2 $out [ty 1.2]
    tvwire m3 $out 1.2 [track_u [expr {2 * $k + 1}]] 0.3
    via2 $out [ty [track_u [expr {2 * $k + 1}]]]
    set track_end(a,[expr {2 * $k}]) $gate
    set track_end(a,[expr {2 * $k + 1}]) $out

    # sources to the rails
    tvwire m1 [expr {$x + 0.325}] -3.0 -4.0 0.23
    tvwire m1 [expr {$x + 0.325}] -0.85 0.3 0.23
}
trect nwell [expr {$inverter_x0 - 0.1}] -4.5 [expr {$inverter_x1 + 0.1}] -2.1
tap_strip nsd [expr {$inverter_x0 + 0.1}] [expr {$inverter_x1 - 0.1}] [ty -4.0]
tap_strip psd [expr {$inverter_x0 + 0.1}] [expr {$inverter_x1 - 0.1}] [ty 0.3]


# tree B's select tracks held at code 32
for {set bit 0} {$bit < 6} {incr bit} {
    set high [expr {($held_code >> $bit) & 1}]
    set track_end(b,[expr {2 * $bit}]) [expr {$high ? $x_vdd : $x_vss}]
    set track_end(b,[expr {2 * $bit + 1}]) [expr {$high ? $x_vss : $x_vdd}]
}
foreach tree {a b} {
    for {set track 0} {$track < 12} {incr track} {
        hwire m2 -0.3 $track_end($tree,$track) $track_y($tree,$track) 0.14
        if {$tree eq "b"} { via2 $track_end(b,$track) $track_y(b,$track) }
        if {$tree eq "b" && $track > 0 && $track_end(b,$track) == $track_end(b,[expr {$track - 1}])} {
            vwire m2 $track_end(b,$track) $track_y(b,$track) $track_y(b,[expr {$track - 1}]) 0.4
        }
    }
}

# supply verticals on the right
set vdd_y [ty -4.0]
hwire m1 [expr {$inverter_x1 - 0.1}] $x_vdd $vdd_y 0.36
stack $x_vdd $vdd_y
vwire m3 $x_vdd $vdd_y $track_y(b,11) 0.3
pin vdd m1 [expr {$inverter_x1 + 0.4}] $vdd_y
set rail_y [ty 0.3]
hwire m1 [expr {$inverter_x1 - 0.1}] $x_vss $rail_y 0.36
stack $x_vss $rail_y
stack $x_vss $strip_y(b)
vwire m3 $x_vss $rail_y $strip_y(b) 0.3

# fixed sections and the sense lead in a row above tree A
set row_top [expr {$strip_y(a) + 0.3}]
set lead_y [expr {$row_top + 0.4 + 1.535}]
set lead_l 73.1
set lead_head [expr {$lead_l / 2.0 + 1.0}]
set root_x $root(a)
set lead_x [expr {$root_x + $lead_head}]
place_turned sky130_fd_pr__res_high_po_1p41 rlead $lead_x $lead_y w 1.41 l $lead_l nx 1 guard 1
set sense_x [expr {$lead_x + $lead_head}]
pin sense_a m1 $sense_x $lead_y

# tree outputs: A up to the lead, B down to its pin
set tree_y $tree_offset
set tree_sign 1
tvwire m3 $root_x $join_u(out) [expr {$lead_y - $tree_y}] 0.3
stack $root_x $lead_y
set tree_y [expr {-$tree_offset}]
set tree_sign -1
set sense_b_y [ty [expr {$tap_u + 0.9}]]
tvwire m3 $root(b) $join_u(out) [expr {$tap_u + 0.9}] 0.3
pin sense_b m3 $root(b) $sense_b_y

# a_lo to a_s to a_hi, and the same for B: nd section then poly section
set nd_l 13.09
set nd_head [expr {$nd_l / 2.0 + 0.27}]
set po_l 1.03
set po_head [expr {$po_l / 2.0 + 1.0}]
set x 1.0
foreach part {sa_n sa_p sb_p sb_n} {
    if {[string index $part end] eq "n"} {
        set half [expr {$nd_head + 1.035}]
        place_turned sky130_fd_pr__res_generic_nd r$part [expr {$x + $half}] $lead_y w 1 l $nd_l nx 1 guard 1
        set head($part) $nd_head
    } else {
        set half [expr {$po_head + 1.91}]
        place_turned sky130_fd_pr__res_high_po_1p41 r$part [expr {$x + $half}] $lead_y w 1.41 l $po_l nx 1 guard 1
        set head($part) $po_head
    }
    set part_x($part) [expr {$x + $half}]
    set x [expr {$x + 2 * $half + 0.6}]
}
proc head_x {part side} {
    global part_x head
    return [expr {$part_x($part) + $side * $head($part)}]
}
hwire m1 [head_x sa_n 1] [head_x sa_p -1] $lead_y 0.5
hwire m1 [head_x sb_p 1] [head_x sb_n -1] $lead_y 0.5

# left margin verticals
set x_a_lo -4.6
set x_b_lo -5.4
set x_vref -6.2
set x_ground -7.0

# a_lo and b_lo: from the first string node along the join row, then up the left margin
foreach tree {a b} x_margin [list $x_a_lo $x_b_lo] {
    hwire m2 $x_margin [lindex $node_via($tree,0) 0] $join_y($tree) 0.2
    via2 $x_margin $join_y($tree)
}
vwire m3 $x_a_lo $join_y(a) $lead_y 0.3
hwire m3 $x_a_lo [head_x sa_n -1] $lead_y 0.3
stack [head_x sa_n -1] $lead_y
pin a_lo m1 [head_x sa_n -1] $lead_y
set high_y [expr {$lead_y + 1.0}]
vwire m3 $x_b_lo $join_y(b) $high_y 0.3
hwire m3 $x_b_lo [head_x sb_n 1] $high_y 0.3
vwire m3 [head_x sb_n 1] $high_y $lead_y 0.3
stack [head_x sb_n 1] $lead_y
pin b_lo m1 [head_x sb_n 1] $lead_y

# a_hi and b_hi: from the last string node along the join row, then up the right margin
set low_y [expr {$lead_y - 1.0}]
foreach tree {a b} x_margin [list $x_a_hi $x_b_hi] target_y [list $low_y $high_y] part {sa_p sb_p} side {1 -1} {
    hwire m2 [lindex $node_via($tree,64) 0] $x_margin $join_y($tree) 0.2
    via2 $x_margin $join_y($tree)
    vwire m3 $x_margin $join_y($tree) $target_y 0.3
    via2 $x_margin $target_y
    set hx [head_x $part $side]
    hwire m2 $hx $x_margin $target_y 0.2
    vwire m2 $hx $target_y $lead_y 0.2
    via1 $hx $lead_y
}
pin a_hi m1 [head_x sa_p 1] $lead_y
pin b_hi m1 [head_x sb_p -1] $lead_y

# vref to both wells
foreach tree {a b} {
    hwire m1 $x_vref -1.2 $well_y($tree) 0.36
    stack $x_vref $well_y($tree)
}
vwire m3 $x_vref $well_y(b) $well_y(a) 0.3
pin vref m3 $x_vref 0

# vss: guard ring and both substrate strips
hwire m1 $x_ground [expr {$ring_x1 + 0.3}] 0 0.36
foreach y [list 0 $strip_y(a) $strip_y(b)] { stack $x_ground $y }
vwire m3 $x_ground $strip_y(b) $strip_y(a) 0.3
pin vss m1 [expr {$ring_x1 + 0.3}] 0

finish trim_ladder
