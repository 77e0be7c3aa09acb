# pgood layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load pgood -silent
units internal
snap internal

# Four rows in two bands. In each band the upper row has its gates at the bottom and
# the lower row its gates at the top, so both face one channel of m1 tracks that they
# reach on m2. Nets in both channels meet on m2 risers at the left, beside the stubs of
# the reference string, which lies on its side under the rows.
set track_pitch 0.5
set track_margin 0.8
set stub_gap 0.48

# tracks of each channel, top to bottom: upper row's own nets, shared, lower row's own
set tracks(1) {pbias vref_low headroom_low leg_low good_n pgood enable_n good en
    level_tail vref room_tail shift_vdd leg_tail ref_c kick}
set tracks(2) {vdd tap pref vref en level_tail shift_ref room_tail shift_vref leg_tail
    emitter shift_vdd pbias good nbias}
set risers {vdd pbias en good level_tail vref room_tail shift_vdd leg_tail}
set riser_left 3.4
set row_x [expr {$riser_left + [llength $risers] * 0.5 + 0.6}]

proc rail_contacts {x1 x2 y} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 1.0}]} { mcon $x $y }
}

# Place a generated cell turned a quarter turn anticlockwise with its lower left at x, y.
proc place_turned {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    clockwise 270
    lassign [box values] x1 y1 x2 y2
    move e [expr {[u $x] - $x1}]i
    move n [expr {[u $y] - $y1}]i
    select clear
    return [list $x $y [expr {$x + ($x2 - $x1) / 200.0}] [expr {$y + ($y2 - $y1) / 200.0}]]
}

# One transistor of nf fingers. On side "down" its top is at edge and its gates at the
# bottom; on side "up" its bottom is at edge and its gates at the top. roles lists each
# column's net, repeated across the fingers; the rail's net is tied to the rail on the
# far side and "-" leaves the column to a strap.
proc fet {name device w l nf x edge side gate roles} {
    global pins channel
    set nfet [string match *nfet* $device]
    set height [expr {$w + ($nfet ? 1.79 : 1.84)}]
    set rail_net [expr {$nfet ? "vss" : "vdd"}]
    set pin_offset [expr {min(0.3, $w / 2.0)}]
    if {$side eq "down"} {
        lassign [place $device $name $x [expr {$edge - $height / 2.0}] \
            w $w l $l nf $nf topc 0 botc 1] x1 y1 x2 y2
        set inner [expr {$y2 - 0.74}]
        set outer [expr {$inner - $w}]
        set rail_y [expr {$y2 - 0.265}]
        set sd_y [expr {$outer + $pin_offset}]
        set gate_y [expr {$outer - 0.3}]
    } else {
        lassign [place $device $name $x [expr {$edge + $height / 2.0}] \
            w $w l $l nf $nf topc 1 botc 0] x1 y1 x2 y2
        set inner [expr {$y1 + 0.74}]
        set outer [expr {$inner + $w}]
        set rail_y [expr {$y1 + 0.265}]
        set sd_y [expr {$outer - $pin_offset}]
        set gate_y [expr {$outer + 0.28}]
    }
    rail_contacts $x1 $x2 $rail_y
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x1 + 0.835 + $k * $pitch}]
        set net [lindex $roles [expr {$k % [llength $roles]}]]
        if {$net eq $rail_net} {
            vwire m1 $sx $inner $rail_y 0.23
        } elseif {$net ne "-"} {
            lappend pins($channel,$net) [list $sx $sd_y $side]
        }
    }
    if {$nf > 1} {
        hwire m1 [expr {$x1 + 0.835 + 0.5 * $pitch}] [expr {$x1 + 0.835 + ($nf - 0.5) * $pitch}] $gate_y 0.23
    }
    lappend pins($channel,$gate) [list [expr {$x1 + 0.835 + (($nf - 1) / 2 + 0.5) * $pitch}] $gate_y $side]
    return [list $x1 $y1 $x2 $y2]
}

# series join of the facing columns of two neighbours, at the rail end of the narrower
proc strap {x y} {
    hwire m1 [expr {$x - 0.835}] [expr {$x + 0.835}] $y 0.23
}

# a row of units left to right; a unit is {name device w l nf gate roles} or "strap"
proc row {x edge side units} {
    set previous {}
    foreach unit $units {
        if {$unit eq "strap"} {
            set join 1
            continue
        }
        lassign $unit name device w l nf gate roles
        lassign [fet $name $device $w $l $nf $x $edge $side $gate $roles] x1 y1 x2 y2
        if {[info exists join]} {
            set narrow [expr {min($w, $previous)}]
            set y [expr {$side eq "down" ? $edge - 0.74 - $narrow / 2.0 : $edge + 0.74 + $narrow / 2.0}]
            strap $x1 $y
            unset join
        }
        set previous $w
        set x $x2
    }
    return $x
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

# band 1: the loads, the AND chain and the output gate over the comparator inputs
set channel 1
set row1_right [row $row_x 0 down [list \
    [list pbias_diode $pfet 1 4 1 pbias {vdd pbias}] \
    [list pbias_off $pfet 0.42 1 1 en {pbias vdd}] \
    [list level_load $pfet 1 4 1 pbias {vdd vref_low}] \
    [list level_off $pfet 0.42 1 1 en {vref_low vdd}] \
    [list room_load $pfet 1 4 1 pbias {vdd headroom_low}] \
    [list room_off $pfet 0.42 1 1 en {headroom_low vdd}] \
    [list leg_load $pfet 1 4 1 pbias {vdd leg_low}] \
    [list leg_off $pfet 0.42 1 1 en {leg_low vdd}] \
    [list good_level $pfet 2 1 1 vref_low {vdd -}] strap \
    [list good_room $pfet 2 1 1 headroom_low {- -}] strap \
    [list good_leg $pfet 2 1 1 leg_low {- good}] \
    [list gate_pa $pfet 0.42 1 1 good {vdd good_n}] \
    [list gate_pb $pfet 0.42 1 1 en {good_n vdd}] \
    [list out_p $pfet 0.42 1 1 good_n {vdd pgood}] \
    [list enable_n_p $pfet 0.42 1 1 en {vdd enable_n}]]]
hwire m1 [expr {$row_x + 0.2}] [expr {$row1_right - 0.2}] -0.265 0.4
pin vdd m1 [expr {$row1_right - 1.0}] -0.265

set channel_top(1) -3.84
set row2_bottom [expr {$channel_top(1) - 2 * $track_margin - ([llength $tracks(1)] - 1) * $track_pitch - 3.79}]
set row2_right [row $row_x $row2_bottom up [list \
    [list level_in $nfet 2 2 1 vref {level_tail vref_low}] \
    [list level_hyst $nfet 2 2 1 vref {vref_low -}] strap \
    [list level_switch $nfet 0.42 1 1 good {- level_tail}] \
    [list room_in $nfet 1 1 1 shift_vdd {room_tail headroom_low}] \
    [list room_hyst $nfet 1 1 1 shift_vdd {headroom_low -}] strap \
    [list room_switch $nfet 0.42 1 1 good {- room_tail}] \
    [list leg_in $nfet 1 1 1 ref_c {leg_tail leg_low}] \
    [list leg_hyst $nfet 1 1 1 ref_c {leg_low -}] strap \
    [list leg_switch $nfet 0.42 1 1 good {- leg_tail}] \
    [list good_kick $nfet 1 1 1 kick {vss good}] \
    [list good_off $nfet 0.42 1 1 enable_n {good vss}] \
    [list gate_na $nfet 0.42 1 1 good {good_n -}] strap \
    [list gate_nb $nfet 0.42 1 1 en {- vss}] \
    [list out_n $nfet 0.42 1 1 good_n {vss pgood}] \
    [list enable_n_n $nfet 0.42 1 1 en {enable_n vss}]]]

# band 2: followers and the pairs' upper devices over the current sinks
set channel 2
set row3_right [row $row_x $row2_bottom down [list \
    [list level_ref $nfet 2 2 1 tap {vdd level_tail}] \
    [list shift_ref $nfet 4 1 4 pref {vdd shift_ref}] \
    [list room_ref $nfet 4 1 4 shift_ref {vdd room_tail}] \
    [list shift_vref $nfet 4 1 4 vref {vdd shift_vref}] \
    [list room_vref $nfet 4 1 4 shift_vref {vdd room_tail}] \
    [list leg_ref $nfet 4 1 4 emitter {vdd leg_tail}] \
    [list shift_vdd $nfet 1 1 1 en {vdd shift_vdd}]]]

# the shared ground rail of rows 2 and 3, carried to the right edge
set vss_right [expr {$row2_right + 0.8}]
rect m1 [expr {$row_x + 0.2}] [expr {$row2_bottom - 0.465}] $vss_right [expr {$row2_bottom + 0.465}]

set channel_top(2) [expr {$row2_bottom - 5.79}]
set row4_bottom [expr {$channel_top(2) - 2 * $track_margin - ([llength $tracks(2)] - 1) * $track_pitch - 9.96}]

# current sinks, W = 0.5 and L = 8, each turned on its side: source at the bottom,
# drain at the top and the gate on a bar along the right
set x $row_x
foreach {name drain} {
    pbias_sink pbias level_tail_a level_tail level_tail_b level_tail shift_ref_sink shift_ref
    room_tail_a room_tail room_tail_b room_tail shift_vref_sink shift_vref
    leg_tail_a leg_tail leg_tail_b leg_tail shift_vdd_sink shift_vdd good_sink good
} {
    lassign [place_turned $nfet $name $x $row4_bottom w 0.5 l 8 nf 1 topc 0 botc 1] x1 y1 x2 y2
    rail_contacts $x1 $x2 [expr {$y1 + 0.265}]
    vwire m1 [expr {$x1 + 0.99}] [expr {$y1 + 0.72}] [expr {$y1 + 0.265}] 0.23
    lappend pins(2,$drain) [list [expr {$x1 + 0.99}] [expr {$y1 + 9.125}] up]
    lappend pins(2,nbias) [list [expr {$x1 + 1.515}] [expr {$y1 + 8.3}] up]
    set x $x2
}

# The one pnp, base tied to the collector ring as in bgr_core. It sits 0.5 um up and
# 1 um clear of the sinks, because its p+ select would come too close to theirs and to
# the string's (psdm.1).
lassign [place sky130_fd_pr__pnp_05v5_W3p40L3p40 q_ref [expr {$x + 1.0}] [expr {$row4_bottom + 3.85}]] x1 y1 x2 y2
rect li [expr {$x1 + 3.0}] [expr {$y1 + 0.5}] [expr {$x1 + 3.4}] [expr {$y1 + 1.0}]
mcon [expr {$x1 + 1.2}] [expr {$y1 + 0.35}]
mcon [expr {$x1 + 5.5}] [expr {$y1 + 0.35}]
rect m1 [expr {$x1 + 1.03}] $row4_bottom [expr {$x1 + 5.67}] [expr {$y1 + 0.52}]
lappend pins(2,emitter) [list [expr {$x1 + 3.35}] [expr {$y1 + 3.35}] up]
set row4_right $x2

# reference string: eight units on their side, joined at alternate ends, so pref, tap,
# ref_c and the emitter end all sit on the left heads
set string_height 13.02
set string_bottom [expr {$row4_bottom - $string_height}]
lassign [place_turned sky130_fd_pr__res_high_po_1p41 ref 0 $string_bottom \
    w 1 l 62 nx 8 m 1 wmin 1 wmax 1] x1 y1 x2 y2
rail_contacts $x1 $x2 [expr {$y2 - 0.265}]
for {set k 0} {$k < 7} {incr k} {
    set head_x [expr {$k % 2 ? $x1 + 1.9125 : $x2 - 1.9125}]
    vwire m1 $head_x [expr {$y1 + 1.33 + $k * 1.48}] [expr {$y1 + 1.33 + ($k + 1) * 1.48}] 0.5
}
foreach {net unit offset} {pref 0 1.2 tap 1 1.7 ref_c 3 2.2 emitter 7 2.7} {
    set channel_of [expr {$net eq "ref_c" ? 1 : 2}]
    lappend pins($channel_of,$net) [list [expr {$x1 + $offset}] [expr {$y1 + 1.33 + $unit * 1.48}] up]
}

# ground rail of row 4 and the string, joined to the upper rail at the right
rect m1 [expr {$x1 + 0.2}] [expr {$row4_bottom - 0.465}] [expr {$x2 - 0.2}] [expr {$row4_bottom + 0.465}]
vwire m1 [expr {$vss_right - 0.2}] [expr {$row4_bottom}] $row2_bottom 0.4
pin vss m1 [expr {$vss_right - 0.2}] $row4_bottom

# track heights
foreach ch {1 2} {
    set number 0
    foreach net $tracks($ch) {
        set track_y($ch,$net) [expr {$channel_top($ch) - $track_margin - $number * $track_pitch}]
        incr number
    }
}

# Stubs from the two rows must not meet: stop on any pair of nets whose stubs come
# within stub_gap of each other over a common height.
set stubs {}
foreach key [array names pins] {
    lassign [split $key ,] ch net
    foreach pin $pins($key) {
        lassign $pin px py
        lappend stubs [list $net $px [expr {min($py, $track_y($key))}] [expr {max($py, $track_y($key))}]]
    }
}
foreach a $stubs {
    foreach b $stubs {
        lassign $a net_a xa low_a high_a
        lassign $b net_b xb low_b high_b
        if {$net_a ne $net_b && abs($xa - $xb) < $stub_gap && $low_a < $high_b + 0.5 && $low_b < $high_a + 0.5} {
            error "stub clash: $net_a at $xa and $net_b at $xb"
        }
    }
}

# same-net vias closer than their spacing are joined on both metals
foreach key [array names pins] {
    set xs {}
    foreach pin $pins($key) {
        lassign $pin px py
        via1 $px $py
        vwire m2 $px $py $track_y($key) 0.3
        via1 $px $track_y($key)
        foreach other $xs {
            if {abs($other - $px) < 0.5} {
                hwire m1 $other $px $track_y($key) 0.34
                hwire m2 $other $px $track_y($key) 0.34
            }
        }
        lappend xs $px
    }
    set track_x($key) $xs
}

# risers: each net in both channels meets itself at the left; vdd comes down from its rail
set x $riser_left
foreach net $risers {
    set top [expr {$net eq "vdd" ? -0.265 : $track_y(1,$net)}]
    via1 $x $top
    via1 $x $track_y(2,$net)
    vwire m2 $x $top $track_y(2,$net) 0.3
    if {$net eq "vdd"} { hwire m1 $x [expr {$row_x + 0.2}] $top 0.4 }
    foreach ch {1 2} {
        if {[info exists track_x($ch,$net)]} { lappend track_x($ch,$net) $x }
    }
    set x [expr {$x + 0.5}]
}

foreach key [array names track_x] {
    set xs $track_x($key)
    hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y($key) 0.3
}
foreach net {vref pref nbias kick en pgood} {
    set ch [expr {[info exists track_x(1,$net)] ? 1 : 2}]
    pin $net m1 [tcl::mathfunc::min {*}$track_x($ch,$net)] $track_y($ch,$net)
}

finish pgood
