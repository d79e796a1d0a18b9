package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
source [file join $root tcl flow_report.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set fast [files::slurp [file join $cases flow_corner_fast.rpt]]
set slow [files::slurp [file join $cases flow_corner_slow.rpt]]
set route [files::slurp [file join $cases flow_route.log]]

# A work folder laid out as scripts/flow.sh leaves it.
proc work_folder {name corners} {
    global cases
    set work [file join [temporaryDirectory] $name]
    file delete -force $work
    file mkdir [file join $work logs sky130hd ctrl base]
    file copy [file join $cases flow_route.log] [file join $work logs sky130hd ctrl base 5_2_route.log]
    foreach {corner case} $corners {
        file copy [file join $cases $case] [file join $work corner_$corner.rpt]
    }
    return $work
}

# SLACK
test slack-fast {setup and hold of the fast report} -body {
    list [flowreport::setup_slack $fast] [flowreport::hold_slack $fast]
} -result {9.1787 0.1449}

test slack-slow {setup and hold of the slow report, not swapped} -body {
    list [flowreport::setup_slack $slow] [flowreport::hold_slack $slow]
} -result {8.0997 0.6097}

test slack-negative {a negative slack keeps its sign} -body {
    flowreport::setup_slack [string map {"max 9.1787" "max -0.0213"} $fast]
} -result {-0.0213}

test slack-missing {a report without its hold section fails} -body {
    flowreport::hold_slack [string map {"== hold" "== held"} $fast]
} -returnCodes error -match glob -result {*no section hold*}

test slack-garbled {a garbled slack fails} -body {
    flowreport::setup_slack [string map {"max 9.1787" "max 9.l787"} $fast]
} -returnCodes error -match glob -result {*not a number*}

test slack-twice {two worst slacks in one section fail} -body {
    flowreport::setup_slack [string map {"worst slack max 9.1787" "worst slack max 9.1787\nworst slack max 2.0"} $fast]
} -returnCodes error -match glob -result {*2 lines*}

# WORST
test worst-first {the lower slack wins when it comes first} -body {
    flowreport::worst {ss 0.5 ff 0.7}
} -result {ss 0.5}

test worst-second {the lower slack wins when it comes second} -body {
    flowreport::worst {ss 0.7 ff 0.5}
} -result {ff 0.5}

test worst-negative {a negative slack is the lowest} -body {
    flowreport::worst {ss 0.2 ff -0.1 tt 0.0}
} -result {ff -0.1}

test worst-empty {no corners fail} -body {
    flowreport::worst {}
} -returnCodes error -match glob -result {*no corners*}

# CELLS AND POWER
test cells-known {fill cells are left out of count and area} -body {
    lassign [flowreport::cells $fast] count area
    list $count [format %.2f $area]
} -result {108 907.12}

test cells-garbled {a garbled total fails} -body {
    flowreport::cells [string map {"482    3415.78" "482    34l5.78"} $fast]
} -returnCodes error -match glob -result {*not a number*}

test cells-no-total {a table without its total fails} -body {
    flowreport::cells [string map {"  Total  " "  Sum  "} $fast]
} -returnCodes error -match glob -result {*no cell total*}

test power-known {total power of the table} -body {
    flowreport::power $fast
} -match near -result {8.327970e-06 1e-12}

test power-missing {a report without power fails} -body {
    flowreport::power [string map {"== power" "== other"} $fast]
} -returnCodes error -match glob -result {*no section power*}

test power-garbled {a garbled total fails} -body {
    flowreport::power [string map {"8.327970e-06 100.0%" "8.3279?0e-06 100.0%"} $fast]
} -returnCodes error -match glob -result {*not a number*}

test supply-known {supply of the fast library} -body {
    flowreport::supply $fast
} -result {1.95}

# ROUTING
test route-last {the last iteration's count is read, not the first} -body {
    flowreport::route_violations $route
} -result {0}

test route-open {violations left at the end are counted} -body {
    flowreport::route_violations [string map {"Number of violations = 0." "Number of violations = 3."} $route]
} -result {3}

test route-unfinished {a router that did not finish fails} -body {
    flowreport::route_violations [string map {"Complete detail routing." "Stopped."} $route]
} -returnCodes error -match glob -result {*did not complete*}

test route-garbled {a garbled count fails} -body {
    flowreport::route_violations [string map {"Number of violations = 0." "Number of violations = O."} $route]
} -returnCodes error -match glob -result {*not a count*}

test route-none {a log without counts fails} -body {
    flowreport::route_violations "\[INFO DRT-0198\] Complete detail routing."
} -returnCodes error -match glob -result {*unread*}

# WHOLE REPORT
test main-figures {the worst over both corners and the fast corner's current} -body {
    set work [work_folder main_figures {ff flow_corner_fast.rpt ss flow_corner_slow.rpt}]
    set text [exec tclsh [file join $root tcl flow_report.tcl] $work ff ss]
    regexp -line {^idd_ua = (\S+)$} $text -> current
    list [regexp -all -inline -line {^(?:setup|hold|route|cells|area)\S* = \S+$} $text] $current
} -match glob -result {{{setup_slack_ns = 8.0997} {hold_slack_ns = 0.1449} {route_violations = 0} {cells = 108} {area_um2 = 907.12}} 4.27*}

test main-current {supply current is power over the fast supply} -body {
    set work [work_folder main_current {ff flow_corner_fast.rpt ss flow_corner_slow.rpt}]
    set text [exec tclsh [file join $root tcl flow_report.tcl] $work ff ss]
    regexp -line {^idd_ua = (\S+)$} $text -> current
    set current
} -match near -result {4.2707 0.001}

test main-missing {a missing corner report fails the run} -body {
    set work [work_folder main_missing {ff flow_corner_fast.rpt}]
    exec tclsh [file join $root tcl flow_report.tcl] $work ff ss
} -returnCodes error -match glob -result {*no file*corner_ss.rpt*}

foreach name {main_figures main_current main_missing} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
