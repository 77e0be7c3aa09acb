#!/usr/bin/env tclsh
# Logic bench: trim_search around the model parts in Icarus

set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
set sources {rtl/trim_search.sv model/ramflat.sv logic/trim_search_tb.sv}
file mkdir $work

# exec fails on a non-zero exit or on anything written to stderr, so both are folded into the log
proc step {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        puts stderr "failed: [join $args]"
        if {![catch {open $log} file]} {
            puts stderr [read $file]
            close $file
        }
        exit 1
    }
}

foreach source [list {*}$sources model/parts.svh] {
    if {![file exists $source]} {
        puts stderr "missing: $source"
        exit 1
    }
}

step $work/compile.log iverilog -g2012 -Wall -I model -o $work/trim_search_tb.vvp {*}$sources
step $work/logic.log vvp -n $work/trim_search_tb.vvp

# the bench's own figures, and nothing counts unless both are there
set file [open $work/logic.log]
set text [read $file]
close $file
puts -nonewline $text
foreach figure {failures unknown_outputs} {
    if {![regexp -line "^$figure = \\d+$" $text]} {
        puts stderr "no figure $figure in $work/logic.log"
        exit 1
    }
}
