# bgr_core layout from the kit's device generators (Magic, batch mode)

# Leg material, the second material of every R_A and R_B leg: device, unit size and units a leg.
# The rest is where its generator puts things: column pitch, m1 head pad centre past l/2,
# guard ring and head li edges from the column centre, and the li tie of a dummy head.
set leg(device) sky130_fd_pr__res_generic_nd
set leg(w) 1
set leg(l) 27.20
set leg(upper) 12
set leg(lower) 5
set leg(pitch) 1.3
set leg(pad) 0.27
set leg(ring) 0.94
set leg(head) 0.3
set leg(tie) 0.37
set leg(tie_half) 0.085

# res_high_po units, all 1.41 um wide
set poly(pitch) 1.89
set poly(pad) 1.0
set poly(ring) 1.185
set poly(head) 0.6
set poly(tie) 1.0
set poly(tie_half) 0.1
set po_l 10.66
set po_upper 5
set po_lower 2
set r1_l 34.45
set r1_units 2
set rg_l 19.21
set rh_l 21.61
set rh_units 21

# input pair, left to right
set pair_order {D A B B A A B B A D}

source layout/draw.tcl

load bgr_core -silent
units internal
snap internal

# resistor row: blocks left to right, each a generator array centred on y = 0
set leg_units [expr {2 * ($leg(upper) + $leg(lower))}]
set po_units [expr {2 * ($po_upper + $po_lower)}]
set blocks [list \
    [list rh sky130_fd_pr__res_high_po_1p41 1.41 $rh_l [expr {$rh_units + 2}] poly] \
    [list rg sky130_fd_pr__res_high_po_1p41 1.41 $rg_l 3 poly] \
    [list po sky130_fd_pr__res_high_po_1p41 1.41 $po_l [expr {$po_units + 2}] poly] \
    [list r1 sky130_fd_pr__res_high_po_1p41 1.41 $r1_l [expr {$r1_units + 2}] poly] \
    [list leg $leg(device) $leg(w) $leg(l) [expr {$leg_units + 2}] leg]]

set x 0.0
set row_top 0.0
foreach block $blocks {
    lassign $block name device width length units kind
    array unset material
    array set material [array get $kind]
    set bbox [place $device $name $x 0 w $width l $length nx $units m 1]
    set span [expr {($units - 1) * $material(pitch)}]
    set first($name) [expr {($x + [lindex $bbox 2] - $span) / 2.0}]
    set pitch($name) $material(pitch)
    set count($name) $units
    set pad($name) [expr {$length / 2.0 + $material(pad)}]
    set ring($name) $material(ring)
    set head($name) $material(head)
    set tie($name) [expr {$length / 2.0 + $material(tie)}]
    set tie_half($name) $material(tie_half)
    set row_top [expr {max($row_top, [lindex $bbox 3])}]
    set x [expr {[lindex $bbox 2] + 0.8}]
}

proc column {block index} {
    global first pitch
    return [expr {$first($block) + $index * $pitch($block)}]
}

# Series chains: consecutive units meet at alternate ends, so a chain is a serpentine.
# Each pin is {block index side}; internal nodes take the chain's name and a number.
proc chain {name block indices from to start} {
    global pins
    set side $start
    set net $from
    set last [expr {[llength $indices] - 1}]
    set position 0
    foreach index $indices {
        lappend pins($net) [list $block $index $side]
        set side [flip $side]
        set net [expr {$position == $last ? $to : "${name}$position"}]
        lappend pins($net) [list $block $index $side]
        incr position
    }
    return $side
}

proc range {start step count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} { lappend values [expr {$start + $k * $step}] }
    return $values
}

# scale: R_h from vbg to vss, R_g from vbg to vref
chain h rh [range 1 1 $rh_units] vbg vss bottom
chain g rg {1} vbg vref bottom

# R_A and R_B units in ABBA order along each material's row, upper legs first,
# so both branches share one centroid and a linear sheet gradient cancels in their ratio
proc abba {count} {
    set order(A) {}
    set order(B) {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        lappend order([expr {(($k + 1) >> 1) & 1 ? "B" : "A"}]) [expr {$k + 1}]
    }
    return [list $order(A) $order(B)]
}
lassign [abba [expr {$po_upper + $po_lower}]] po_a po_b
lassign [abba [expr {$leg(upper) + $leg(lower)}]] leg_a leg_b
set po_last [expr {$po_upper - 1}]
set leg_last [expr {$leg(upper) - 1}]

# poly part of the upper legs, then the leg material
set side_au [chain pau po [lrange $po_a 0 $po_last] vbg au bottom]
set side_bu [chain pbu po [lrange $po_b 0 $po_last] vbg bu bottom]
chain nau leg [lrange $leg_a 0 $leg_last] au a_hi $side_au
chain nbu leg [lrange $leg_b 0 $leg_last] bu b_hi $side_bu

# lower legs end at the bottom, where the emitters are
set start [expr {$leg(lower) % 2 ? "top" : "bottom"}]
chain nal leg [lrange $leg_a $leg(upper) end] a_lo al $start
chain nbl leg [lrange $leg_b $leg(upper) end] b_lo bl $start
chain pal po [lrange $po_a $po_upper end] al ea bottom
chain pbl po [lrange $po_b $po_upper end] bl eb bottom

# R1 from eb to the Q2 emitters
chain r r1 [range 1 1 $r1_units] eb e2 bottom

# dummies at both ends of every block: both heads tied to the guard ring in li
foreach block [array names count] {
    foreach index [list 0 [expr {$count($block) - 1}]] dir {-1 1} {
        set column [column $block $index]
        foreach sign {1 -1} {
            set y [expr {$sign * $tie($block)}]
            rect li [expr {$column + $dir * ($ring($block) + 0.05)}] [expr {$y - $tie_half($block)}] \
                [expr {$column + $dir * $head($block)}] [expr {$y + $tie_half($block)}]
        }
    }
}

# channel tracks above and below the row; strap nets of chain B one track out from chain A
set track_of {au 2 bu 3 vbg 4 al 5 bl 6 ea 7 eb 8 e2 9}
proc track_number {net} {
    global track_of
    if {[dict exists $track_of $net]} { return [dict get $track_of $net] }
    if {[regexp {^[pn]b} $net]} { return 1 }
    return 0
}

set ends {vref a_hi a_lo b_hi b_lo}
set used(top) {}
set used(bottom) {}
foreach net [array names pins] {
    if {$net eq "vss" || $net in $ends} continue
    foreach pin $pins($net) {
        set side [lindex $pin 2]
        set number [track_number $net]
        if {$number ni $used($side)} { lappend used($side) $number }
    }
}
set track_pitch 0.9
foreach side {top bottom} sign {1 -1} {
    set position 0
    foreach number [lsort -integer $used($side)] {
        set track_y($side,$number) [expr {$sign * ($row_top + 0.8 + $position * $track_pitch)}]
        incr position
    }
    set channel_edge($side) [expr {$sign * ($row_top + 0.8 + $position * $track_pitch)}]
}

proc head_y {block side} {
    global pad
    return [expr {$side eq "top" ? $pad($block) : -$pad($block)}]
}

foreach net [lsort [array names pins]] {
    foreach side {top bottom} {
        set columns {}
        foreach pin $pins($net) {
            lassign $pin block index pin_side
            if {$pin_side eq $side} { lappend columns [list $block $index] }
        }
        if {![llength $columns]} continue

        # the last R_h unit meets its dummy neighbour, which is on the guard ring
        if {$net eq "vss"} {
            foreach item $columns {
                lassign $item block index
                set y [head_y $block $side]
                hwire m1 [column $block $index] [column $block [expr {$index + 1}]] $y 0.4
            }
            continue
        }

        # ports with a single pin run out to the channel edge and are labelled there
        if {$net in $ends} {
            lassign [lindex $columns 0] block index
            set x [column $block $index]
            vwire m1 $x [head_y $block $side] $channel_edge($side) 0.36
            pin $net m1 $x $channel_edge($side)
            continue
        }

        set y $track_y($side,[track_number $net])
        set xs {}
        foreach item $columns {
            lassign $item block index
            set x [column $block $index]
            vwire m1 $x [head_y $block $side] $y 0.36
            via1 $x $y
            lappend xs $x
        }
        set track_x($net) $xs
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.34
        if {$net eq "vbg"} { pin vbg m2 [lindex $xs 0] $y }
    }
}

# input pair, one generated device a finger, between two dummies
set pair_top [expr {$channel_edge(bottom) - 1.2}]

# one finger as generated: half height, gate pad, source and drain strips, channel centre
set finger_half 13.34
set gate_pad 12.62
set drain_offset 5.145
set channel_offset -0.155
set pair_x 0.0
set finger 0
foreach role $pair_order {
    set bbox [place sky130_fd_pr__nfet_01v8 m$finger $pair_x [expr {$pair_top - 2.2 - $finger_half}] \
        w 25 l 10 nf 1 topc 1 botc 0]
    set finger_x($finger) [expr {($pair_x + [lindex $bbox 2]) / 2.0}]
    set finger_role($finger) $role
    set pair_x [lindex $bbox 2]
    incr finger
}
set finger_y [expr {$pair_top - 2.2 - $finger_half}]
set pair_bottom [expr {$finger_y - $finger_half}]
set pair_right $pair_x

# gates up to the pair's own tracks, source and drain down to tracks under it
set gate_y(A) [expr {$pair_top - 1.4}]
set gate_y(B) [expr {$pair_top - 0.5}]
set sd_y(tail) [expr {$pair_bottom - 0.8}]
set sd_y(A) [expr {$pair_bottom - 1.7}]
set sd_y(B) [expr {$pair_bottom - 2.6}]
foreach finger [lsort -integer [array names finger_x]] {
    set cx $finger_x($finger)
    set cy $finger_y
    set role $finger_role($finger)
    if {$role eq "D"} {
        # dummy: gate, source and drain tied to its guard ring in li
        rect li [expr {$cx - 0.5}] [expr {$cy + $gate_pad + 0.03}] [expr {$cx + 0.5}] [expr {$cy + $gate_pad + 0.48}]
        foreach sign {-1 1} {
            rect li [expr {$cx + $sign * ($drain_offset + 0.005)}] [expr {$cy - 0.5}] \
                [expr {$cx + $sign * ($drain_offset + 0.555)}] [expr {$cy + 0.5}]
        }
        continue
    }
    vwire m1 $cx [expr {$cy + $gate_pad}] $gate_y($role) 0.36
    via1 $cx $gate_y($role)
    lappend gate_xs($role) $cx
    foreach sign {-1 1} net [list tail $role] {
        set x [expr {$cx + $sign * $drain_offset}]
        via1 $x [expr {$cy + $channel_offset}]
        vwire m2 $x [expr {$cy + $channel_offset}] $sd_y($net) 0.34
        via1 $x $sd_y($net)
        lappend sd_xs($net) $x
    }
}
foreach role {A B} gate {sense_a sense_b} drain {out_a out_b} {
    hwire m2 [tcl::mathfunc::min {*}$gate_xs($role)] [tcl::mathfunc::max {*}$gate_xs($role)] $gate_y($role) 0.34
    pin $gate m2 [lindex $gate_xs($role) 0] $gate_y($role)
    hwire m1 [tcl::mathfunc::min {*}$sd_xs($role)] [tcl::mathfunc::max {*}$sd_xs($role)] $sd_y($role) 0.34
    pin $drain m1 [lindex $sd_xs($role) 0] $sd_y($role)
}
hwire m1 [tcl::mathfunc::min {*}$sd_xs(tail)] [tcl::mathfunc::max {*}$sd_xs(tail)] $sd_y(tail) 0.34
pin tail m1 [lindex $sd_xs(tail) 0] $sd_y(tail)

# pnp array, 5 by 5 at the generator's own step, right of the pair
set step 6.44
set array_size [expr {4 * $step + 6.7}]
set px [expr {$pair_right + 4.0}]
set py [expr {$pair_top - 1.0 - $array_size}]

# The generator returns an array instance, and select cell gives its first element.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q nx 5 ny 5
select cell q
lassign [box values] x1 y1
move e [expr {[u $px] - $x1}]i
move n [expr {[u $py] - $y1}]i
select clear

# base on the collector ring, emitters on m2 rows, Q1 in the centre on m3
set bus_left [expr {$px - 2.6}]
set bus_right [expr {$px + $array_size + 2.6}]
for {set row 0} {$row < 5} {incr row} {
    set ey [expr {$py + $row * $step + 3.35}]
    for {set col 0} {$col < 5} {incr col} {
        set ox [expr {$px + $col * $step}]
        set oy [expr {$py + $row * $step}]
        rect li [expr {$ox + 3.0}] [expr {$oy + 0.5}] [expr {$ox + 3.4}] [expr {$oy + 1.0}]
        via1 [expr {$ox + 3.35}] $ey
    }
    if {$row == 2} {
        hwire m2 $bus_left [expr {$px + $step + 3.35}] $ey 0.6
        hwire m2 [expr {$px + 3 * $step + 3.35}] $bus_right $ey 0.6
    } else {
        hwire m2 $bus_left $bus_right $ey 0.6
    }
}
vwire m2 $bus_left [expr {$py + 3.35}] [expr {$py + 4 * $step + 3.35}] 0.6
vwire m2 $bus_right [expr {$py + 3.35}] [expr {$py + 4 * $step + 3.35}] 0.6

# guard ring: p+ tap, li, and m1 that carries the vss port
foreach {inner outer layer} {0.6 1.2 psd 0.6 2.0 li 1.35 1.85 m1} {
    rect $layer [expr {$px - $outer}] [expr {$py - $outer}] [expr {$px + $array_size + $outer}] [expr {$py - $inner}]
    rect $layer [expr {$px - $outer}] [expr {$py + $array_size + $inner}] [expr {$px + $array_size + $outer}] [expr {$py + $array_size + $outer}]
    rect $layer [expr {$px - $outer}] [expr {$py - $outer}] [expr {$px - $inner}] [expr {$py + $array_size + $outer}]
    rect $layer [expr {$px + $array_size + $inner}] [expr {$py - $outer}] [expr {$px + $array_size + $outer}] [expr {$py + $array_size + $outer}]
}
foreach {inner outer layer} {0.815 0.985 psc 1.515 1.685 mcon} {
    rect $layer [expr {$px - $outer}] [expr {$py - $outer + 0.3}] [expr {$px - $inner}] [expr {$py + $array_size + $outer - 0.3}]
    rect $layer [expr {$px + $array_size + $inner}] [expr {$py - $outer + 0.3}] [expr {$px + $array_size + $outer}] [expr {$py + $array_size + $outer - 0.3}]
}
pin vss m1 [expr {$px - 1.6}] [expr {$py + $array_size / 2.0}]

# Q1 emitter and the Q2 bus up to their channel tracks on m3
set q1_x [expr {$px + 2 * $step + 3.35}]
set q1_y [expr {$py + 2 * $step + 3.35}]
set bus_top [expr {$py + 4 * $step + 3.35}]
foreach net {ea e2} x [list $q1_x $bus_right] y [list $q1_y $bus_top] {
    set track $track_y(bottom,[track_number $net])
    via2 $x $y
    vwire m3 $x $y $track 0.5
    via2 $x $track
    hwire m2 [lindex $track_x($net) 0] $x $track 0.34
}

# sense B lead: a MIM in the free corner right of the resistor row. Its bottom plate
# reaches vref through the generator's metal4 strip and a metal3 run along the top
# edge; its top plate drops through a via stack under the plate to a metal3 run in
# the channel, above the Q1 riser, and down to the B gate track. Both runs keep
# 1.34 um clear of the plate (capm.11), and metal4 reaches no further than their via stacks.
set lead_w 13.5
set lead_l 19
set lead_x [expr {[column leg [expr {$count(leg) - 1}]] + 1.9}]
set lead_top [expr {$channel_edge(top) - 2.0}]
lassign [place sky130_fd_pr__cap_mim_m3_1 lead $lead_x [expr {$lead_top - ($lead_l + 0.4) / 2.0}] \
    w $lead_w l $lead_l wmax $lead_w lmax $lead_l] x1 y1 x2 y2

set vref_x [column rg 1]
set vref_y [expr {$channel_edge(top) - 0.35}]
set strip_x [expr {$x2 - 0.26}]
via1 $vref_x $vref_y
via2 $vref_x $vref_y
hwire m3 $vref_x $strip_x $vref_y 0.5
via3 $strip_x $vref_y
vwire m4 $strip_x [expr {$y2 - 1.0}] $vref_y 0.48

set drop_x [expr {$x1 + 1.5}]
set drop_y [expr {$y1 - 1.8}]
set run_y [expr {$track_y(bottom,[track_number ea]) + 1.4}]
set stack_x [expr {[lindex $gate_xs(B) end] - 1.0}]
vwire m4 $drop_x [expr {$y1 + 1.0}] $drop_y 0.6
via3 $drop_x $drop_y
vwire m3 $drop_x $drop_y $run_y 0.5
hwire m3 $stack_x $drop_x $run_y 0.5
vwire m3 $stack_x $run_y $gate_y(B) 0.5
via2 $stack_x $gate_y(B)

finish bgr_core
