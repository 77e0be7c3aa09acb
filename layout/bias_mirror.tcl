# bias_mirror layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load bias_mirror -silent
units internal
snap internal

# One row, tops aligned, with the tap rails along the top (vss left, vdd right) and
# the gates, drains and resistor ends facing one channel of m1 tracks below.
set track_pitch 0.7
set tracks {vdd bias_src nbias enb vref pref pgate}

proc rail_contacts {x1 x2 y} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 1.0}]} { mcon $x $y }
}

# One transistor of nf fingers with its top at y = 0 and its gates at the bottom.
# roles lists each source or drain column's net, left to right; a column on the
# rail's net is tied up to the rail.
proc fet {name device w l nf x gate roles rail_net} {
    global pins
    set height [expr {$w + ([string match *nfet* $device] ? 1.79 : 1.84)}]
    lassign [place $device $name $x [expr {-$height / 2.0}] w $w l $l nf $nf topc 0 botc 1] x1 y1 x2 y2
    set pitch [expr {$l + 0.29}]
    set edge [expr {$y2 - 0.74 - $w}]
    rail_contacts $x1 $x2 [expr {$y2 - 0.265}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x1 + 0.835 + $k * $pitch}]
        set net [lindex $roles [expr {$k % [llength $roles]}]]
        if {$net eq $rail_net} {
            vwire m1 $sx [expr {$y2 - 0.74}] [expr {$y2 - 0.265}] 0.23
        } else {
            lappend pins($net) [list $sx [expr {$edge + 0.3}]]
        }
    }
    set first [expr {$x1 + 0.835 + 0.5 * $pitch}]
    set last [expr {$x1 + 0.835 + ($nf - 0.5) * $pitch}]
    if {$nf > 1} { hwire m1 $first $last [expr {$edge - 0.3}] 0.23 }
    lappend pins($gate) [list [expr {$x1 + 0.835 + (($nf - 1) / 2 + 0.5) * $pitch}] [expr {$edge - 0.3}]]
    return [list $x1 $y1 $x2 $y2]
}

# EN switches
set x 1.0
foreach {name drain} {vref_off vref nbias_off nbias} {
    lassign [fet $name sky130_fd_pr__nfet_01v8 1 1 1 $x enb [list vss $drain] vss] x1 y1 x2 y2
    set x $x2
}

# bias source resistor, series units joined at alternate ends so both ends face the channel
set deg_units 10
set deg_l 11.89
set deg_height [expr {$deg_l + 5.82}]
lassign [place sky130_fd_pr__res_high_po_1p41 deg [expr {$x + 1.0}] [expr {-$deg_height / 2.0}] \
    w 1.41 l $deg_l nx $deg_units m 1] x1 y1 x2 y2
rail_contacts $x1 $x2 [expr {$y2 - 0.265}]
for {set k 0} {$k < $deg_units - 1} {incr k} {
    set head_y [expr {$k % 2 ? $y1 + 1.91 : $y2 - 1.91}]
    hwire m1 [expr {$x1 + 1.535 + $k * 1.89}] [expr {$x1 + 1.535 + ($k + 1) * 1.89}] $head_y 0.5
}
lappend pins(bias_src) [list [expr {$x1 + 1.535}] [expr {$y1 + 1.91}]]
lappend pins(vdd) [list [expr {$x1 + 1.535 + ($deg_units - 1) * 1.89}] [expr {$y1 + 1.91}]]
set rail_y [expr {$y2 - 0.265}]
hwire m1 1.2 [expr {$x2 - 0.2}] $rail_y 0.4
pin vss m1 2.0 $rail_y

# pfets clear of the resistor's tap by the well spacing; the vdd track climbs to their rail here
set x [expr {$x2 + 1.6}]
set riser_x [expr {$x - 0.7}]
lappend pins(vdd) [list $riser_x $rail_y]

# the bias device, then M_core in two halves either side of the pgood leg, all one finger size
lassign [fet bias sky130_fd_pr__pfet_01v8 14.375 1 8 $x pgate {bias_src nbias} none] x1 y1 x2 y2
set x $x2
foreach {name nf roles} {core_a 10 {vdd vref} pref 3 {vdd pref} core_b 10 {vdd vref}} {
    lassign [fet $name sky130_fd_pr__pfet_01v8 16 1 $nf $x pgate $roles vdd] x1 y1 x2 y2
    set x $x2
}
hwire m1 [expr {$riser_x - 0.2}] [expr {$x2 - 0.2}] $rail_y 0.4
pin vdd m1 [expr {$x2 - 1.0}] $rail_y

# channel under the lowest device
set channel_top [expr {-17.84 - 0.9}]
set number 0
foreach net $tracks {
    set track_y($net) [expr {$channel_top - $number * $track_pitch}]
    incr number
}
set left [join_on_tracks [array get pins] [array get track_y]]
foreach net {nbias enb vref pref pgate} { pin $net m1 [dict get $left $net] $track_y($net) }

# en is a port with nothing on it inside the block
pin en m1 1.2 [expr {$track_y(pgate) - $track_pitch}]

finish bias_mirror
