# search_gate layout: painted L=1 gates in rows, straight channel wiring (Magic, batch mode)

source layout/draw.tcl

# Gate rows, in um from a row's vss rail. The p row clears the gate contacts by
# 0.235 um, which licon.9 asks for beside p+ implant (0.19 suffices on the n side).
set margin 0.2
set contact_width 0.29
set gate_length 1.0
set n_bottom 0.44
set n_top 0.86
set p_bottom 1.46
set p_top 1.88
set n_pad 0.65
set p_pad 1.67
set input_pad 1.135
set vdd_rail 2.32
set well_bottom 1.23
set well_top 2.67

# channel above each row
set track_pitch 0.5
set track_width 0.23
set first_track 3.05

# Gate types: poly span of each gate, then the net of every contact column in the
# n and p rows ("-" diffusion with no contact, "x" no diffusion). Joined nets are
# strapped in m1 inside the cell; the pass gate's two a pads are joined in the channel.
set types {
    inverter {gates {{in both}} n {vss out} p {vdd out} joined out}
    nand {gates {{a both} {b both}} n {out - vss} p {vdd out vdd} joined out}
    nand3 {gates {{a both} {b both} {c both}} n {out - - vss} p {vdd out vdd out} joined out}
    nor {gates {{a both} {b both}} n {vss out vss} p {vdd - out} joined out}
    pass {gates {{on n} {off p}} n {a b x} p {x b a} joined b}
}

proc column_x {index} {
    global margin contact_width gate_length
    return [expr {$margin + $index * ($contact_width + $gate_length) + $contact_width / 2.0}]
}

proc gate_x {index} {
    return [expr {[column_x $index] + 0.645}]
}

# diffusion of one row from its first to its last used column
proc diffusion {layer contact nets bottom top} {
    global contact_width
    set used {}
    for {set k 0} {$k < [llength $nets]} {incr k} {
        if {[lindex $nets $k] ne "x"} { lappend used $k }
    }
    set left [expr {[column_x [lindex $used 0]] - $contact_width / 2.0}]
    set right [expr {[column_x [lindex $used end]] + $contact_width / 2.0}]
    rect $layer $left $bottom $right $top
    foreach k $used {
        if {[lindex $nets $k] eq "-"} continue
        set x [column_x $k]
        rect $contact [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
    }
}

# Paint one gate type as its own cell and record its pins as {net x y}.
proc gate_cell {type} {
    global types cell_pins cell_width margin contact_width gate_length
    global n_bottom n_top p_bottom p_top n_pad p_pad input_pad vdd_rail well_bottom well_top
    array set spec [dict get $types $type]
    set count [llength $spec(gates)]
    set width [expr {2 * $margin + ($count + 1) * $contact_width + $count * $gate_length}]
    set cell_width($type) $width

    load search_gate_$type -silent
    units internal
    snap internal

    # rails, taps and well
    rect nwell 0 $well_bottom $width $well_top
    rect psd $margin -0.17 [expr {$width - $margin}] 0.17
    rect psc [expr {$margin + 0.15}] -0.085 [expr {$width - $margin - 0.15}] 0.085
    rect nsd $margin [expr {$vdd_rail - 0.17}] [expr {$width - $margin}] [expr {$vdd_rail + 0.17}]
    rect nsc [expr {$margin + 0.15}] [expr {$vdd_rail - 0.085}] [expr {$width - $margin - 0.15}] [expr {$vdd_rail + 0.085}]
    foreach y [list 0 $vdd_rail] {
        rect li 0 [expr {$y - 0.17}] $width [expr {$y + 0.17}]
        rect mcon [expr {$margin + 0.15}] [expr {$y - 0.085}] [expr {$width - $margin - 0.15}] [expr {$y + 0.085}]
        rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    }

    diffusion ndiff ndiffc $spec(n) $n_bottom $n_top
    diffusion pdiff pdiffc $spec(p) $p_bottom $p_top

    # gates, each with one contact between the rows
    set pins {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $spec(gates) $k] net span
        set x [gate_x $k]
        set bottom [expr {$span eq "p" ? $input_pad - 0.165 : $n_bottom - 0.13}]
        set top [expr {$span eq "n" ? $input_pad + 0.165 : $p_top + 0.13}]
        rect poly [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
        rect polycont [expr {$x - 0.085}] [expr {$input_pad - 0.085}] [expr {$x + 0.085}] [expr {$input_pad + 0.085}]
        mcon $x $input_pad
        lappend pins [list $net $x $input_pad]
    }

    # source and drain contacts: rails in li, signals on m1 pads
    array unset pads
    foreach row {n p} pad [list $n_pad $p_pad] {
        set nets $spec($row)
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set net [lindex $nets $k]
            set x [column_x $k]
            switch -- $net {
                - - x {}
                vss { rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$n_top + 0.02}] }
                vdd { rect li [expr {$x - 0.085}] [expr {$p_bottom - 0.02}] [expr {$x + 0.085}] $vdd_rail }
                default {
                    mcon $x $pad
                    lappend pads($net) [list $x $pad]
                }
            }
        }
    }

    # Joined nets: an n pad strapped along the n row to every p pad, whose
    # column carries it up. The last p pad is the pin.
    foreach net [array names pads] {
        if {$net ni $spec(joined)} {
            foreach item $pads($net) { lappend pins [list $net {*}$item] }
            continue
        }
        set xs {}
        foreach item $pads($net) { lappend xs [lindex $item 0] }
        hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $n_pad 0.3
        set pin {}
        foreach item $pads($net) {
            lassign $item x y
            if {$y == $p_pad} {
                vwire m1 $x $n_pad $p_pad 0.3
                set pin [list $net $x $y]
            }
        }
        lappend pins $pin
    }
    set cell_pins($type) $pins
}

foreach type [dict keys $types] { gate_cell $type }

load search_gate -silent
units internal
snap internal

# Place a gate cell in a row; nets maps the cell's pin names to block nets.
proc gate {type row nets} {
    global cell_pins cell_width row_y row_x row_pins
    set x $row_x($row)
    set y $row_y($row)
    box values [u $x] [u [expr {$y - 0.24}]] [u $x] [u [expr {$y - 0.24}]]
    getcell search_gate_$type
    foreach pin $cell_pins($type) {
        lassign $pin name px py
        set net [dict get $nets $name]
        lappend row_pins($row) [list $net [expr {$x + $px}] [expr {$y + $py}]]
    }
    set row_x($row) [expr {$x + $cell_width($type)}]
}

# header from the kit's generator, two fingers of 2 um
proc header {row} {
    global row_x row_y row_pins vdd_rail well_bottom well_top
    set x [expr {$row_x($row) + 0.5}]
    set y [expr {$row_y($row) + $vdd_rail - 1.655}]
    set bbox [place sky130_fd_pr__pfet_01v8 xheader $x $y w 2 l 1 nf 2 topc 0 botc 1]
    set cx [expr {$x + 2.125}]

    # bridge to the row's well, sources and guard ring on the row's vdd rail
    rect nwell $row_x($row) [expr {$row_y($row) + $well_bottom}] $x [expr {$row_y($row) + $well_top}]
    hwire m1 $row_x($row) [expr {$cx + 1.95}] [expr {$row_y($row) + $vdd_rail}] 0.48
    rect mcon [expr {$cx - 1.8}] [expr {$y + 1.57}] [expr {$cx + 1.8}] [expr {$y + 1.74}]
    foreach dx {-1.29 1.29} { vwire m1 [expr {$cx + $dx}] [expr {$y + 1.0}] [expr {$y + 1.655}] 0.23 }

    # gate pads strapped below the drain
    hwire m1 [expr {$cx - 0.645}] [expr {$cx + 0.645}] [expr {$y - 1.14}] 0.23
    lappend row_pins($row) [list off [expr {$cx + 0.645}] [expr {$y - 1.14}]]
    lappend row_pins($row) [list rail $cx [expr {$y + 0.3}]]
    set row_x($row) [lindex $bbox 2]
}

# one trim bit: isolation of the logic's bit and selection against TRIM
proc bit {row i} {
    gate nand $row [list a found$i b rst_n out found_b$i]
    gate inverter $row [list in found_b$i out code$i]
    gate nand $row [list a trim$i b held out trim_b$i]
    gate nand $row [list a found_b$i b trim_b$i out ladder$i]
}

# flip-flop on the falling clock edge, cleared while ready is low
proc flop {row name d q} {
    gate pass $row [list a $d b master_$name on clock_high off clock_low]
    gate pass $row [list a master_back_$name b master_$name on clock_low off clock_high]
    gate nand $row [list a master_$name b ready out master_b_$name]
    gate inverter $row [list in master_b_$name out master_back_$name]
    gate pass $row [list a master_b_$name b slave_$name on clock_low off clock_high]
    gate pass $row [list a slave_back_$name b slave_$name on clock_high off clock_low]
    gate nor $row [list a slave_$name b ready_b out $q]
    gate inverter $row [list in $q out slave_back_$name]
}

# rows, bottom to top, each with the tracks of its channel
set rows {
    {bits {0 1 2} slice {found_half rst_n half_b half}}
    {bits {3 4 5} slice {found_done rst_n done_b done}}
    {control}
    {flops}
}
set tracks(0) {half_b 0 rst_n 2 held 3}
set tracks(1) {done_b 0 rst_n 2 held 3}
foreach i {0 1 2} { lappend tracks(0) found_b$i 0 trim_b$i 1 }
foreach i {3 4 5} { lappend tracks(1) found_b$i 0 trim_b$i 1 }
set tracks(2) {logic_clk_b 0 rail_up 0 rail_low 1 on 2 clk 3 off 4 rail 5 ready 6 ready_b 7
    clock_low 8 clock_high 9 rst_n 10 held 11}
set tracks(3) {master_wait 0 master_release 0 master_b_wait 1 master_b_release 1
    master_back_wait 2 master_back_release 2 slave_wait 3 slave_release 3
    slave_back_wait 4 slave_back_release 4 waited 5 rst_n 6 clock_high 7 clock_low 8
    ready 9 ready_b 10 off 11 rail 12}
set spines {rst_n held ready ready_b clock_low clock_high off rail}

proc track_y {row index} {
    global row_y first_track track_pitch
    return [expr {$row_y($row) + $first_track + $index * $track_pitch}]
}

set y 0.0
for {set row 0} {$row < 4} {incr row} {
    set row_y($row) $y
    set row_x($row) 0.0
    set row_pins($row) {}
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks($row)]] + 1}]
    set y [expr {$y + $first_track + ($count - 1) * $track_pitch + 0.75}]
}

foreach i {0 1 2} { bit 0 $i }
gate nand 0 {a found_half b rst_n out half_b}
gate inverter 0 {in half_b out half}
foreach i {3 4 5} { bit 1 $i }
gate nand 1 {a found_done b rst_n out done_b}
gate inverter 1 {in done_b out done}

gate nand 2 {a search b en out off}
gate inverter 2 {in off out on}
gate nand 2 {a clk b on out logic_clk_b}
gate inverter 2 {in logic_clk_b out logic_clk}
gate inverter 2 {in rail out rail_low}
gate inverter 2 {in rail_low out rail_up}
gate nand3 2 {a on b pgood c rail_up out ready_b}
gate inverter 2 {in ready_b out ready}
gate inverter 2 {in clk out clock_low}
gate inverter 2 {in clock_low out clock_high}
gate inverter 2 {in rst_n out held}

flop 3 wait vdd waited
flop 3 release waited rst_n
header 3

# supply spines left of the rows, signal spines left of those
set vdd_x -0.5
set vss_x -1.1
for {set k 0} {$k < [llength $spines]} {incr k} {
    set spine_x([lindex $spines $k]) [expr {-1.8 - $k * 0.6}]
}
for {set row 0} {$row < 4} {incr row} {
    set y $row_y($row)
    hwire m1 -1.3 0 $y 0.48
    hwire m1 -0.7 0 [expr {$y + $vdd_rail}] 0.48
    via1 $vss_x $y
    via1 $vdd_x [expr {$y + $vdd_rail}]
}
vwire m2 $vss_x 0 $row_y(3) 0.3
vwire m2 $vdd_x $vdd_rail [expr {$row_y(3) + $vdd_rail}] 0.3
pin vss m1 -1.0 0
pin vdd m1 -0.3 $vdd_rail

# Channel wiring: every pin rises in m2 to its net's m1 track. Pins on vdd go
# straight up to the rail in m1. A port with one pin is labelled on its pad.
set ports {search en clk pgood trim0 trim1 trim2 trim3 trim4 trim5 found0 found1 found2 found3
    found4 found5 found_half found_done rail rst_n logic_clk on off half code0 code1 code2 code3
    code4 code5 done ladder0 ladder1 ladder2 ladder3 ladder4 ladder5}
for {set row 0} {$row < 4} {incr row} {
    array unset span
    foreach pin $row_pins($row) {
        lassign $pin net x y
        if {$net eq "vdd"} {
            vwire m1 $x $y [expr {$row_y($row) + $vdd_rail}] 0.3
            continue
        }
        if {![dict exists $tracks($row) $net]} {
            if {[info exists single($net)] || $net ni $ports} { error "$net has no track in row $row" }
            set single($net) [list $x $y]
            continue
        }
        set ty [track_y $row [dict get $tracks($row) $net]]
        via1 $x $y
        vwire m2 $x $y $ty 0.2
        via1 $x $ty
        lappend span($net) $x
    }
    foreach net [array names span] {
        if {[info exists spine_x($net)]} { lappend span($net) $spine_x($net) }
        set left [tcl::mathfunc::min {*}$span($net)]
        set right [tcl::mathfunc::max {*}$span($net)]
        set index [dict get $tracks($row) $net]
        foreach {other extent} [array get used] {
            lassign $extent other_index other_left other_right
            if {$other_index == $index && $left < $other_right + 0.6 && $other_left < $right + 0.6} {
                error "$net and $other share track $index in row $row"
            }
        }
        set used($net) [list $index $left $right]
        set ty [track_y $row $index]
        hwire m1 $left $right $ty $track_width
        if {[info exists spine_x($net)]} {
            via1 $spine_x($net) $ty
            lappend spine_y($net) $ty
        }
        if {$net in $ports && ![info exists labelled($net)]} {
            pin $net m1 $right $ty
            set labelled($net) 1
        }
    }
    array unset used
}
foreach net $spines {
    vwire m2 $spine_x($net) [tcl::mathfunc::min {*}$spine_y($net)] [tcl::mathfunc::max {*}$spine_y($net)] 0.2
}
foreach net [array names single] {
    if {[info exists labelled($net)]} { error "$net has a track and a lone pin" }
    pin $net m1 {*}$single($net)
}

finish search_gate
