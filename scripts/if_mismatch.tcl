set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tcl files.tcl]

set config signoff/puflinear.toml
set corner ss
set signoff_out build/signoff/if_mismatch.dc
set source [file join $signoff_out spec dc $corner]
set scratch [file join $root build if_mismatch]
set seeds 40
set parallel 3
set allotment_mv 1.0
set tolerance_mv 0.001

# Instances of fvfab that are given mismatch, with the kit device each calls
set devices {XM11FA sky130_fd_pr__pfet_01v8 XM11FB sky130_fd_pr__pfet_01v8 XM11B sky130_fd_pr__pfet_01v8 XM12 sky130_fd_pr__nfet_01v8}
set kit_copies {sky130_fd_pr__pfet_01v8 if_pfet_01v8 sky130_fd_pr__nfet_01v8 if_nfet_01v8}
set copy_cache [dict create]
set spiceinit_settings {num_threads=1 ng_nomodcheck ngbehavior=hsa numdgt=10}

proc progress {text} {
    puts stderr "[clock format [clock seconds] -format %H:%M:%S] $text"
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# NOMINAL RUN
# signoff sim can leave a failed run behind with a zero exit, so its output
# is checked as well as its status.
proc nominal_run {} {
    global config corner signoff_out source
    set command [list signoff sim $config dc --corner $corner --schematic --samples 0 --out $signoff_out]
    progress [join $command]
    set status [catch {exec {*}$command 2>@1} output]
    puts stderr $output
    if {$status != 0 || [string match "*runs failed*" $output] || [string match "*ngspice:*" $output]} {
        error "[join $command] failed"
    }
    foreach name {run.sp cells.spice dc.dat post.log} {
        if {![file exists [file join $source $name]]} {
            error "no $name in $source"
        }
    }
    set log [file join $source post.log]
    set values [files::figures [files::slurp $log]]
    return [dict create offset_mv [files::figure $values offset_mv $log] gain [files::figure $values gain $log]]
}

# START-UP FILE
# The copy keeps signoff's own lines (the Verilog-A model and the source
# path among them) but forces the four settings every run here needs.
proc spiceinit {} {
    global signoff_out spiceinit_settings
    set path [file join $signoff_out spice .spiceinit]
    set names {}
    foreach setting $spiceinit_settings {
        lappend names [lindex [split $setting =] 0]
    }
    set lines {}
    foreach line [split [string trimright [files::slurp $path] "\n"] "\n"] {
        if {[regexp {^\s*set\s+(\w+)} $line -> name] && $name in $names} {
            continue
        }
        if {[regexp {^\s*osdi\s+'?([^']+?)'?\s*$} $line -> library]} {
            if {[file pathtype $library] ne "absolute" || ![file exists $library]} {
                error "$path loads $library, which is not an absolute path to a file (make model)"
            }
        }
        if {[regexp {sourcepath} $line]} {
            foreach {quoted folder} [regexp -all -inline {'([^']*)'} $line] {
                if {![file isdirectory $folder]} {
                    error "$path adds $folder to the source path, which is not a folder"
                }
            }
        }
        lappend lines $line
    }
    foreach setting $spiceinit_settings {
        lappend lines "set $setting"
    }
    return "[join $lines \n]\n"
}

# DECK EDITS
proc fvfab_instances {texts} {
    set names {}
    foreach text $texts {
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^\s*(x\S*)\s.*\sfvfab(\s|;|$)} $line -> name]} {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# Mismatch switched on, the global factor and the seed set. Any other line
# naming the switch or the factor is a format this script does not know.
proc global_edits {text factor seed where} {
    set lines {}
    set switches 0
    set factors 0
    set seeded 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$} $line]} {
            set line ".param MC_MM_SWITCH=1"
            incr switches
        } elseif {[regexp -nocase {^\s*\.param\s+mismatch_factor\s*=\s*\S+\s*$} $line]} {
            set line ".param mismatch_factor=$factor"
            incr factors
        } elseif {[regexp -nocase {^\s*\.option\s+seed\s*=\s*\d+(.*)$} $line -> rest]} {
            set line ".option seed=$seed$rest"
            incr seeded
        } elseif {[regexp -nocase {MC_MM_SWITCH|mismatch_factor|\mseed\s*=} $line]} {
            error "$where: cannot edit '[string trim $line]'"
        }
        lappend lines $line
    }
    return [list [join $lines \n] $switches $factors $seeded]
}

# Every copy of fvfab (a schematic run holds two, and ngspice keeps the
# first) must name each of the four instances exactly once.
proc redirect_devices {text where} {
    global devices kit_copies
    set lines {}
    set inside 0
    set copies 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+fvfab\s} $line]} {
            set inside 1
            set found [dict create]
            incr copies
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            foreach {instance model} $devices {
                set count [expr {[dict exists $found $instance] ? [dict get $found $instance] : 0}]
                if {$count != 1} {
                    error "$where: fvfab copy $copies names $instance $count times"
                }
            }
        } elseif {$inside && [regexp {^(\s*)(\S+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> indent name nodes model rest]} {
            set instance [string toupper $name]
            if {[dict exists $devices $instance]} {
                if {![string equal -nocase $model [dict get $devices $instance]]} {
                    error "$where: $instance in fvfab calls $model, not [dict get $devices $instance]"
                }
                set line "$indent$name$nodes[dict get $kit_copies [dict get $devices $instance]]$rest"
                dict incr found $instance
            }
        }
        lappend lines $line
    }
    if {$inside} {
        error "$where: fvfab has no .ends"
    }
    if {$copies == 0} {
        error "$where: no fvfab"
    }
    return [list [join $lines \n] $copies]
}

# WRAPPERS
# Renamed copies of the kit's own subcircuits with a local mismatch_factor,
# which ngspice scopes by instance. A wrapper that calls the kit device one
# level down is not used, because ngspice then bins L = 4 and 8 um into the
# shorter model, which changes the circuit even with mismatch off.
proc kit_subckt {device} {
    global source
    foreach line [split [files::slurp [file join $source run.sp]] "\n"] {
        if {![regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> path]} {
            continue
        }
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $source $path]
        }
        set lines [split [files::slurp $path] "\n"]
        set first [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+${device}(\\s|\$)"]
        if {$first < 0} {
            continue
        }
        set body {}
        foreach line [lrange $lines $first end] {
            if {[llength $body] > 0 && [regexp -nocase {^\s*\.subckt\s} $line]} {
                error "$path: $device holds a nested subcircuit"
            }
            lappend body $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                return $body
            }
        }
        error "$path: $device has no .ends"
    }
    error "no file included by the deck defines $device"
}

proc kit_copy_cells {factor} {
    global kit_copies copy_cache
    if {[dict exists $copy_cache $factor]} {
        return [dict get $copy_cache $factor]
    }
    set text ""
    dict for {device renamed} $kit_copies {
        set body [kit_subckt $device]
        set header [lindex $body 0]
        regsub -nocase "(\\.subckt\\s+)${device}" $header "\\1$renamed" header
        set lines [list $header]
        set index 1
        while {[string match "+*" [string trimleft [lindex $body $index]]]} {
            lappend lines [lindex $body $index]
            incr index
        }
        lappend lines ".param mismatch_factor=$factor"
        lappend lines {*}[lrange $body $index end-1] ".ends $renamed"
        append text [join $lines "\n"] "\n"
    }
    dict set copy_cache $factor $text
    return $text
}

# Same deck, stopped after printing the flattened netlist with every
# parameter evaluated.
proc expansion_deck {text where} {
    set lines {}
    set controls 0
    foreach line [split $text "\n"] {
        lappend lines $line
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            lappend lines "listing expand > expanded.txt" "quit"
            incr controls
        }
    }
    if {$controls != 1} {
        error "$where: $controls .control blocks, expected one"
    }
    return [join $lines \n]
}

# Kinds: nominal (as signoff ran it), off (switch on, factor 0 everywhere),
# copy_off (the four instances on kit copies with factor 0) and on (kit
# copies with factor 1).
proc make_deck {name kind seed} {
    global scratch source
    set folder [file join $scratch $name]
    file mkdir $folder
    set deck [files::slurp [file join $source run.sp]]
    set cells [files::slurp [file join $source cells.spice]]
    if {$kind ne "nominal"} {
        lassign [global_edits $deck 0 $seed "$name/run.sp"] deck switches factors seeded
        if {$switches == 0 || $factors == 0 || $seeded != 1} {
            error "$name/run.sp: $switches MC_MM_SWITCH, $factors mismatch_factor and $seeded seed lines, expected at least one of the first two and exactly one seed line"
        }
        lassign [global_edits $cells 0 $seed "$name/cells.spice"] cells
    }
    if {$kind in {copy_off on}} {
        lassign [redirect_devices $cells "$name/cells.spice"] cells
        append cells "\n" [kit_copy_cells [expr {$kind eq "on" ? 1 : 0}]]
    }
    files::spit [file join $folder run.sp] $deck
    files::spit [file join $folder cells.spice] $cells
    files::spit [file join $folder expand.sp] [expansion_deck $deck "$name/run.sp"]
    files::spit [file join $folder .spiceinit] [spiceinit]
    return $folder
}

# NGSPICE
# Each run reads the start-up file beside its deck, so SPICE_USERINIT_DIR
# is pointed there.
proc ngspice_command {folder deck log} {
    return [list sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b "$2" > "$3" 2>&1} sh $folder $deck $log]
}

proc check_log {folder log} {
    set path [file join $folder $log]
    set text [files::slurp $path]
    set fault [files::ngspice_fault $text]
    if {$fault ne ""} {
        error "ngspice reported '$fault', see $path"
    }
    if {![string match "*Compatibility modes selected: hs a*" $text]} {
        error "$path shows no hsa mode, so the start-up file was not read"
    }
}

proc expand {folder} {
    if {[catch {exec {*}[ngspice_command $folder expand.sp expand.log]} message]} {
        error "ngspice failed on [file join $folder expand.sp] ($message)"
    }
    check_log $folder expand.log
}

proc start {folder} {
    global running
    set channel [open |[ngspice_command $folder run.sp run.log] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $folder]
    incr running
}

proc finish {channel folder} {
    global running failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "[file tail $folder]: ngspice exited with '$message'"
    } else {
        progress "done [file tail $folder]"
    }
    incr running -1
}

proc simulate {folders} {
    global running failures parallel
    set running 0
    set failures {}
    set queue $folders
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $parallel && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait running
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
}

proc post {folder rows} {
    global root
    check_log $folder run.log
    set table [file join $folder dc.dat]
    set count [llength [regexp -all -inline -line {^\s*\S.*$} [files::slurp $table]]]
    if {$count != $rows} {
        error "$table has $count lines, the nominal run's has $rows"
    }
    if {[catch {exec tclsh [file join $root tcl post.tcl] dc $folder 2>@1} output]} {
        error "post.tcl dc $folder failed: $output"
    }
    files::spit [file join $folder post.log] "$output\n"
    set values [files::figures $output]
    return [dict create offset_mv [files::figure $values offset_mv "post of $folder"] gain [files::figure $values gain "post of $folder"]]
}

# EXPANDED NETLISTS
# Every line but the seed, which differs by design
proc listing {folder} {
    set path [file join $folder expanded.txt]
    set result {}
    foreach line [split [files::slurp $path] "\n"] {
        if {[regexp {^\s*\d+ : (.*)$} $line -> body] && ![regexp -nocase {^\.option\s+seed\M} $body]} {
            lappend result $body
        }
    }
    if {[llength $result] == 0} {
        error "$path lists nothing"
    }
    return $result
}

proc delvto {body where} {
    if {![regexp {\mdelvto=\s*(\S+)} $body -> value] || ![string is double -strict $value]} {
        error "no delvto on $where"
    }
    return $value
}

# Names of the elements whose lines differ from the nominal listing. Any
# other difference, in a model card or beyond delvto, fails.
proc differences {nominal variant where} {
    set counts [dict create]
    foreach line $nominal {
        dict incr counts $line
    }
    foreach line $variant {
        dict incr counts $line -1
    }
    set removed [dict create]
    set added [dict create]
    dict for {line count} $counts {
        if {$count == 0} {
            continue
        }
        set name [lindex [split $line " "] 0]
        if {abs($count) != 1 || [string index $name 0] eq "."} {
            error "$where: the expanded netlist differs from the nominal one at '[string range $line 0 60]'"
        }
        if {$count > 0} {
            dict set removed $name $line
        } else {
            dict set added $name $line
        }
    }
    set changed [lsort [dict keys $removed]]
    if {$changed ne [lsort [dict keys $added]]} {
        error "$where: the expanded netlist has other elements than the nominal one"
    }
    foreach name $changed {
        regsub {\mdelvto=\s*\S+} [dict get $removed $name] "" before
        regsub {\mdelvto=\s*\S+} [dict get $added $name] "" after
        if {$before ne $after} {
            error "$where: $name differs from the nominal netlist in more than delvto"
        }
    }
    return $changed
}

# Element lines keyed by name
proc elements {lines} {
    set result [dict create]
    foreach line $lines {
        set name [lindex [split $line " "] 0]
        if {$name ne "" && [string index $name 0] ne "."} {
            dict set result $name $line
        }
    }
    return $result
}

# The kit devices of XM11FA, XM11FB, XM11B and XM12 under every fvfab instance
proc targets {nominal instances} {
    set found {}
    foreach name [dict keys $nominal] {
        if {[regexp {^m\.(?:.*\.)?([^.]+)\.(xm11fa|xm11fb|xm11b|xm12)\.msky130_fd_pr__[pn]fet_01v8$} $name -> parent] && $parent in $instances} {
            lappend found $name
        }
    }
    return [lsort $found]
}

# RECORD
proc run {} {
    global scratch seeds source allotment_mv tolerance_mv devices
    set started [clock seconds]

    set nominal [nominal_run]
    set conditions [lindex [split [files::slurp [file join $source run.sp]] "\n"] 0]
    if {![regexp {^\*\s*run at\s+(\S+),\s*(.+?)\s*$} $conditions -> corner_name corner_text]} {
        error "no corner line at the top of [file join $source run.sp]"
    }
    set rows [llength [regexp -all -inline -line {^\s*\S.*$} [files::slurp [file join $source dc.dat]]]]

    file delete -force $scratch
    file mkdir $scratch
    set instances [fvfab_instances [list [files::slurp [file join $source run.sp]] [files::slurp [file join $source cells.spice]]]]
    progress "fvfab instances: $instances"

    set controls {control_off off control_copy_off copy_off control_on on}
    set folders [dict create]
    dict set folders nominal [make_deck nominal nominal 1]
    foreach {name kind} $controls {
        dict set folders $name [make_deck $name $kind 1]
    }
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        dict set folders sample_$seed [make_deck sample_$seed on $seed]
    }
    set copies [lindex [redirect_devices [files::slurp [file join $source cells.spice]] cells.spice] 1]
    progress "decks written, $copies copies of fvfab edited in each"

    # Netlist check
    progress "expanding [dict size $folders] netlists"
    dict for {name folder} $folders {
        expand $folder
    }
    set reference_lines [listing [dict get $folders nominal]]
    set reference [elements $reference_lines]
    set wanted [targets $reference $instances]
    if {[llength $wanted] != [llength $devices] / 2 * [llength $instances]} {
        error "found [llength $wanted] devices to redirect in the nominal netlist, expected [expr {[llength $devices] / 2 * [llength $instances]}]"
    }
    set shifts [dict create]
    dict for {name folder} $folders {
        if {$name eq "nominal"} {
            continue
        }
        set variant_lines [listing $folder]
        set variant [elements $variant_lines]
        set changed [differences $reference_lines $variant_lines $name]
        set expected [expr {[string match *_off $name] ? {} : $wanted}]
        if {$changed ne $expected} {
            error "$name: the netlist differs from the nominal one in [llength $changed] elements ([join $changed {, }]), expected [llength $expected]"
        }
        set values {}
        foreach device $wanted {
            lappend values [delvto [dict get $variant $device] "$device in $name"]
        }
        dict set shifts $name $values
    }
    set draws {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend draws [dict get $shifts sample_$seed]
    }
    if {[llength [lsort -unique $draws]] != $seeds} {
        error "two seeds drew the same threshold shifts"
    }
    if {[dict get $shifts control_on] ne [dict get $shifts sample_1]} {
        error "control_on and sample_1 drew different threshold shifts with the same seed"
    }

    # Simulations
    set runs [dict remove $folders nominal]
    progress "simulating [dict size $runs] decks, $::parallel at a time"
    simulate [dict values $runs]
    set results [dict create]
    dict for {name folder} $runs {
        dict set results $name [post $folder $rows]
    }

    # Controls
    set offset_nominal [dict get $nominal offset_mv]
    set deltas [dict create]
    foreach name {control_off control_copy_off control_on sample_1} {
        dict set deltas $name [expr {[dict get $results $name offset_mv] - $offset_nominal}]
    }
    foreach name {control_off control_copy_off} {
        if {abs([dict get $deltas $name]) > $tolerance_mv} {
            error "$name: offset [dict get $results $name offset_mv] mV is not the nominal [format %.4f $offset_nominal] mV within [expr {1000 * $tolerance_mv}] uV"
        }
    }
    if {abs([dict get $deltas control_on]) <= $tolerance_mv} {
        error "control_on: offset [dict get $results control_on offset_mv] mV does not move from the nominal [format %.4f $offset_nominal] mV"
    }
    if {abs([dict get $results control_on offset_mv] - [dict get $results sample_1 offset_mv]) > $tolerance_mv} {
        error "control_on and sample_1 differ although both use seed 1"
    }

    # Statistics
    set offsets {}
    set gains {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend offsets [dict get $results sample_$seed offset_mv]
        lappend gains [dict get $results sample_$seed gain]
    }
    set offset_mean [mean $offsets]
    set offset_sigma [sigma $offsets]
    set gain_mean [mean $gains]
    set gain_sigma [sigma $gains]
    set spread [expr {1.96 / sqrt(2.0 * ($seeds - 1))}]
    set sigma_low [expr {$offset_sigma * (1 - $spread)}]
    set sigma_high [expr {$offset_sigma * (1 + $spread)}]
    set shift_sigma [dict create]
    set index 0
    foreach device $wanted {
        regexp {\.(xm\w+)\.msky} $device -> kind
        set nominal_shift [delvto [dict get $reference $device] $device]
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            dict lappend shift_sigma $kind [expr {1000.0 * ([lindex [dict get $shifts sample_$seed] $index] - $nominal_shift)}]
        }
        incr index
    }

    # Text
    set lines {}
    set names [lmap {instance model} $devices {set instance}]
    set names "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    set cells [lsort [lmap name $instances {string toupper [string range $name 1 end]}]]
    set cells "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end]"
    lappend lines {*}[files::wrap "Offset of Puflinear from the follower-current sources alone, made by make if-mismatch with scripts/if_mismatch.tcl. The channel's dc bench runs at $corner_name ($corner_text) on the schematic, with the kit's mismatch on $names of every fvfab instance (cells $cells, Q being the replica in the quiescent servo) and off on every other device, for $seeds seeds. The offset is input-referred, as tcl/post.tcl dc reports it."] {}
    lappend lines {*}[files::wrap "The deck and cells.spice come from signoff sim $::config dc --corner $corner_name --schematic --samples 0. In every sample's deck and cells.spice, MC_MM_SWITCH is set to 1, the global mismatch_factor to 0 and the seed to the sample's. The four instances in both copies of fvfab call renamed copies of the kit's pfet_01v8 and nfet_01v8 subcircuits (if_pfet_01v8, if_nfet_01v8) that hold a local mismatch_factor of 1, since ngspice scopes parameters by instance. Every deck is also expanded by ngspice (listing expand) and compared line by line with the nominal deck's expansion. A wrapper that calls the kit device one level down was not used, because ngspice then puts the L = 4 and 8 um devices into the next shorter model bin, which changes the circuit even with mismatch off."] {}

    lappend lines "CONTROLS (seed 1)" {}
    lappend lines [format "%-44s %-10s %-8s %s" deck offset_mv gain "change_uV"]
    lappend lines [format "%-44s %-10.4f %-8.5f %s" "nominal, as signoff ran it" $offset_nominal [dict get $nominal gain] -]
    foreach {name label} {control_off "(a) switch on, factor 0, kit devices" control_copy_off "switch on, factor 0 in the copies" control_on "(b) switch on, factor 1 in the copies"} {
        lappend lines [format "%-44s %-10.4f %-8.5f %+.1f" $label [dict get $results $name offset_mv] [dict get $results $name gain] [expr {1000 * [dict get $deltas $name]}]]
    }
    lappend lines {}
    lappend lines {*}[files::wrap "Control (a) and the deck with the copies at factor 0 keep the nominal offset within [expr {round(1000 * $tolerance_mv)}] uV, and their expanded netlists equal the nominal one. Control (b) moves the offset, and its expanded netlist differs from the nominal one only in the threshold shift (delvto) of the [llength $wanted] devices on the copies. The same holds for every seed below, each seed draws other shifts, and control (b) draws the same shifts as seed 1 and gives the same offset."] {}

    lappend lines "THRESHOLD SHIFTS DRAWN" {}
    lappend lines {*}[files::wrap "The shift is delvto less its nominal value, over the $seeds seeds and the [llength $instances] instances."] {}
    lappend lines [format "%-8s %-8s %s" device draws sigma_mV]
    foreach kind [lsort [dict keys $shift_sigma]] {
        set values [dict get $shift_sigma $kind]
        lappend lines [format "%-8s %-8d %.3f" [string toupper $kind] [llength $values] [sigma $values]]
    }
    lappend lines {}

    lappend lines "SAMPLES" {}
    lappend lines [format "%-5s %-10s %s" seed offset_mv gain]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend lines [format "%-5d %-10.4f %.5f" $seed [dict get $results sample_$seed offset_mv] [dict get $results sample_$seed gain]]
    }
    lappend lines {}

    lappend lines "SUMMARY" {}
    lappend lines [format "%-10s %-10s %s" figure mean sigma]
    lappend lines [format "%-10s %-10.4f %.4f" offset_mV $offset_mean $offset_sigma]
    lappend lines [format "%-10s %-10.5f %.5f" gain $gain_mean $gain_sigma]
    lappend lines {}
    set limits [format "%.2f to %.2f mV" $sigma_low $sigma_high]
    set sigma_text [format "%.2f mV" $offset_sigma]
    set allotment_text [format "%.1f mV" $allotment_mv]
    if {$offset_sigma <= $allotment_mv} {
        set verdict "The offset sigma from M11 and M12 alone is $sigma_text, within the $allotment_text allotted to the If sources in the offset budget, so the allotment is met."
    } else {
        set verdict "The offset sigma from M11 and M12 alone is $sigma_text, over the $allotment_text allotted to the If sources in the offset budget, so the allotment is not met."
    }
    if {$sigma_low <= $allotment_mv && $sigma_high >= $allotment_mv} {
        append verdict " The allotment lies inside the approximate 95 % interval of the sigma estimate from $seeds seeds ($limits), so more seeds are needed to settle it."
    } else {
        append verdict " The approximate 95 % interval of the sigma estimate from $seeds seeds is $limits."
    }
    lappend lines {*}[files::wrap $verdict]
    puts [join $lines "\n"]
    progress "finished in [expr {[clock seconds] - $started}] s"
}

if {[catch {run} message]} {
    puts stderr "if_mismatch: $message"
    puts stderr $::errorInfo
    exit 1
}
