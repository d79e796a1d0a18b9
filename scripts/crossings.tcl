set config sim/crossings.toml
set benches {bias_block gm_core_block gm_gm tia_block channel dc startup stb_fvf stb_tia stb_q}
set corners {sf_cold sf_hot fs_cold fs_hot ff_low ss_high ss_swap ff_swap}

# The core's block bench reads device currents by instance name, which
# extraction renumbers, so it runs on the schematic. Every other bench
# simulates the extracted core.
set on_schematic {gm_core_block}
set without_core {bias_block tia_block}

# Figures are read from the run's logs (the deck's, its post script's or a
# command bench's own), since signoff sim shortens its line.
proc figures {bench corner} {
    set folder [file join [outdir $bench $corner] spec $bench $corner]
    set found {}
    foreach name {run.log post.log command.log} {
        set log [file join $folder $name]
        if {![file exists $log]} {
            continue
        }
        set handle [open $log r]
        set text [read $handle]
        close $handle
        foreach line [split $text "\n"] {
            if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
                lappend found "$name=$value"
            }
        }
    }
    return [join $found ", "]
}

proc by_length {a b} {
    set order {dc stb_fvf channel stb_q stb_tia gm_core_block startup gm_gm tia_block bias_block}
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}

# Each run has its own folder, since a run empties its folder first, and up
# to workers runs go at once, each ngspice on one thread.
set workers 8
proc outdir {bench corner} {
    return [file join build signoff crossings.sim.$bench.$corner]
}

# The longest benches start first.
set queue {}
foreach bench [lsort -command by_length $benches] {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running 0
set results [dict create]

proc finish {bench corner handle} {
    global running results
    append ::joboutput($bench,$corner) [read $handle]
    if {![eof $handle]} {
        return
    }
    fconfigure $handle -blocking 1
    set status [catch {close $handle}]
    dict set results "$bench $corner" [list $status $::joboutput($bench,$corner)]
    incr running -1
    start
}

proc start {} {
    global queue running workers config on_schematic
    while {$running < $workers && [llength $queue] > 0} {
        lassign [lindex $queue 0] bench corner
        set queue [lrange $queue 1 end]
        set command [list signoff sim $config $bench --corner $corner --out [outdir $bench $corner]]
        if {$bench in $on_schematic} {
            lappend command --schematic
        }
        set ::joboutput($bench,$corner) ""
        set handle [open |[concat $command [list 2>@1]] r]
        fconfigure $handle -blocking 0
        fileevent $handle readable [list finish $bench $corner $handle]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} {
        set ::done 1
    }
}

start
vwait done

puts "Crossing runs of the block benches, the core's own bench and the channel's"
puts "channel, dc, startup and loop benches, made by make crossings with"
puts "$config. The core is extracted from build/layout/gm_core.gds in every"
puts "bench that holds it but gm_core_block, which runs on the schematic. The"
puts "benches run range 0 and, where they hold the core, range 1 in the same"
puts "run (figures named _r1). Each line is what the run printed, or why it"
puts "failed."
foreach bench $benches {
    puts ""
    if {$bench in $on_schematic} {
        puts "## $bench (schematic)"
    } elseif {$bench in $without_core} {
        puts "## $bench (no core)"
    } else {
        puts "## $bench (extracted core)"
    }
    foreach corner $corners {
        lassign [dict get $results "$bench $corner"] status text
        set found [figures $bench $corner]
        if {$status != 0 || $found eq "" || [string match "*runs failed*" $text] || [string match "*ngspice:*" $text]} {
            puts "$corner: FAILED ([lindex [split [string trim $text] "\n"] 0])"
        } else {
            puts "$corner: $found"
        }
    }
}
