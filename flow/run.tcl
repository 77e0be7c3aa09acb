#!/usr/bin/env tclsh
# Flow bench: trim_search through the stock OpenROAD flow, figures from its reports

set root [pwd]
set work $root/build/flow
set design sky130hd/trim_search/base
set reports $work/reports/$design
set log $work/flow.log

proc fail {message} {
    puts stderr $message
    exit 1
}

proc read_report {path} {
    if {[catch {open $path} file]} {
        fail "missing report: $path"
    }
    set text [read $file]
    close $file
    return $text
}

# a fresh run, so that no report is left over from an earlier one
foreach folder {logs objects reports results} {
    file delete -force $work/$folder/$design
}
file mkdir $work

set env(NUM_CORES) 2
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work finish >& $log}]} {
    set lines [split [read_report $log] \n]
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "flow failed, see $log"
}

# detailed routing
set text [read_report $reports/5_route_drc.rpt]
puts "route_violations = [regexp -all -line {violation type:} $text]"

# worst slack at each corner
set text [read_report $reports/6_corner_slack.rpt]
foreach corner {slow fast hot} {
    foreach check {setup hold} {
        if {![regexp -line "^$corner $check (\\S+)$" $text -> slack] || ![string is double -strict $slack]} {
            fail "no $check slack at $corner in $reports/6_corner_slack.rpt"
        }
        puts "${check}_slack_${corner}_ns = $slack"
    }
}

# leakage from the power report, in nW
set text [read_report $reports/6_finish.rpt]
set corner ""
foreach line [split $text \n] {
    if {[regexp {^Corner: (\S+)} $line -> corner]} continue
    if {$corner ne "" && [lindex $line 0] eq "Total" && ![info exists leakage($corner)]} {
        set leakage($corner) [lindex $line 3]
    }
}
foreach corner {slow fast hot} {
    if {![info exists leakage($corner)] || ![string is double -strict $leakage($corner)]} {
        fail "no leakage at $corner in $reports/6_finish.rpt"
    }
    puts "leakage_${corner}_nw = [format %.1f [expr {$leakage($corner) * 1e9}]]"
}
