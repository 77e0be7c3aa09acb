# enable_buffer layout from the kit's device generators (Magic, batch mode)

source layout/draw.tcl

load enable_buffer -silent
units internal
snap internal

# Columns left to right: pfet and nfet under one gate, their channel lengths, and the
# nets on the left and right column of each.
set columns {
    {en_in   1 {vdd trigger_p}       {vss trigger_n}}
    {en_in   1 {trigger_p trigger}   {trigger_n trigger}}
    {trigger 2 {trigger_p vss}       {trigger_n vdd}}
    {trigger 1 {vdd en}              {vss en}}
    {en      1 {vdd enb}             {vss enb}}
}

set top_nets {vdd trigger_p trigger vss en enb}
set gate_nets {en_in trigger en}
set bottom_nets {vss trigger_n trigger vdd en enb}
set riser_nets {trigger en enb vdd vss}

set track_pitch 0.45
set nfet_y -2.7

# tracks: the top channel above the pfets, the gate channel between the rows, the bottom one below the nfets
foreach net $top_nets index {0 1 2 3 4 5} {
    set top_y($net) [expr {0.75 + $index * $track_pitch}]
}
foreach net $gate_nets index {0 1 2} {
    set gate_y($net) [expr {-0.95 - $index * $track_pitch}]
}
foreach net $bottom_nets index {0 1 2 3 4 5} {
    set bottom_y($net) [expr {$nfet_y - 0.85 - $index * $track_pitch}]
}

# devices, pfets in one n-well row over the nfets
set x 0.0
set index 0
foreach column $columns {
    lassign $column gate length pnets nnets
    set bbox [place sky130_fd_pr__pfet_01v8 p$index $x 0 w 0.42 l $length nf 1 guard 0 topc 0 botc 1]
    set right [lindex $bbox 2]
    place sky130_fd_pr__nfet_01v8 n$index [expr {$x + 0.18}] $nfet_y w 0.42 l $length nf 1 guard 0 topc 1 botc 0

    # gate pads joined, on the gate track
    set gx [expr {$x + 0.97 + ($length - 1) / 2.0}]
    vwire m1 $gx -0.435 [expr {$nfet_y + 0.33}] 0.23
    via1 $gx $gate_y($gate)
    lappend reach(gate,$gate) $gx

    # source and drain columns out to their tracks
    foreach cx [list [expr {$x + 0.325}] [expr {$right - 0.325}]] pnet $pnets nnet $nnets {
        vwire m1 $cx 0.1 $top_y($pnet) 0.23
        via1 $cx $top_y($pnet)
        lappend reach(top,$pnet) $cx
        vwire m1 $cx [expr {$nfet_y - 0.15}] $bottom_y($nnet) 0.23
        via1 $cx $bottom_y($nnet)
        lappend reach(bottom,$nnet) $cx
    }
    set x [expr {$right + 0.5}]
    incr index
}
set devices_right [expr {$x - 0.5}]

# risers on m3 right of the devices join each net's tracks
set riser_x0 [expr {$devices_right + 1.0}]
foreach net $riser_nets index {0 1 2 3 4} {
    set riser_x($net) [expr {$riser_x0 + $index * 0.8}]
}
set tap_top [expr {$top_y(enb) + 0.75}]
set tap_bottom [expr {$bottom_y(enb) - 0.75}]

foreach channel {top gate bottom} {
    foreach key [array names reach $channel,*] {
        set net [lindex [split $key ,] 1]
        set y [set ${channel}_y($net)]
        set xs $reach($key)
        if {[info exists riser_x($net)]} {
            lappend xs $riser_x($net)
            via2 $riser_x($net) $y
            lappend riser_ys($net) $y
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.2
    }
}

# n-well tap on vdd above the top channel, substrate tap on vss below the bottom one
rect nwell -0.2 -0.7 [expr {$devices_right + 0.2}] [expr {$tap_top + 0.5}]
tap_strip nsd 0.0 $devices_right $tap_top
tap_strip psd 0.0 [expr {$riser_x(vss) + 0.4}] $tap_bottom
hwire m1 [expr {$devices_right - 0.2}] $riser_x(vdd) $tap_top 0.36
foreach net {vdd vss} y [list $tap_top $tap_bottom] {
    via1 $riser_x($net) $y
    via2 $riser_x($net) $y
    lappend riser_ys($net) $y
}

foreach net $riser_nets {
    vwire m3 $riser_x($net) [tcl::mathfunc::min {*}$riser_ys($net)] [tcl::mathfunc::max {*}$riser_ys($net)] 0.3
}

# ports
pin en_in m2 [lindex $reach(gate,en_in) 0] $gate_y(en_in)
foreach net {en enb vdd vss} {
    pin $net m3 $riser_x($net) [expr {($tap_top + $tap_bottom) / 2.0}]
}

finish enable_buffer
