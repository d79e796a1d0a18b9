package require Tcl 8.6

namespace eval netlist {
    namespace export logical_lines parse expand flatten cut terminals nets number scale width
}

# LOGICAL LINES
# Joins '+' continuations, drops comments and lowercases, as ngspice does.
# A ';' or '$' after white space starts a comment (ext2spice writes
# '$ **FLOATING' behind some capacitors).
proc netlist::logical_lines {text} {
    set lines {}
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] in {* ;}} {
            continue
        }
        if {[regexp -indices {\s[;$]} $line found]} {
            set line [string trimright [string range $line 0 [lindex $found 0]]]
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist: continuation line with nothing to continue: $raw"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    set result {}
    foreach line $lines {
        lappend result [string tolower [regsub -all {\s*=\s*} $line =]]
    }
    return $result
}

# PARSE
# Returns a dict with key subckts (name -> {ports body}) and key top (lines
# outside every subcircuit). Options inside a subcircuit are global in
# ngspice, so they move to the top.
proc netlist::parse {text} {
    set subckts [dict create]
    set top {}
    set current ""
    set lines [logical_lines $text]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "netlist: nested .subckt $current"
            }
            set current [lindex $words 1]
            if {$current eq ""} {
                error "netlist: .subckt without a name"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    error "netlist: subcircuit parameters are not supported: $line"
                }
                lappend ports $word
            }
            set body {}
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                error "netlist: .ends without .subckt"
            }
            # A cell listed by two blocks comes twice; only copies that
            # differ are an error.
            if {[dict exists $subckts $current] && [dict get $subckts $current] ne [list $ports $body]} {
                error "netlist: subcircuit $current is defined twice, differently"
            }
            dict set subckts $current [list $ports $body]
            set current ""
            continue
        }
        if {$first eq ".end"} {
            if {$current ne "" || $index != $count - 1} {
                error "netlist: .end before the end of the netlist"
            }
            continue
        }
        if {$first in {.option .options .opt}} {
            lappend top $line
            continue
        }
        if {$current ne ""} {
            if {[string index $first 0] eq "."} {
                error "netlist: control line inside subcircuit $current: $line"
            }
            lappend body $line
        } else {
            lappend top $line
        }
    }
    if {$current ne ""} {
        error "netlist: subcircuit $current has no .ends"
    }
    return [dict create subckts $subckts top $top]
}

# NUMBERS
# Reads a SPICE number with its scale suffix. Anything else fails, units
# after the suffix included.
proc netlist::number {text} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "netlist: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    if {![dict exists $suffixes $suffix]} {
        error "netlist: '$text' has an unknown suffix"
    }
    return [expr {double($mantissa) * [dict get $suffixes $suffix]}]
}

# Value of key=value among words, or the default when it is absent.
proc netlist::parameter {words key {default ""}} {
    set found {}
    foreach word $words {
        if {[string match "$key=*" $word]} {
            lappend found [string range $word [string length $key]+1 end]
        }
    }
    if {[llength $found] > 1} {
        error "netlist: $key is given twice: [join $words]"
    }
    if {[llength $found] == 0} {
        return $default
    }
    return [lindex $found 0]
}

# Geometry unit in metres, from the netlist's .option scale. Without one it
# is the kit's own (1 um, set by its model files).
proc netlist::scale {flat} {
    set scales {}
    foreach line $flat {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] in {.option .options .opt}} {
            set value [parameter [lrange $words 1 end] scale]
            if {$value ne ""} {
                lappend scales [number $value]
            }
        }
    }
    set scales [lsort -unique -real $scales]
    if {[llength $scales] > 1} {
        error "netlist: conflicting scale options ([join $scales {, }])"
    }
    if {[llength $scales] == 0} {
        return 1e-6
    }
    return [lindex $scales 0]
}

# Drawn width of a device line in um, multiplied by m and mult. A bare w is
# in units of the scale; a w with a suffix (20u) is taken in metres, as
# writers that use suffixes mean it.
proc netlist::width {words {scale 1e-6}} {
    set value [parameter $words w]
    if {$value eq ""} {
        error "netlist: no w on [join $words]"
    }
    if {[regexp {[a-z]$} $value]} {
        set width [expr {[number $value] / 1e-6}]
    } else {
        set width [expr {[number $value] * $scale / 1e-6}]
    }
    foreach key {m mult} {
        set value [parameter $words $key 1]
        set factor [number $value]
        if {$factor <= 0 || $factor != round($factor)} {
            error "netlist: $key=$value is not a whole count: [join $words]"
        }
        set width [expr {$width * $factor}]
    }
    if {$width <= 0} {
        error "netlist: width $width is not positive: [join $words]"
    }
    return $width
}

# ELEMENT NODES
# Number of node fields of each element letter the flattener knows.
proc netlist::node_count {words} {
    set letter [string index [lindex $words 0] 0]
    switch -- $letter {
        r - c - l - v - i - d - b { return 2 }
        m - e - g { return 4 }
        x {
            set count 0
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                incr count
            }
            # the last field before the parameters is the subcircuit name
            if {$count < 2} {
                error "netlist: instance with no nodes: [join $words]"
            }
            return [expr {$count - 1}]
        }
        default {
            error "netlist: element kind '$letter' is not supported: [join $words]"
        }
    }
}

# Checks the fields after the nodes of the elements whose form is fixed:
# instances and MOS take a name and then only key=value, passives one value
# and then only key=value. A stray word fails rather than reaching ngspice.
proc netlist::check_fields {words count} {
    set letter [string index [lindex $words 0] 0]
    set rest [lrange $words [expr {$count + 1}] end]
    switch -- $letter {
        x - m {
            if {$letter eq "m" && [llength $rest] == 0} {
                error "netlist: MOS without a model: [join $words]"
            }
            set tail [lrange $rest 1 end]
        }
        r - c - l {
            if {[llength $rest] == 0} {
                error "netlist: no value: [join $words]"
            }
            set tail $rest
            set first [lindex $rest 0]
            if {[string first = $first] < 0} {
                if {![regexp {^[\{'].*[\}']$} $first]} {
                    number $first
                }
                set tail [lrange $rest 1 end]
            }
        }
        default {
            return
        }
    }
    foreach word $tail {
        if {![regexp {^[a-z_][a-z0-9_]*=\S+$} $word]} {
            error "netlist: cannot read '$word' in: [join $words]"
        }
    }
}

proc netlist::map_node {node map prefix} {
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$prefix eq ""} {
        return $node
    }
    return "$prefix.$node"
}

# FLATTEN
# Expands every instance of a known subcircuit. Leaf devices keep their
# hierarchical name (xdut.xgm.xp.xm2), so ngspice's own names stay the same.
# Returns a dict of the flat lines and the aliases: each port of an expanded
# instance (xdut.xgm.xp.a) with the flat net that it joins.
proc netlist::expand {parsed} {
    set aliases [dict create]
    set lines [expand_lines $parsed [dict get $parsed top] {} {} 0 aliases]
    return [dict create lines $lines aliases $aliases]
}

proc netlist::flatten {parsed} {
    return [dict get [expand $parsed] lines]
}

proc netlist::expand_lines {parsed lines map prefix depth aliasesName} {
    upvar 1 $aliasesName aliases
    if {$depth > 20} {
        error "netlist: hierarchy deeper than 20 levels"
    }
    set subckts [dict get $parsed subckts]
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            if {$depth > 0} {
                error "netlist: control line inside a subcircuit: $line"
            }
            lappend result $line
            continue
        }
        set count [node_count $words]
        check_fields $words $count
        set nodes {}
        foreach node [lrange $words 1 $count] {
            lappend nodes [map_node $node $map $prefix]
        }
        set rest [lrange $words [expr {$count + 1}] end]
        # ngspice's own names: x instances keep the path, other elements lead
        # with their letter (c.xdut.xgm.cw_a)
        if {$prefix eq ""} {
            set flatname $name
        } elseif {[string index $name 0] eq "x"} {
            set flatname "$prefix.$name"
        } else {
            set flatname "[string index $name 0].$prefix.$name"
        }
        if {[string index $name 0] eq "x" && [dict exists $subckts [lindex $rest 0]]} {
            lassign [dict get $subckts [lindex $rest 0]] ports body
            if {[llength $rest] > 1} {
                error "netlist: parameters on an instance of our own subcircuit: $line"
            }
            if {[llength $ports] != [llength $nodes]} {
                error "netlist: $flatname has [llength $nodes] nodes, [lindex $rest 0] has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                if {[dict exists $inner $port]} {
                    error "netlist: port $port appears twice on [lindex $rest 0]"
                }
                dict set inner $port $node
                dict set aliases "$flatname.$port" $node
            }
            lappend result {*}[expand_lines $parsed $body $inner $flatname [expr {$depth + 1}] aliases]
            continue
        }
        lappend result [join [list $flatname {*}$nodes {*}$rest]]
    }
    return $result
}

# Every node of the flat netlist, once.
proc netlist::nets {flat} {
    set found [dict create]
    foreach line $flat {
        set words [regexp -all -inline {\S+} $line]
        if {[string index [lindex $words 0] 0] eq "."} {
            continue
        }
        foreach node [lrange $words 1 [node_count $words]] {
            dict set found $node 1
        }
    }
    return [dict keys $found]
}

# CUT
# Moves the named terminals (instance and node position, from 1) off net onto
# newnet. Every terminal must be found on that net.
proc netlist::cut {flat net terminals newnet} {
    set done {}
    set result {}
    foreach line $flat {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        foreach terminal $terminals {
            lassign $terminal instance position
            if {$name ne $instance} {
                continue
            }
            if {[string index $name 0] ne "." && $position >= 1 && $position <= [node_count $words]} {
                if {[lindex $words $position] ne $net} {
                    error "netlist: $instance terminal $position is on [lindex $words $position], not $net"
                }
                lset words $position $newnet
                lappend done $terminal
            }
        }
        lappend result [join $words]
    }
    foreach terminal $terminals {
        if {$terminal ni $done} {
            error "netlist: terminal [lindex $terminal 1] of [lindex $terminal 0] not found"
        }
    }
    return $result
}

# TERMINALS ON A NET
# Lists {instance position} of every terminal on net whose instance name
# matches pattern (string match).
proc netlist::terminals {flat net pattern} {
    set found {}
    foreach line $flat {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string index $name 0] eq "." || ![string match $pattern $name]} {
            continue
        }
        set count [node_count $words]
        for {set position 1} {$position <= $count} {incr position} {
            if {[lindex $words $position] eq $net} {
                lappend found [list $name $position]
            }
        }
    }
    return $found
}

package provide puflinear::netlist 1.0
