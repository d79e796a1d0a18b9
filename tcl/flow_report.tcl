package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval flowreport {}

# A plain decimal number, or an error that names where it was read.
proc flowreport::number {text where} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "flow_report: '$text' in $where is not a number"
    }
    return [expr {double($text)}]
}

# The lines between "== NAME" and the next such line of a corner report.
proc flowreport::section {text name} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text "\n"] {
        if {[regexp {^== (\S+)$} $line -> heading]} {
            set inside [expr {$heading eq $name}]
            if {$inside} {
                set found 1
            }
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "flow_report: no section $name"
    }
    return $lines
}

# The one line of a section that starts with a prefix, and the rest of it.
proc flowreport::field {lines prefix where} {
    set values {}
    foreach line $lines {
        if {[string match "$prefix *" $line]} {
            lappend values [string trim [string range $line [string length $prefix] end]]
        }
    }
    if {[llength $values] != 1} {
        error "flow_report: [llength $values] lines '$prefix' in $where"
    }
    return [lindex $values 0]
}

# CORNER REPORT
proc flowreport::setup_slack {text} {
    set value [field [section $text setup] "worst slack max" setup]
    return [number $value setup]
}

proc flowreport::hold_slack {text} {
    set value [field [section $text hold] "worst slack min" hold]
    return [number $value hold]
}

proc flowreport::supply {text} {
    set lines [split $text "\n"]
    return [number [field $lines supply_v header] supply_v]
}

proc flowreport::library {text} {
    return [field [split $text "\n"] library header]
}

# Cells and area of the cell type table, fill cells left out.
proc flowreport::cells {text} {
    set total {}
    set fill {0 0.0}
    foreach line [section $text cells] {
        if {[regexp {^\s*Total\s+(\S+)\s+(\S+)\s*$} $line -> count area]} {
            set total [list [number $count "cells total"] [number $area "cells total"]]
        } elseif {[regexp {^\s*Total\M} $line]} {
            error "flow_report: cell total unread: $line"
        } elseif {[regexp {^\s*Fill cell\s+(\S+)\s+(\S+)\s*$} $line -> count area]} {
            set fill [list [number $count "fill cells"] [number $area "fill cells"]]
        }
    }
    if {$total eq ""} {
        error "flow_report: no cell total"
    }
    set count [expr {int([lindex $total 0] - [lindex $fill 0])}]
    set area [expr {[lindex $total 1] - [lindex $fill 1]}]
    if {$count <= 0 || $area <= 0} {
        error "flow_report: no cells left after the fill cells"
    }
    return [list $count $area]
}

# Total power, in W, of the power table.
proc flowreport::power {text} {
    set totals {}
    foreach line [section $text power] {
        if {[regexp {^Total\s} $line]} {
            lappend totals $line
        }
    }
    if {[llength $totals] != 1} {
        error "flow_report: [llength $totals] power totals"
    }
    set fields [regexp -all -inline {\S+} [lindex $totals 0]]
    if {[llength $fields] != 6} {
        error "flow_report: power total unread: [lindex $totals 0]"
    }
    return [number [lindex $fields 4] "power total"]
}

# ROUTING
# The count of the detailed router's last iteration, which must have ended.
proc flowreport::route_violations {text} {
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "flow_report: detailed routing did not complete"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $text]
    set lines [regexp -all -line {^\[INFO DRT-0199\]} $text]
    if {$lines == 0 || [llength $counts] != 2 * $lines} {
        error "flow_report: violation counts unread"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow_report: violation count '$count' is not a count"
    }
    return $count
}

# WORST
# The lowest of a dict of corner -> slack, with its corner.
proc flowreport::worst {slacks} {
    set name {}
    set lowest {}
    dict for {corner slack} $slacks {
        if {$lowest eq "" || $slack < $lowest} {
            set lowest $slack
            set name $corner
        }
    }
    if {$name eq ""} {
        error "flow_report: no corners"
    }
    return [list $name $lowest]
}

# MAIN
# flow_report.tcl WORK FAST SLOW...: corner reports WORK/corner_NAME.rpt, the
# fast one first. The supply current comes from the fast one.
proc flowreport::main {work fast slows} {
    set reports {}
    foreach corner [list $fast {*}$slows] {
        dict set reports $corner [files::slurp [file join $work corner_$corner.rpt]]
    }

    set setup {}
    set hold {}
    dict for {corner text} $reports {
        dict set setup $corner [setup_slack $text]
        dict set hold $corner [hold_slack $text]
        puts [format "%s: setup %.4f ns, hold %.4f ns" [library $text] \
            [dict get $setup $corner] [dict get $hold $corner]]
    }
    set slow_setup [dict filter $setup script {corner slack} {expr {$corner ne $fast}}]
    lassign [worst $slow_setup] slow_corner -
    puts "slow corner: $slow_corner, the slower in setup of [join $slows {, }]"

    set fast_text [dict get $reports $fast]
    lassign [cells $fast_text] count area
    set current [expr {1e6 * [power $fast_text] / [supply $fast_text]}]
    puts "supply current at $fast, [supply $fast_text] V, 4 MHz clock, chopping"

    set route [files::slurp [file join $work logs sky130hd ctrl base 5_2_route.log]]

    puts [format "setup_slack_ns = %.4f" [lindex [worst $setup] 1]]
    puts [format "hold_slack_ns = %.4f" [lindex [worst $hold] 1]]
    puts "route_violations = [route_violations $route]"
    puts "cells = $count"
    puts [format "area_um2 = %.2f" $area]
    puts [format "idd_ua = %.3f" $current]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh flow_report.tcl WORK FAST SLOW..."
        exit 2
    }
    if {[catch {flowreport::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
