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
    set folder [file join build signoff crossings.sim.$bench spec $bench $corner]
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

puts "Crossing runs of the block benches, the core's own bench and the channel's"
puts "channel, dc, startup and loop benches, made by make crossings with"
puts "$config. The core is extracted from build/layout/gm_core.gds in every"
puts "bench that holds it but gm_core_block, which runs on the schematic. Each"
puts "line is what the run printed, or why it failed."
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
        set command [list signoff sim $config $bench --corner $corner]
        if {$bench in $on_schematic} {
            lappend command --schematic
        }
        set status [catch {exec {*}$command 2>@1} output]
        set found [figures $bench $corner]
        if {$status != 0 || $found eq "" || [string match "*runs failed*" $output] || [string match "*ngspice:*" $output]} {
            puts "$corner: FAILED ([lindex [split [string trim $output] "\n"] 0])"
        } else {
            puts "$corner: $found"
        }
        flush stdout
    }
}
