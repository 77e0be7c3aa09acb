# trim_comparator layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load trim_comparator -silent
units internal
snap internal

set track_pitch 0.8
set pin_spacing 0.6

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
# the left; the gate pads are strapped in m1. A gate shorter than 1 um leaves its pin
# past the last strip, so that no two pins of a row come closer than the riser pitch.
proc fet {row device name w l nf gate drain source} {
    global row_x row_y row_pins row_top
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
        lappend row_pins($row) [list [expr {$k % 2 ? $drain : $source}] [expr {$first + $k * $pitch}] $pin_y]
    }
    set gate_x [expr {$first + $pitch / 2.0}]
    set last [expr {$first + ($nf - 0.5) * $pitch}]
    if {$l < 1} {
        set gate_x [expr {$first + $nf * $pitch + 0.75}]
        set last $gate_x
        set x2 [expr {$x2 + 0.9}]
    }
    hwire m1 [expr {$first + $pitch / 2.0}] $last $pad 0.23
    lappend row_pins($row) [list $gate $gate_x $pad]
    set row_x($row) [expr {$x2 + 0.4}]
    set row_top($row) [expr {max($row_top($row), $y2)}]
    return [list $x1 $y1 $x2 $y2]
}

# A load folded into an even number of series units, both ends on top
proc resistor {row device name l units from to} {
    global row_x row_y row_pins row_top
    set x $row_x($row)
    set y $row_y($row)
    lassign [generate $device $name $x $y w 0.35 l $l nx $units guard 0] x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set reach [expr {($y2 - $y1) / 2.0 - 1.08}]
    for {set k 0} {$k < $units - 1} {incr k} {
        set side [expr {$k % 2 ? 1 : -1}]
        hwire m1 [expr {$x + 0.175 + $k * 0.83}] [expr {$x + 0.175 + ($k + 1) * 0.83}] \
            [expr {$centre + $side * $reach}] 0.3
    }
    lappend row_pins($row) [list $from [expr {$x + 0.175}] [expr {$centre + $reach}]]
    lappend row_pins($row) [list $to [expr {$x + 0.175 + ($units - 1) * 0.83}] [expr {$centre + $reach}]]
    set row_x($row) [expr {$x2 + 0.6}]
    set row_top($row) [expr {max($row_top($row), $y2)}]
}

proc row {row y} {
    global row_x row_y row_pins row_top
    set row_x($row) 1.0
    set row_y($row) $y
    set row_pins($row) {}
    set row_top($row) $y
}

# row 0: nfets between two substrate tap strips, then the pfets in one n-well
row 0 0.9
fet 0 sky130_fd_pr__nfet_01v8 xbias_sink 2.5 4 1 nbias_on pbias foot
fet 0 sky130_fd_pr__nfet_01v8 xbias_local 10 4 1 cbias cbias foot
fet 0 sky130_fd_pr__nfet_01v8 xtail1 20 4 2 cbias tail1 foot
fet 0 sky130_fd_pr__nfet_01v8 xtail2 20 4 1 cbias tail2 foot
set row_x(0) [expr {$row_x(0) + 1.0}]
set second_left $row_x(0)
fet 0 sky130_fd_pr__nfet_01v8 xin2a 16.67 2 3 d1a d2a tail2
lassign [fet 0 sky130_fd_pr__nfet_01v8 xin2b 16.67 2 3 d1b d2b tail2] x1 y1 x2 y2
guard_ring $second_left $row_y(0) $x2 $y2 0.4
set row_x(0) [expr {$x2 + 1.4}]
fet 0 sky130_fd_pr__nfet_01v8 xtail3 20 4 1 cbias tail3 foot
fet 0 sky130_fd_pr__nfet_01v8 xin3a 10 1 1 d2a d3a tail3
fet 0 sky130_fd_pr__nfet_01v8 xin3b 10 1 1 d2b d3b tail3
fet 0 sky130_fd_pr__nfet_01v8 xout_sink 20 4 1 cbias d4 foot
fet 0 sky130_fd_pr__nfet_01v8 xfooter 1 1 1 on foot vss
fet 0 sky130_fd_pr__nfet_01v8 xhalf_switch 1 1 1 half half_source tail1
fet 0 sky130_fd_pr__nfet_01v8 xhalf 7 3 1 in_vref d1a half_source
fet 0 sky130_fd_pr__nfet_01v8_lvt xpark 1 0.5 1 off in_vref refin
fet 0 sky130_fd_pr__nfet_01v8 xbias_pass 0.42 1 1 on nbias_on nbias
fet 0 sky130_fd_pr__nfet_01v8 xbias_clear 0.42 1 1 off nbias_on vss
fet 0 sky130_fd_pr__nfet_01v8 xload_clear 0.42 1 1 off load_supply vss
fet 0 sky130_fd_pr__nfet_01v8 xd4_off 0.42 1 1 off d4 vss
fet 0 sky130_fd_pr__nfet_01v8 xbuffer_n1 0.42 1 1 d4 below_b vss
fet 0 sky130_fd_pr__nfet_01v8 xbuffer_n2 0.42 1 1 below_b below vss

# The 20 um fingers need a tap above them too, within the latch-up distance.
set tap_right [expr {$row_x(0) - 0.4}]
set upper_tap [expr {$row_top(0) + 0.4}]
foreach base [list 0 $upper_tap] {
    foreach {layer inset bottom top} {psd 0 0 0.5 psc 0.2 0.165 0.335 li 0 0.08 0.42 mcon 0.2 0.165 0.335 m1 0 0.08 0.42} {
        rect $layer $inset [expr {$base + $bottom}] [expr {$tap_right - $inset}] [expr {$base + $top}]
    }
    lappend row_pins(0) [list vss 0.4 [expr {$base + 0.25}]]
}
set nfet_top [expr {$upper_tap + 0.5}]

set row_x(0) [expr {$row_x(0) + 1.6}]
set well_left [expr {$row_x(0) - 1.0}]
set row_top(0) $row_y(0)
fet 0 sky130_fd_pr__pfet_01v8 xbias_diode 2 4 1 pbias pbias vdd
fet 0 sky130_fd_pr__pfet_01v8 xbias_copy 2 4 1 pbias cbias vdd
fet 0 sky130_fd_pr__pfet_01v8 xpbias_off 0.42 1 1 on pbias vdd
fet 0 sky130_fd_pr__pfet_01v8 xload_switch 2 1 1 off load_supply vdd
fet 0 sky130_fd_pr__pfet_01v8_lvt xmirror_a 2 2 1 d3a d3a vdd
fet 0 sky130_fd_pr__pfet_01v8_lvt xmirror_b 2 2 1 d3a d3b vdd
fet 0 sky130_fd_pr__pfet_01v8 xd3b_off 0.42 1 1 on d3b vdd
fet 0 sky130_fd_pr__pfet_01v8_lvt xout_p 4 2 1 d3b d4 out_source
fet 0 sky130_fd_pr__pfet_01v8 xout_switch 0.42 1 1 off out_source vdd
fet 0 sky130_fd_pr__pfet_01v8 xbuffer_p1 0.42 1 1 d4 below_b vdd
fet 0 sky130_fd_pr__pfet_01v8 xbuffer_p2 0.42 1 1 below_b below vdd
fet 0 sky130_fd_pr__pfet_01v8_lvt xvref_switch 1 0.35 1 off in_vref vref
set strip_y [expr {$row_top(0) + 0.3}]
set well_right [expr {$row_x(0) - 0.4}]
rect nwell $well_left $row_y(0) $well_right [expr {$strip_y + 0.7}]
foreach {layer inset bottom top} {nsd 0.2 0 0.5 nsc 0.4 0.165 0.335 li 0.2 0.08 0.42 mcon 0.4 0.165 0.335 m1 0.2 0.08 0.42} {
    rect $layer [expr {$well_left + $inset}] [expr {$strip_y + $bottom}] [expr {$well_right - $inset}] [expr {$strip_y + $top}]
}
lappend row_pins(0) [list vdd [expr {$well_left + 0.4}] [expr {$strip_y + 0.25}]]
set row_top(0) [expr {max($nfet_top, $strip_y + 0.7)}]

# Channel tracks of a row in m3, from its first track up; returns the top of the last one.
proc tracks {row bottom} {
    global row_pins track_pitch track_y
    set index 0
    foreach pin $row_pins($row) {
        set net [lindex $pin 0]
        if {![info exists track_y($row,$net)]} {
            set track_y($row,$net) [expr {$bottom + $index * $track_pitch}]
            incr index
        }
    }
    return [expr {$bottom + ($index - 1) * $track_pitch + 0.25}]
}

set zone_top [tracks 0 0.4]

# row 1: input pair between dummies in a guard ring, then the load arrays
row 1 [expr {max($zone_top, $row_top(0)) + 1.4}]
set row_x(1) 1.5
set pair_left $row_x(1)
foreach role {D A B B A D} {
    switch $role {
        A { set nets {in_vref d1a tail1} }
        B { set nets {refin d1b tail1} }
        D { set nets {vss vss vss} }
    }
    set fingers [expr {$role eq "D" ? 1 : 4}]
    lassign [fet 1 sky130_fd_pr__nfet_01v8 x[string tolower $role][incr unit] 42 3 $fingers {*}$nets] x1 y1 x2 y2
    lappend unit_edges $x2
    set row_x(1) [expr {$x2 + 1.2}]
}
set pair_right $x2
set pair_top $row_top(1)
guard_ring $pair_left $row_y(1) $pair_right $pair_top 0.4

# Tap columns between the units join the ring, so that no channel is 15 um from a tap.
foreach edge [lrange $unit_edges 0 end-1] {
    set x [expr {$edge + 0.6}]
    foreach {layer half} {psd 0.25 li 0.17 m1 0.17} {
        rect $layer [expr {$x - $half}] [expr {$row_y(1) - 0.7}] [expr {$x + $half}] [expr {$pair_top + 0.7}]
    }
    foreach layer {psc mcon} {
        rect $layer [expr {$x - 0.085}] [expr {$row_y(1) - 0.2}] [expr {$x + 0.085}] [expr {$pair_top + 0.2}]
    }
}
lappend row_pins(1) [list vss [expr {$pair_left - 0.7}] [expr {($row_y(1) + $pair_top) / 2.0}]]
set row_x(1) [expr {$pair_right + 1.6}]
resistor 1 sky130_fd_pr__res_high_po_0p35 xload1a 40 20 load_supply d1a
resistor 1 sky130_fd_pr__res_high_po_0p35 xload1b 40 20 load_supply d1b
resistor 1 sky130_fd_pr__res_xhigh_po_0p35 xload2a 34 8 load_supply d2a
resistor 1 sky130_fd_pr__res_xhigh_po_0p35 xload2b 34 8 load_supply d2b
tracks 1 [expr {$pair_top - 10.0}]

# Every pin rises or falls in m2 to its net's m3 track. Nets in more than one row
# meet on m2 spines left of the rows.
set ports {vref refin half below on off nbias vdd vss}
foreach row {0 1} {
    set previous {}
    foreach pin [lsort -real -index 1 $row_pins($row)] {
        lassign $pin net x y
        if {[llength $previous] && $x - [lindex $previous 1] < $pin_spacing && $net ne [lindex $previous 0]} {
            error "pins of $net and [lindex $previous 0] too close at x = $x in row $row"
        }
        set previous $pin
        set ty $track_y($row,$net)
        via1 $x $y
        vwire m2 $x $y $ty 0.4
        via2 $x $ty
        lappend span($row,$net) $x
        if {![info exists rows_of($net)] || $row ni $rows_of($net)} { lappend rows_of($net) $row }
    }
}
set spines {}
foreach net [lsort [array names rows_of]] {
    if {[llength $rows_of($net)] > 1} { lappend spines $net }
}
for {set k 0} {$k < [llength $spines]} {incr k} {
    set spine_x([lindex $spines $k]) [expr {-0.6 - $k * 0.8}]
}
foreach key [array names span] {
    lassign [split $key ,] row net
    set xs $span($key)
    if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
    set ty $track_y($row,$net)
    set right [tcl::mathfunc::max {*}$xs]
    hwire m3 [tcl::mathfunc::min {*}$xs] $right $ty 0.5
    if {[info exists spine_x($net)]} {
        via2 $spine_x($net) $ty
        lappend spine_y($net) $ty
    }
    if {$net in $ports && ![info exists labelled($net)]} {
        pin $net m3 $right $ty
        set labelled($net) 1
    }
}
foreach net $spines {
    vwire m2 $spine_x($net) [tcl::mathfunc::min {*}$spine_y($net)] [tcl::mathfunc::max {*}$spine_y($net)] 0.3
}

finish trim_comparator
