# startup layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load startup -silent
units internal
snap internal

# One row, tops aligned, with the tap rails along the top (vdd over the load chain,
# vss over the nfets) and every terminal facing one channel of m1 tracks below.
set track_pitch 0.7
set tracks {vss kick vref pgate out_b en}

proc rail_contacts {x1 x2 y} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 1.0}]} { mcon $x $y }
}

# One single-finger transistor with its top at y = 0 and its gate at the bottom.
# left and right are the nets of its two columns: a rail net is tied up to the rail,
# "strap" leaves the column to a strap drawn by the caller.
proc fet {name device w l x gate left right rail_net} {
    global pins
    set height [expr {$w + ([string match *nfet* $device] ? 1.79 : 1.84)}]
    lassign [place $device $name $x [expr {-$height / 2.0}] w $w l $l nf 1 topc 0 botc 1] x1 y1 x2 y2
    set edge [expr {$y2 - 0.74 - $w}]
    rail_contacts $x1 $x2 [expr {$y2 - 0.265}]
    foreach net [list $left $right] sx [list [expr {$x1 + 0.835}] [expr {$x2 - 0.835}]] {
        if {$net eq $rail_net} {
            vwire m1 $sx [expr {$y2 - 0.74}] [expr {$y2 - 0.265}] 0.23
        } elseif {$net ne "strap"} {
            lappend pins($net) [list $sx [expr {$edge + 0.21}]]
        }
    }
    if {$gate ne "side"} { lappend pins($gate) [list [expr {($x1 + $x2) / 2.0}] [expr {$edge - 0.3}]] }
    return [list $x1 $y1 $x2 $y2]
}

# a column of one unit to the facing column of the next, across their rings
proc strap {x2 w} {
    hwire m1 [expr {$x2 - 0.835}] [expr {$x2 + 0.835}] [expr {-0.74 - $w / 2.0}] 0.23
}

# lvt load chain, VDD to kick, gates on vss
set x 1.0
for {set k 1} {$k <= 8} {incr k} {
    set left [expr {$k == 1 ? "vdd" : "strap"}]
    set right [expr {$k == 8 ? "kick" : "strap"}]
    lassign [fet load_$k sky130_fd_pr__pfet_01v8_lvt 0.42 10 $x vss $left $right vdd] x1 y1 x2 y2
    if {$k < 8} { strap $x2 0.42 }
    set x $x2
}
set rail_y [expr {$y2 - 0.265}]
hwire m1 1.2 [expr {$x2 - 0.2}] $rail_y 0.4
pin vdd m1 2.0 $rail_y

# nfets clear of the load chain's well; the vss track climbs to their rail here
set x [expr {$x2 + 1.6}]
set riser_x [expr {$x - 0.7}]
set nfet_left $riser_x
lappend pins(vss) [list $riser_x $rail_y]
lassign [fet sense sky130_fd_pr__nfet_01v8 0.42 15 $x vref kick vss vss] x1 y1 x2 y2
lassign [fet pull sky130_fd_pr__nfet_01v8 0.42 1 $x2 kick pgate strap vss] x1 y1 x2 y2
strap $x2 0.42
lassign [fet limit sky130_fd_pr__nfet_01v8 0.42 10 $x2 en strap vss vss] x1 y1 x2 y2

# The tie's gate leaves sideways on m1 to a via left of the device, because at
# L = 0.5 a via on the gate would sit too close to the stubs of its columns.
set x [expr {$x2 + 1.2}]
lassign [fet tie sky130_fd_pr__nfet_01v8_lvt 10 0.5 $x side pgate out_b vss] x1 y1 x2 y2
set gate_y [expr {$y2 - 0.74 - 10 - 0.275}]
hwire m1 [expr {$x1 - 0.6}] [expr {$x1 + 1.2}] $gate_y 0.23
lappend pins(kick) [list [expr {$x1 - 0.6}] $gate_y]
hwire m1 [expr {$nfet_left - 0.2}] [expr {$x2 - 0.2}] $rail_y 0.4
pin vss m1 [expr {$x2 - 1.0}] $rail_y

# channel under the tie, the tallest device
set channel_top [expr {-11.79 - 0.9}]
set number 0
foreach net $tracks {
    set track_y($net) [expr {$channel_top - $number * $track_pitch}]
    incr number
}
set left [join_on_tracks [array get pins] [array get track_y]]
dict for {net x_min} $left {
    if {$net ne "vss"} { pin $net m1 $x_min $track_y($net) }
}

finish startup
