package require Tcl 8.6

namespace eval files {}

# TEXT FILES
proc files::slurp {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

proc files::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Project includes are read in place, relative to the project's root, so a
# deck written into a run folder stands alone. The kit's come with the
# header and are left as they are.
proc files::expand {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path] && [file pathtype $path] eq "relative"} {
            lappend result [expand [slurp $path]]
        } else {
            lappend result $line
        }
    }
    return [join $result "\n"]
}

# RECORDS
# A tilde joins words that must stay on one line, such as a value and its unit.
proc files::wrap {text {width 76}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [lmap line $lines {string map {~ " "} $line}]
}

# FIGURES
# Lines of the form name = number, as the benches print them. Other lines
# are ignored, so a figure that is missing or not a finite number is found
# missing. Tcl takes nan and inf for doubles, so they are refused by name.
proc files::figures {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]
                && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc files::figure {values name where} {
    if {![dict exists $values $name]} {
        error "no $name in $where"
    }
    return [dict get $values $name]
}

# NGSPICE LOGS
# The first line that reports a failure, or nothing.
proc files::ngspice_fault {text} {
    if {[regexp -line -nocase {^.*(error|abort|no such vector|singular matrix|timestep too small|cannot compute).*$} $text line]} {
        return [string trim $line]
    }
    return ""
}
