# trim_comparator layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load trim_comparator -silent
units internal
snap internal

set track_pitch 0.8
set pins {}

# Place a generated device with the lower-left corner of its box at x, y; returns its box in um.
proc generate {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[u $x] - $x1}]i
    move n [expr {[u $y] - $y1}]i
    select clear
    return [list $x $y [expr {$x + ($x2 - $x1) / 200.0}] [expr {$y + ($y2 - $y1) / 200.0}]]
}

# A MOSFET of nf fingers, gate contacts on top. Strips alternate source and drain from
# the left and the gate pads are strapped in m1. A gate shorter than 1 um leaves its pin
# past the last strip, so that no two pins come closer than the riser pitch.
# A strip on the rail net is strapped down in m1 to the tap below instead of taking a pin.
proc fet {row device name w l nf gate drain source} {
    global row_x row_y row_rail row_tap pins
    set x $row_x($row)
    set y $row_y($row)
    lassign [generate $device $name $x $y w $w l $l nf $nf guard 0 topc 1 botc 0] x1 y1 x2 y2
    set p [string match *pfet* $device]
    set bottom [expr {$y + ($p ? 0.31 : 0.13)}]
    set top [expr {$bottom + $w}]
    set first [expr {$x + ($p ? 0.325 : 0.145)}]
    set pitch [expr {$l + 0.29}]
    set pad [expr {$top + ($p ? 0.32 : 0.275)}]
    set pin_y [expr {$top - min(0.3, $w / 2.0)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        set strip [expr {$first + $k * $pitch}]
        if {$net eq $row_rail($row)} {
            vwire m1 $strip $row_tap($row) [expr {$bottom + 0.2}] 0.26
        } else {
            lappend pins [list $net $strip $pin_y $row]
        }
    }
    set gate_x [expr {$first + $pitch / 2.0}]
    set last [expr {$first + ($nf - 0.5) * $pitch}]
    if {$l < 1} {
        set gate_x [expr {$first + $nf * $pitch + 0.75}]
        set last $gate_x
        set x2 [expr {$x2 + 0.9}]
    }
    hwire m1 [expr {$first + $pitch / 2.0}] $last $pad 0.23
    lappend pins [list $gate $gate_x $pad $row]
    set row_x($row) [expr {$x2 + 0.3}]
    return [list $x1 $y1 $x2 $y2 $first $pitch $pad]
}

# A load folded into series units at the 0.83 um pitch, bottom-aligned at y. Each part
# is {length count}; parts meet at a bottom strap, so every part but the last has an odd
# count. The last end is on top for an even total, at the bottom for an odd one.
proc load {name device x y parts from to} {
    global pins
    set k 0
    set part 0
    foreach item $parts {
        lassign $item l count
        lassign [generate $device $name[incr part] [expr {$x + $k * 0.83}] $y w 0.35 l $l nx $count guard 0] \
            x1 y1 x2 y2
        for {set j 0} {$j < $count} {incr j} {
            set head_top([expr {$k + $j}]) [expr {$y2 - 1.08}]
        }
        incr k $count
    }
    set units $k
    set bottom [expr {$y + 1.08}]
    for {set k 0} {$k < $units - 1} {incr k} {
        set left [expr {$x + 0.175 + $k * 0.83}]
        set head [expr {$k % 2 ? $head_top($k) : $bottom}]
        hwire m1 $left [expr {$left + 0.83}] $head 0.3
    }
    set last [expr {$units - 1}]
    lappend pins [list $from [expr {$x + 0.175}] $head_top(0) load]
    lappend pins [list $to [expr {$x + 0.175 + $last * 0.83}] [expr {$units % 2 ? $bottom : $head_top($last)}] load]
    return [list $x $y $x2 $y2]
}

# A res_xhigh_po load drawn by the generator as one snake of fingers at the 0.83 um pitch,
# turned so that its first end is on top. Its ends are li only, so each gets an mcon.
# Its body resistance depends on the voltage across it, and series units left
# zero-current nodes between them on which ngspice's DC sweeps stopped with a singular
# matrix while the comparator was off. The snake is flattened
# into the block, so that the markers of the two loads merge into one instead of
# leaving a sliver between two cells.
proc snake_load {name device x y fingers length from to} {
    global pins
    box values 0 0 0 0
    magic::gencell sky130::$device $name w 0.35 l $length nx $fingers snake 1 guard 0
    select cell $name
    upsidedown
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[u $x] - $x1}]i
    move n [expr {[u $y] - $y1}]i
    flatten -doinplace
    select clear
    set top [expr {$y + ($y2 - $y1) / 200.0}]
    set last_y [expr {$fingers % 2 ? $y + 1.08 : $top - 1.08}]
    set ends [list [expr {$x + 0.175}] [expr {$top - 1.08}] [expr {$x + 0.175 + ($fingers - 1) * 0.83}] $last_y]
    foreach {end_x end_y} $ends net [list $from $to] {
        mcon $end_x $end_y
        lappend pins [list $net $end_x $end_y load]
    }
    return [list $x $y [expr {$x + ($x2 - $x1) / 200.0}] $top]
}

proc row {row x y rail tap} {
    global row_x row_y row_rail row_tap
    set row_x($row) $x
    set row_y($row) $y
    set row_rail($row) $rail
    set row_tap($row) $tap
}

# nfet row under the pair inside its ring, vss strips strapped down to the ring
set ring_gap 0.3
set inner_left 0.9
set inner_bottom 0.9
row band $inner_left $inner_bottom vss 0.3
set band_top $inner_bottom
foreach spec {
    {sky130_fd_pr__nfet_01v8 xbias_pass 0.42 1 1 on nbias_on nbias}
    {sky130_fd_pr__nfet_01v8 xbias_clear 0.42 1 1 off nbias_on vss}
    {sky130_fd_pr__nfet_01v8 xbias_sink 2.5 4 1 nbias_on pbias foot}
    {sky130_fd_pr__nfet_01v8 xbias_local 5 2 1 cbias cbias foot}
    {sky130_fd_pr__nfet_01v8 xfooter 1 1 1 on foot vss}
    {sky130_fd_pr__nfet_01v8 xtail2 10 2 1 cbias tail2 foot}
    {sky130_fd_pr__nfet_01v8 xin2a 10 2 5 d1a d2a tail2}
    {sky130_fd_pr__nfet_01v8 xin2b 10 2 5 d1b d2b tail2}
    {sky130_fd_pr__nfet_01v8 xtail1 10 2 2 cbias tail1 foot}
    {sky130_fd_pr__nfet_01v8 xhalf_switch 1 1 1 half half_source tail1}
    {sky130_fd_pr__nfet_01v8 xhalf 7 3 1 in_vref d1a half_source}
    {sky130_fd_pr__nfet_01v8_lvt xpark 1 0.5 1 off in_vref refin}
    {sky130_fd_pr__nfet_01v8 xload_clear 0.42 1 1 off load_supply vss}
    {sky130_fd_pr__nfet_01v8 xtail3 10 2 1 cbias tail3 foot}
    {sky130_fd_pr__nfet_01v8 xin3a 10 1 1 d2a d3a tail3}
    {sky130_fd_pr__nfet_01v8 xin3b 10 1 1 d2b d3b tail3}
    {sky130_fd_pr__nfet_01v8 xout_sink 10 2 1 cbias d4 foot}
    {sky130_fd_pr__nfet_01v8 xd4_off 0.42 1 1 off d4 vss}
    {sky130_fd_pr__nfet_01v8 xbuffer_n1 0.42 1 1 d4 below_b vss}
    {sky130_fd_pr__nfet_01v8 xbuffer_n2 0.42 1 1 below_b below vss}
} {
    lassign [fet band {*}$spec] x1 y1 x2 y2
    set band_top [expr {max($band_top, $y2)}]
}
set band_right [expr {$row_x(band) - 0.3}]

# pfets in the nfet row's spare length, two rows over an n-well tap strip. The lower
# row's vdd strips strap down to the strip, the upper row's take pins.
set well_left [expr {$band_right + 0.4}]
set strip_y [expr {$inner_bottom + 0.2}]
row lower [expr {$well_left + 0.6}] [expr {$strip_y + 0.8}] vdd [expr {$strip_y + 0.25}]
set lower_top 0
foreach spec {
    {sky130_fd_pr__pfet_01v8_lvt xout_p 4 2 1 d3b d4 out_source}
    {sky130_fd_pr__pfet_01v8 xout_switch 0.42 1 1 off out_source vdd}
    {sky130_fd_pr__pfet_01v8 xbias_diode 2 4 1 pbias pbias vdd}
    {sky130_fd_pr__pfet_01v8 xbias_copy 2 4 1 pbias cbias vdd}
    {sky130_fd_pr__pfet_01v8 xpbias_off 0.42 1 1 on pbias vdd}
} {
    lassign [fet lower {*}$spec] x1 y1 x2 y2
    set lower_top [expr {max($lower_top, $y2)}]
}
row upper [expr {$well_left + 0.6}] [expr {$lower_top + 0.4}] none 0
set upper_top 0
foreach spec {
    {sky130_fd_pr__pfet_01v8_lvt xvref_switch 1 0.35 1 off in_vref vref}
    {sky130_fd_pr__pfet_01v8 xload_switch 2 1 1 off load_supply vdd}
    {sky130_fd_pr__pfet_01v8_lvt xmirror_a 2 2 1 d3a d3a vdd}
    {sky130_fd_pr__pfet_01v8_lvt xmirror_b 2 2 1 d3a d3b vdd}
    {sky130_fd_pr__pfet_01v8 xbuffer_p1 0.42 1 1 d4 below_b vdd}
    {sky130_fd_pr__pfet_01v8 xbuffer_p2 0.42 1 1 below_b below vdd}
    {sky130_fd_pr__pfet_01v8 xd3b_off 0.42 1 1 on d3b vdd}
} {
    lassign [fet upper {*}$spec] x1 y1 x2 y2
    set upper_top [expr {max($upper_top, $y2)}]
}
set well_right [expr {max($row_x(lower), $row_x(upper)) - 0.1}]
set well_top [expr {$upper_top + 0.2}]
rect nwell $well_left $inner_bottom $well_right $well_top
foreach {layer inset bottom top} {nsd 0.2 0 0.5 nsc 0.4 0.165 0.335 li 0.2 0.08 0.42 mcon 0.4 0.165 0.335 m1 0.2 0.08 0.42} {
    rect $layer [expr {$well_left + $inset}] [expr {$strip_y + $bottom}] [expr {$well_right - $inset}] [expr {$strip_y + $top}]
}
lappend pins [list vdd [expr {$well_left + 0.37}] [expr {$strip_y + 0.25}] lower]
set band_top [expr {max($band_top, $well_top)}]
set band_right $well_right

# input pair D A B B A D between tap columns, above the nfet row
set pair_bottom [expr {$band_top + 0.5}]
row pair $inner_left $pair_bottom none 0
set unit 0
foreach role {D A B B A D} gap {0.3 0.9 0.9 0.9 0.3 0} {
    switch $role {
        A { set nets {in_vref d1a tail1} }
        B { set nets {refin d1b tail1} }
        D { set nets {vss vss vss} }
    }
    set fingers [expr {$role eq "D" ? 1 : 6}]
    set before [llength $pins]
    lassign [fet pair sky130_fd_pr__nfet_01v8 x[string tolower $role][incr unit] 28 3 $fingers {*}$nets] \
        x1 y1 x2 y2 first pitch pad
    if {$role eq "D"} {
        set pins [lrange $pins 0 $before-1]
        lappend dummies [list $first $pitch $pad]
    }
    lappend unit_edges $x2
    set row_x(pair) [expr {$x2 + $gap}]
}
set inner_right [expr {max($x2, $band_right)}]
set pair_top $y2
lassign [guard_ring $inner_left $inner_bottom $inner_right $pair_top $ring_gap] ring_left ring_bottom ring_right ring_top
set ring_rail [expr {$pair_top + $ring_gap + 0.3}]

# Tap columns between the A and B units join the ring's top, so that no channel is
# 15 um from a tap. The dummies sit against the outer A units with the ring beyond them.
foreach edge [lrange $unit_edges 1 end-2] {
    set x [expr {$edge + 0.45}]
    foreach {layer half} {psd 0.15 li 0.17 m1 0.17} {
        rect $layer [expr {$x - $half}] [expr {$pair_bottom - 0.2}] [expr {$x + $half}] $ring_rail
    }
    foreach layer {psc mcon} {
        rect $layer [expr {$x - 0.085}] $pair_bottom [expr {$x + 0.085}] [expr {$pair_top + 0.2}]
    }
}

# dummies tied up to the ring in m1, strips and gate in one plate
foreach dummy $dummies {
    lassign $dummy first pitch pad
    rect m1 [expr {$first - 0.13}] [expr {$pair_top - 1.0}] [expr {$first + $pitch + 0.13}] $ring_rail
}
pin vss m1 [expr {$ring_left + 0.6}] [expr {($ring_bottom + $ring_top) / 2.0}]

# loads beside the ring, as tall as it
# A first-stage load is 21 long units and one short one, which fills the height at the
# same 800 um. The loads stay 0.5 um from the ring's tap for the 0.48 um poly.9 rule.
set x [expr {$ring_right + 0.8}]
set load_bottom 0.1
set longest [expr {floor(($ring_top - 0.3 - $load_bottom - 4.16) * 20.0) / 20.0}]
set parts [list [list $longest 21] [list [expr {800.0 - 21 * $longest}] 1]]
lassign [load xload1a sky130_fd_pr__res_high_po_0p35 $x $load_bottom $parts load_supply d1a] x1 y1 x2 y2
lassign [load xload1b sky130_fd_pr__res_high_po_0p35 [expr {$x2 + 0.5}] $load_bottom $parts load_supply d1b] x1 y1 x2 y2
# eight fingers of 33.74 um extract as 272 um with the bends
lassign [snake_load xload2a sky130_fd_pr__res_xhigh_po_0p35 [expr {$x2 + 0.5}] $load_bottom 8 33.74 load_supply d2a] x1 y1 x2 y2
lassign [snake_load xload2b sky130_fd_pr__res_xhigh_po_0p35 [expr {$x2 + 0.4}] $load_bottom 8 33.74 load_supply d2b] x1 y1 x2 y2

# Routing: every pin rises or falls in m2 to its net's m3 track, which spans the net's pins.
# Pins on the pair and on the load tops fall, the rest rise. Two risers of different nets
# closer than the m2 pitch must not overlap, and the switching nets keep their tracks off
# the input pair. The track order below holds both; the script counts any conflict and
# stops, so a move of a device shows at once.
proc riser_conflicts {order} {
    global pins track_base track_pitch switching band_top
    set index 0
    set count 0
    foreach net $order {
        set track($net) [expr {$track_base + $index * $track_pitch}]
        if {$net in $switching && $track($net) > $band_top - 0.3} { incr count }
        incr index
    }
    set risers {}
    foreach pin $pins {
        lassign $pin net x y
        set t $track($net)
        lappend risers [list $net $x [expr {min($y, $t)}] [expr {max($y, $t)}]]
    }
    set risers [lsort -real -index 1 $risers]
    set total [llength $risers]
    for {set i 0} {$i < $total} {incr i} {
        lassign [lindex $risers $i] net x low high
        for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
            lassign [lindex $risers $j] other x_other low_other high_other
            if {$x_other - $x >= 0.55} break
            if {$net ne $other && $low < $high_other + 0.55 && $low_other < $high + 0.55} {
                incr count
                if {[info exists ::conflict_report]} { puts "CONFLICT $net $x $low $high / $other $x_other $low_other $high_other" }
            }
        }
    }
    return $count
}

set track_base 0.6
set switching {on off half below below_b d4 d3b out_source}
set tracks {half_source d4 out_source on cbias pbias d3b tail2 below off refin half tail3 below_b
    nbias_on in_vref d3a vref load_supply vdd d2a foot d1a tail1 d2b d1b nbias}
set conflicts [riser_conflicts $tracks]
if {$conflicts > 0} {
    set conflict_report 1
    riser_conflicts $tracks
    error "$conflicts riser conflicts or switching tracks over the pair"
}

set index 0
foreach net $tracks {
    set track_y($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}
foreach pin $pins {
    lassign $pin net x y
    set x [grid $x]
    set y [grid $y]
    set ty $track_y($net)
    via1 $x $y
    vwire m2 $x $y $ty 0.4
    via2 $x $ty
    lappend span($net) $x
    lappend risers($net) [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
}

# Two risers of one net closer than the m2 pitch are joined into one plate, to avoid a narrow gap.
foreach net $tracks {
    set list [lsort -real -index 0 $risers($net)]
    for {set i 1} {$i < [llength $list]} {incr i} {
        lassign [lindex $list [expr {$i - 1}]] x_left low_left high_left
        lassign [lindex $list $i] x_right low_right high_right
        if {$x_right - $x_left < 0.55} {
            rect m2 [expr {$x_left - 0.2}] [expr {max($low_left, $low_right) - 0.2}] \
                [expr {$x_right + 0.2}] [expr {min($high_left, $high_right) + 0.2}]
        }
    }
}
set ports {vref refin half below on off nbias vdd}
foreach net $tracks {
    set right [tcl::mathfunc::max {*}$span($net)]
    hwire m3 [tcl::mathfunc::min {*}$span($net)] $right $track_y($net) 0.5
    if {$net in $ports} { pin $net m3 $right $track_y($net) }
}

finish trim_comparator
