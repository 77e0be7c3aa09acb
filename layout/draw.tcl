# Drawing procedures shared by the block scripts; every coordinate is in um

proc u {value} { return [expr {round($value * 200.0)}] }

proc flip {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# li to m1
proc mcon {x y} {
    rect li [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Via centres go on the 5 nm grid first: a centre on a half step rounds to a via
# 5 nm short of its cut and borders, and Magic then writes no cut.
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# tap strip along x in li and m1 over a tap diffusion (psd or nsd)
proc tap_strip {kind x1 x2 y} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Each net's pins drop on m2 to the net's own m1 track, which joins them.
# Takes the pin lists and track heights as array lists; returns each net's leftmost x.
proc join_on_tracks {pin_list track_list} {
    array set pins $pin_list
    array set track $track_list
    set left {}
    foreach net [array names pins] {
        set xs {}
        foreach pin $pins($net) {
            lassign $pin px py
            via1 $px $py
            vwire m2 $px $py $track($net) 0.3
            via1 $px $track($net)
            lappend xs $px
        }
        set x_min [tcl::mathfunc::min {*}$xs]
        hwire m1 $x_min [tcl::mathfunc::max {*}$xs] $track($net) 0.3
        dict set left $net $x_min
    }
    return $left
}

# a port: a small square of metal, labelled and made a port of the top cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make
}

# Place a generated device with its left edge at x and its centre at y; returns its box in um.
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[u $x] - $x1}]i
    move n [expr {[u $y] - ($y1 + $y2) / 2}]i
    select clear
    set half [expr {($y2 - $y1) / 400.0}]
    return [list $x [expr {$y - $half}] [expr {$x + ($x2 - $x1) / 200.0}] [expr {$y + $half}]]
}

# p+ substrate tap ring in li and m1 around a box, its inner edge "gap" um outside it
proc guard_ring {x1 y1 x2 y2 gap} {
    set a [expr {$x1 - $gap}]
    set b [expr {$y1 - $gap}]
    set c [expr {$x2 + $gap}]
    set d [expr {$y2 + $gap}]
    foreach {inner outer layer} {0 0.6 psd 0.12 0.48 li 0.12 0.48 m1} {
        rect $layer [expr {$a - $outer}] [expr {$b - $outer}] [expr {$c + $outer}] [expr {$b - $inner}]
        rect $layer [expr {$a - $outer}] [expr {$d + $inner}] [expr {$c + $outer}] [expr {$d + $outer}]
        rect $layer [expr {$a - $outer}] [expr {$b - $outer}] [expr {$a - $inner}] [expr {$d + $outer}]
        rect $layer [expr {$c + $inner}] [expr {$b - $outer}] [expr {$c + $outer}] [expr {$d + $outer}]
    }
    foreach {inner outer layer} {0.215 0.385 psc 0.215 0.385 mcon} {
        rect $layer [expr {$a - $outer}] [expr {$b}] [expr {$a - $inner}] [expr {$d}]
        rect $layer [expr {$c + $inner}] [expr {$b}] [expr {$c + $outer}] [expr {$d}]
        rect $layer [expr {$a}] [expr {$b - $outer}] [expr {$c}] [expr {$b - $inner}]
        rect $layer [expr {$a}] [expr {$d + $inner}] [expr {$c}] [expr {$d + $outer}]
    }
    return [list [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]]
}

# write the top cell's GDS and report its box
proc finish {cell} {
    select top cell
    puts "$cell: [box values]"
    gds write build/layout/$cell.gds
    quit -noprompt
}
