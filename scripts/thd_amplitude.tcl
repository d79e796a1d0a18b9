set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tcl measure.tcl]
source [file join $root tcl files.tcl]

set config signoff/puflinear.toml
set corner tt
set amplitudes {0.05 0.1 0.15 0.2}
set frequency 1e3
set transistor_out build/signoff/thd_amplitude.sim
set model_out build/signoff/thd_amplitude.model
set scratch build/thd_amplitude
set osdi [file join $root build va puflinear.osdi]
set gds build/layout/gm_core.gds

# signoff sim can leave a failed run behind with a zero exit, so its output
# is checked as well as its status.
proc signoff {args} {
    puts stderr "signoff sim $args"
    set status [catch {exec signoff sim {*}$args 2>@1} output]
    puts stderr $output
    if {$status != 0 || [string match "*runs failed*" $output] || [string match "*ngspice:*" $output]} {
        error "signoff sim $args failed"
    }
}

proc conditions {deck} {
    set first [lindex [split [files::slurp $deck] "\n"] 0]
    if {![regexp {^\*\s*run at\s+(\w+),\s*(.+?)\s*$} $first -> name rest]} {
        error "no corner line at the top of $deck"
    }
    return [list $name $rest]
}

# Harmonics 2 to 9 split into even and odd orders, over the window that
# measure::thd_wave takes.
proc even_dominates {path} {
    global frequency
    set table [measure::read_table $path]
    set amplitudes [measure::wave_harmonics [measure::column $table time] [measure::column $table vout] $frequency 1e-3 2]
    set even 0.0
    set odd 0.0
    set order 1
    foreach amplitude $amplitudes {
        if {$order > 1 && $order % 2 == 0} {
            set even [expr {$even + $amplitude * $amplitude}]
        } elseif {$order > 1} {
            set odd [expr {$odd + $amplitude * $amplitude}]
        }
        incr order
    }
    return [expr {$even > $odd}]
}

# TRANSISTORS
proc transistor_runs {} {
    global config corner amplitudes transistor_out
    signoff $config thd_amplitude --corner $corner --at amp=[join $amplitudes ,] --out $transistor_out
    set base [file join $transistor_out spec thd_amplitude]
    set folders [dict create]
    foreach folder [glob -nocomplain -type d -directory $base ${corner}_amp_*] {
        if {[regexp "^${corner}_amp_(\\S+)\$" [file tail $folder] -> value] && [string is double -strict $value]} {
            dict set folders $value $folder
        }
    }
    set results [dict create]
    set even [dict create]
    foreach amplitude $amplitudes {
        set found ""
        dict for {value folder} $folders {
            if {abs($value - $amplitude) < 1e-9} {
                set found $folder
            }
        }
        if {$found eq ""} {
            error "no run folder for amp=$amplitude under $base"
        }
        set log [file join $found post.log]
        dict set results $amplitude [files::figure [files::figures [files::slurp $log]] thd_pct $log]
        dict set even $amplitude [even_dominates [file join $found thd.dat]]
        if {$amplitude == [lindex $amplitudes 0]} {
            set deck [file join $found run.sp]
        }
    }
    return [list $results $even [conditions $deck]]
}

# MODEL PARAMETERS
proc model_parameters {} {
    global config corner model_out
    signoff $config model --corner $corner --out $model_out
    set folders [glob -nocomplain -type d -directory [file join $model_out spec model] ${corner}*]
    if {[llength $folders] != 1} {
        error "expected one $corner run folder under [file join $model_out spec model], found [llength $folders]"
    }
    set log [file join [lindex $folders 0] command.log]
    set values [files::figures [files::slurp $log]]
    set parameters [dict create]
    foreach name {a vos_mv c3 fp_khz} {
        dict set parameters $name [files::figure $values $name $log]
    }
    return $parameters
}

# MODEL TRANSIENTS
proc model_deck {parameters amplitude} {
    global osdi
    set vos [format %.10g [expr {1e-3 * [dict get $parameters vos_mv]}]]
    set fp [format %.10g [expr {1e3 * [dict get $parameters fp_khz]}]]
    return [join [list \
        "Puflinear model distortion" \
        ".model channel puflinear_va a0=[dict get $parameters a] vos0=$vos c30=[dict get $parameters c3] fp0=$fp" \
        "vdd vdd 0 1.8" \
        "vhi hi_on 0 0" \
        "vlo lo_off 0 0" \
        "vchop chop 0 0" \
        "vrefsrc vref 0 0.8" \
        "vmid inm 0 0.8" \
        "vin inp inm dc 0 sin(0 $amplitude 1k)" \
        "n1 vdd 0 inp inm vref out hi_on lo_off chop channel" \
        "cload out 0 5p" \
        ".control" \
        "pre_osdi $osdi" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(out)" \
        "tran 0.5u 3m 0 0.5u" \
        "let vout = v(out)" \
        "wrdata thd.dat vout" \
        ".endc" \
        ".end" \
        ""] "\n"]
}

# Each run reads the .spiceinit beside its deck. SPICE_USERINIT_DIR would
# point ngspice elsewhere, so it is cleared for these runs.
proc model_run {parameters amplitude} {
    global env scratch frequency
    set folder [file normalize [file join $scratch amp_$amplitude]]
    file delete -force $folder
    file mkdir $folder
    files::spit [file join $folder .spiceinit] "set num_threads=1\n"
    files::spit [file join $folder thd.sp] [model_deck $parameters $amplitude]
    set saved [array get env SPICE_USERINIT_DIR]
    unset -nocomplain env(SPICE_USERINIT_DIR)
    set status [catch {exec sh -c "cd '$folder' && ngspice -b thd.sp > thd.log 2>&1"} message]
    array set env $saved
    if {$status != 0} {
        error "ngspice failed on the model at amp=$amplitude ($message), see [file join $folder thd.log]"
    }
    set fault [files::ngspice_fault [files::slurp [file join $folder thd.log]]]
    if {$fault ne ""} {
        error "ngspice reported '$fault' on the model at amp=$amplitude, see [file join $folder thd.log]"
    }
    set table [measure::read_table [file join $folder thd.dat]]
    return [measure::thd_wave [measure::column $table time] [measure::column $table vout] $frequency 1e-3 2]
}

# RECORD
proc run {} {
    global osdi amplitudes gds corner
    if {![file exists $osdi]} {
        error "no $osdi (make model)"
    }
    if {![file exists $gds]} {
        error "no $gds (make layout)"
    }

    lassign [transistor_runs] transistors even where
    set parameters [model_parameters]
    set model [dict create]
    foreach amplitude $amplitudes {
        dict set model $amplitude [model_run $parameters $amplitude]
    }

    set larger 0
    set smaller 0
    set even_order 0
    foreach amplitude $amplitudes {
        incr even_order [dict get $even $amplitude]
        set transistor [dict get $transistors $amplitude]
        set modelled [format %.5f [dict get $model $amplitude]]
        if {$transistor > $modelled} {
            incr larger
        } elseif {$transistor < $modelled} {
            incr smaller
        }
    }
    set count [llength $amplitudes]
    if {$larger == $count && $even_order == $count} {
        set verdict "The transistors' THD is larger than the model's at every amplitude and is mostly even-order, while the model's compression is odd-order (cubic) only."
    } elseif {$larger == $count} {
        set verdict "The transistors' THD is larger than the model's at every amplitude, and the model's compression is odd-order (cubic) only."
    } elseif {$smaller == $count} {
        set verdict "The model's THD is larger than the transistors' at every amplitude, so its cubic term, fitted to the core's and the stage's DC curves, overstates the circuit's compression at 1 kHz."
    } else {
        set verdict "The transistors' THD is larger than the model's at $larger of the $count amplitudes and smaller at $smaller, and the model's compression is odd-order (cubic) only."
    }

    lassign $where corner_name conditions
    set low [expr {round(2000 * [lindex $amplitudes 0])}]
    set high [expr {round(2000 * [lindex $amplitudes end])}]
    set summary "Total harmonic distortion of Puflinear against input amplitude, made by make~thd-record (scripts/thd_amplitude.tcl) at $corner_name~([string map {" " ~} $conditions]). The input is a 1~kHz differential sine of $low to $high~mVpp and the output drives 5~pF. THD is taken over two periods from 1~ms with harmonics 2 to 9, the same way for both columns."
    set sources [format "The transistor column comes from the thd_amplitude bench with the core extracted from %s. The model column comes from puflinear_va with the parameters of the %s model run, a~=~%s, vos~=~%s~mV, c3~=~%s~1/V^2 and fp~=~%s~kHz." \
        $gds $corner [dict get $parameters a] [dict get $parameters vos_mv] [dict get $parameters c3] [dict get $parameters fp_khz]]
    set lines [concat [files::wrap $summary] {{}} [files::wrap $sources] {{}} [files::wrap $verdict] {{}}]
    lappend lines [format "%-9s %-20s %s" amp_mvpp thd_transistors_pct thd_model_pct]
    foreach amplitude $amplitudes {
        lappend lines [format "%-9d %-20.5f %.5f" [expr {round(2000 * $amplitude)}] [dict get $transistors $amplitude] [dict get $model $amplitude]]
    }
    puts [join $lines "\n"]
}

if {[catch {run} message]} {
    puts stderr "thd_amplitude: $message"
    exit 1
}
