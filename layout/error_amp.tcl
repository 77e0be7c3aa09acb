# error_amp layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load error_amp -silent
units internal
snap internal

# Two rows face one channel: the pfets above with their gates at the bottom, the
# nfets and Rz below with their gates and heads at the top. Each row has its own
# tracks on m1, terminals reach them on m2, and a net in both meets on a riser at
# the left. The ring tap of every unit sits on an m1 rail along the outer edge.
set riser_x 1.0
set row_x 2.5
set track_pitch 0.7

# ring tap contacts along one edge of a unit's ring, under the row's m1 rail
proc rail_contacts {x1 x2 y} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 1.0}]} { mcon $x $y }
}

proc range_of {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} { lappend values $k }
    return $values
}

# One transistor unit of nf fingers. Row "n" has its gates at the top and its rail
# at the bottom, row "p" the reverse; y is the bbox edge on the channel side.
# roles lists each source or drain column's net, left to right; a column on the
# rail's net is tied to the rail, and "dummy" ties the whole unit to its ring.
proc fet {name device row w l nf x y gate roles} {
    global pins
    set height [expr {$w + ($row eq "n" ? 1.79 : 1.84)}]
    set yc [expr {$row eq "n" ? $y - $height / 2.0 : $y + $height / 2.0}]
    set flags [expr {$row eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set bbox [place $device $name $x $yc w $w l $l nf $nf {*}$flags]
    lassign $bbox x1 y1 x2 y2
    set pitch [expr {$l + 0.29}]
    if {$row eq "n"} {
        set edge [expr {$y1 + 0.74 + $w}]
        set rail_y [expr {$y1 + 0.265}]
        set sd_y [expr {$edge - 0.3}]
        set gate_y [expr {$edge + 0.28}]
        set ring_y [expr {$y2 - 0.265}]
        set strip_end [expr {$y1 + 0.74}]
    } else {
        set edge [expr {$y2 - 0.74 - $w}]
        set rail_y [expr {$y2 - 0.265}]
        set sd_y [expr {$edge + 0.3}]
        set gate_y [expr {$edge - 0.32}]
        set ring_y [expr {$y1 + 0.265}]
        set strip_end [expr {$y2 - 0.74}]
    }
    rail_contacts $x1 $x2 $rail_y

    if {$roles eq "dummy"} {
        # gate to the ring on its own side, outer columns sideways to the ring
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$x1 + 0.835 + ($k + 0.5) * $pitch}]
            rect li [expr {$gx - 0.4}] $gate_y [expr {$gx + 0.4}] $ring_y
        }
        set mid [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.3}] [expr {$mid - 0.5}] [expr {$x1 + 0.8}] [expr {$mid + 0.5}]
        rect li [expr {$x2 - 0.8}] [expr {$mid - 0.5}] [expr {$x2 - 0.3}] [expr {$mid + 0.5}]
        return $bbox
    }

    set rail_net [expr {$row eq "n" ? "vss" : "vdd"}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x1 + 0.835 + $k * $pitch}]
        set net [lindex $roles $k]
        if {$net eq $rail_net} {
            vwire m1 $sx $strip_end $rail_y 0.23
        } else {
            lappend pins($net) [list $sx $sd_y $row]
        }
    }

    # every gate pad of the unit joined on m1, one via in the middle finger
    set first [expr {$x1 + 0.835 + 0.5 * $pitch}]
    set last [expr {$x1 + 0.835 + ($nf - 0.5) * $pitch}]
    if {$nf > 1} { hwire m1 $first $last $gate_y 0.23 }
    lappend pins($gate) [list [expr {$x1 + 0.835 + (($nf - 1) / 2 + 0.5) * $pitch}] $gate_y $row]
    return $bbox
}

# tracks count away from their own row
set tracks(n) {pgate comp tail nbias}
set tracks(p) {en pgate out_b}
set channel_top [expr {1.8 + ([llength $tracks(n)] + [llength $tracks(p)] - 1) * $track_pitch + 0.7}]
foreach row {n p} start [list 0.9 [expr {$channel_top - 0.9}]] sign {1 -1} {
    set number 0
    foreach net $tracks($row) {
        set track_y($row,$net) [expr {$start + $sign * $number * $track_pitch}]
        incr number
    }
}

# Rz: series units in line, joined at alternate ends so that both ends face the channel
set rz_units 12
set rz_l 12.4
set rz_height [expr {$rz_l + 5.82}]
lassign [place sky130_fd_pr__res_high_po_1p41 rz $row_x [expr {-$rz_height / 2.0}] \
    w 1.41 l $rz_l nx $rz_units m 1] x1 y1 x2 y2
rail_contacts $x1 $x2 [expr {$y1 + 0.265}]
set rz_rail [expr {$y1 + 0.265}]
hwire m1 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $rz_rail 0.3
for {set k 0} {$k < $rz_units - 1} {incr k} {
    set head_y [expr {$k % 2 ? $y2 - 1.91 : $y1 + 1.91}]
    hwire m1 [expr {$x1 + 1.535 + $k * 1.89}] [expr {$x1 + 1.535 + ($k + 1) * 1.89}] $head_y 0.5
}
lappend pins(pgate) [list [expr {$x1 + 1.535}] [expr {$y2 - 1.91}] n]
lappend pins(comp) [list [expr {$x1 + 1.535 + ($rz_units - 1) * 1.89}] [expr {$y2 - 1.91}] n]
set rz_right $x2

# tail copies either side of the nbias diode, dummies at both ends
set x [expr {$rz_right + 1.0}]
foreach {name gate roles} {
    tail_dummy_l - dummy
    tail_a nbias {vss tail}
    diode nbias {vss nbias}
    tail_b nbias {tail vss}
    tail_dummy_r - dummy
} {
    lassign [fet $name sky130_fd_pr__nfet_01v8 n 20 4 1 $x 0 $gate $roles] x1 y1 x2 y2
    if {$name eq "tail_dummy_l"} { set tail_left $x1 }
    set x $x2
}
set tail_bottom $y1
set tail_rail [expr {$y1 + 0.265}]
hwire m1 [expr {$tail_left + 0.2}] [expr {$x2 - 0.2}] $tail_rail 0.3

# the two ground rails meet in the gap
rect m1 [expr {$rz_right - 0.4}] [expr {min($rz_rail, $tail_rail) - 0.15}] \
    [expr {$tail_left + 0.4}] [expr {max($rz_rail, $tail_rail) + 0.15}]
pin vss m1 [expr {$row_x + 1.0}] $rz_rail

# Cc lies over the tail row and the channel, and the load pair starts above its plate
# so that no plate covers part of the pair
set cc_side 28.6
set cc_height [expr {$cc_side + 0.4}]
set load_bottom [expr {max($channel_top, $tail_bottom + $cc_height + 0.5)}]

# load pair: units of one finger in ABBA ABBA order, the second half mirrored,
# so both devices share a centroid and see both source sides equally
set x $row_x
set order {A B B A A B B A}
set half [expr {[llength $order] / 2}]
set units [list [list load_dummy_l - dummy]]
foreach role $order index [range_of [llength $order]] {
    set drain [expr {$role eq "A" ? "pgate" : "out_b"}]
    set roles [expr {$index < $half ? [list vdd $drain] : [list $drain vdd]}]
    lappend units [list load_[string tolower $role]$index out_b $roles]
}
lappend units [list load_dummy_r - dummy]
foreach unit $units {
    lassign $unit name gate roles
    lassign [fet $name sky130_fd_pr__pfet_01v8 p 50 4 1 $x $load_bottom $gate $roles] x1 y1 x2 y2
    set x $x2
}
set load_rail [expr {$y2 - 0.265}]
hwire m1 [expr {$row_x + 0.2}] [expr {$x2 - 0.2}] $load_rail 0.3
pin vdd m1 [expr {$row_x + 1.0}] $load_rail

# EN switch after the pair; its own rail climbs to the pair's
lassign [fet off sky130_fd_pr__pfet_01v8 p 0.42 1 1 [expr {$x + 1.5}] $load_bottom en {vdd pgate}] x1 y1 x2 y2
set off_x [expr {($x1 + $x2) / 2.0}]
hwire m1 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.265}] 0.3
vwire m1 $off_x [expr {$y2 - 0.265}] $load_rail 0.3
hwire m1 [expr {$x - 0.2}] $off_x $load_rail 0.3
set right_edge $x2

# Cc over the tail row, its right edge on the block's. The top plate reaches the comp
# track through a via stack left of the metal3 plate, 1.34 um clear of it (capm.11).
lassign [place sky130_fd_pr__cap_mim_m3_1 cc [expr {$right_edge - $cc_side - 1.86}] \
    [expr {$tail_bottom + $cc_height / 2.0}] w $cc_side l $cc_side wmax $cc_side lmax $cc_side] x1 y1 x2 y2
set stack_x [expr {$x1 - 1.8}]
set stack_y $track_y(n,comp)
hwire m4 $stack_x [expr {$x1 + 1.5}] $stack_y 0.6
via3 $stack_x $stack_y
via2 $stack_x $stack_y
via1 $stack_x $stack_y
lappend pins(comp) [list $stack_x $stack_y n]
pin vref m3 [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 1.0}]

# stubs on m2 from every terminal to its track, tracks on m1
foreach net [array names pins] {
    foreach pin $pins($net) {
        lassign $pin px py row
        set ty $track_y($row,$net)
        if {abs($py - $ty) > 0.01} {
            via1 $px $py
            vwire m2 $px $py $ty 0.3
            via1 $px $ty
        }
        lappend track_x($row,$net) $px
    }
}
set track_x(n,pgate) [linsert $track_x(n,pgate) 0 $riser_x]
set track_x(p,pgate) [linsert $track_x(p,pgate) 0 $riser_x]
foreach key [array names track_x] {
    lassign [split $key ,] row net
    set xs $track_x($key)
    hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y($key) 0.3
}

# pgate meets itself on the riser
via1 $riser_x $track_y(n,pgate)
via1 $riser_x $track_y(p,pgate)
vwire m2 $riser_x $track_y(n,pgate) $track_y(p,pgate) 0.3

foreach net {pgate out_b tail nbias en} {
    set row [expr {$net in $tracks(n) ? "n" : "p"}]
    pin $net m1 [tcl::mathfunc::min {*}$track_x($row,$net)] $track_y($row,$net)
}

finish error_amp
