source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

proc figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# DC TRANSFER CURVE
# Range 0 is judged over +-200 mV at 2.5 V/V, range 1 over +-50 mV at 10 V/V.
# The pass figure of each range needs gain within 3 % and THD of the curve
# at most 0.5 %.
proc dc_figures {file span nominal suffix} {
    set table [measure::read_table $file]
    set vref [lindex [measure::column $table vrefv] 0]
    set xs {}; set ys {}
    foreach vin [measure::column $table vdiff] out [measure::column $table vout] {
        if {abs($vin) <= $span + 1e-9} {
            lappend xs $vin
            lappend ys $out
        }
    }
    if {[llength $xs] < 21} {
        error "post dc: the sweep in [file tail $file] does not cover -$span to +$span V"
    }
    lassign [measure::linfit $xs $ys] gain intercept
    set offset_mv [expr {1000.0 * ($intercept - $vref) / $gain}]
    set thd [measure::thd_curve [measure::column $table vdiff] [measure::column $table vout] 0.0 $span]
    set pass [expr {abs($gain / $nominal - 1.0) <= 0.03 && $thd <= 0.5 ? 1 : 0}]
    figure gain$suffix $gain %.5f
    figure offset${suffix}_mv $offset_mv %.4f
    figure thd_dc${suffix}_pct $thd %.5f
    figure pass$suffix $pass %d
}

# The sweeps run with ngspice's compatibility flag cleared, so each must agree
# with cold operating points at its ends and centre within 10 uV.
proc cold_check {file} {
    set values [files::figures [files::slurp $file]]
    set difference [files::figure $values cold_uv [file tail $file]]
    if {$difference > 10.0} {
        error "post dc: the sweep is $difference uV from a cold operating point ([file tail $file])"
    }
}

proc post_dc {folder} {
    cold_check [file join $folder dc_cold.txt]
    cold_check [file join $folder dc_cold_r1.txt]
    dc_figures [file join $folder dc.dat] 0.2 2.5 ""
    dc_figures [file join $folder dc_r1.dat] 0.05 10.0 _r1
}

# TRANSIENT DISTORTION
# Range 0 in thd.dat, range 1 in thd_r1.dat, both from the same run.
proc post_thd {folder} {
    foreach {file suffix} {thd.dat "" thd_r1.dat _r1} {
        set table [measure::read_table [file join $folder $file]]
        set thd [measure::thd_wave [measure::column $table time] [measure::column $table vout] 1e3 1e-3 2]
        figure thd${suffix}_pct $thd %.5f
    }
}

# RANGE CHANGE
# range_sel asks for range 1, then for range 0. Each change is timed from the
# request to the output's last entry into 0.1 % of its new value, taken as
# out - vref averaged over the window's last 2 us. The logic's edges show the
# make-before-break order: hi_on leads lo_off up, and lags it down.
proc post_range_change {folder} {
    set table [measure::read_table [file join $folder range_change.dat]]
    set times [measure::column $table time]
    set signal [measure::column $table signal]
    set half [expr {[lindex [measure::column $table supply] end] / 2.0}]
    set end [lindex $times end]

    set up [measure::crossing $times [measure::column $table request] $half rise]
    set down [measure::crossing $times [measure::column $table request] $half fall $up]
    set changes {}
    foreach {name from to} [list up $up $down down $down $end] {
        set final [measure::window_mean $times $signal [expr {$to - 2e-6}] $to]
        set settle [measure::settle $times $signal $from $to $final [expr {1e-3 * abs($final)}]]
        figure signal_${name}_v $final %.6f
        figure settle_${name}_us $settle %.3f
        lappend changes $settle
    }
    figure range_change_us [measure::worst max $changes] %.3f

    set high [measure::column $table high_on]
    set low [measure::column $table low_off]
    set lead [expr {[measure::crossing $times $low $half rise $up] - [measure::crossing $times $high $half rise $up]}]
    set lag [expr {[measure::crossing $times $high $half fall $down] - [measure::crossing $times $low $half fall $down]}]
    figure hi_on_lead_us [expr {1e6 * $lead}] %.4f
    figure hi_on_lag_us [expr {1e6 * $lag}] %.4f
}

# CHOPPED CHANNEL
# The bridge steps through -span, 0 and +span. Each level is judged over the
# four chop periods that end 1 us before the bridge crosses half-way to its
# next level (or at the run's end), against vref + gain x the bridge's
# deflection, both averaged over those periods. The ripple is the output's
# peak-to-peak over the window at zero input.
proc post_chop {folder file gain span suffix} {
    set table [measure::read_table [file join $folder $file]]
    set times [measure::column $table time]
    set signal [measure::column $table signal]
    set input [measure::column $table input]
    set half [expr {[lindex [measure::column $table supply] end] / 2.0}]

    set rises [measure::crossings $times [measure::column $table phase] $half rise]
    if {[llength $rises] < 6} {
        error "post chop: the chopper made [llength $rises] rising edges in [file tail $file]"
    }
    set period [expr {([lindex $rises end] - [lindex $rises end-4]) / 4.0}]
    figure chop_khz$suffix [expr {1e-3 / $period}] %.4f

    set ends [list \
        [expr {[measure::crossing $times $input [expr {-0.5 * $span}] rise] - 1e-6}] \
        [expr {[measure::crossing $times $input [expr {0.5 * $span}] rise] - 1e-6}] \
        [lindex $times end]]
    set errors {}
    set start [lindex $times 0]
    foreach end $ends name {low zero high} {
        set from [expr {$end - 4 * $period}]
        if {$from < $start} {
            error "post chop: the $name level is shorter than four chop periods"
        }
        set level [measure::window_mean $times $input $from $end]
        set mean [measure::window_mean $times $signal $from $end]
        figure out_${name}${suffix}_v $mean %.6f
        lappend errors [expr {1e3 * abs($mean - $gain * $level)}]
        if {$name eq "zero"} {
            figure chop_ripple${suffix}_mv [expr {1e3 * [measure::peak_to_peak $times $signal $from $end]}] %.4f
        }
        set start $end
    }
    figure error_chop${suffix}_mv [measure::worst max $errors] %.4f
}

# START-UP
# Columns other than time are currents with a design value of 4 uA each, or,
# named vsg*, M3 source-gate voltages of P and N with a design value of
# 0.3 V (they settle at 0.31, 0.50 and 0.73 V at ff, tt and ss), so that a
# cell left with no current (vsg near 0) reads the run length.
proc post_startup {folder} {
    set table [measure::read_table [file join $folder startup.dat]]
    set times [measure::column $table time]
    set worst {}
    foreach name [lrange [dict keys $table] 1 end] {
        set values {}
        foreach value [measure::column $table $name] {
            lappend values [expr {abs($value)}]
        }
        if {[string match vsg* $name]} {
            set t90 [measure::t90 $times $values 1e-3 0.3]
            figure final_${name}_v [lindex $values end] %.4f
        } else {
            set t90 [measure::t90 $times $values 1e-3 4e-6]
            figure final_${name}_ua [expr {1e6 * [lindex $values end]}] %.4f
        }
        figure t90_${name}_us $t90 %.3f
        lappend worst $t90
    }
    figure t90_us [measure::worst max $worst] %.3f
}

# NOISE CONTRIBUTIONS
# Lists the output-noise generators of each range, referred to the input, in
# a table beside the run. Judged figures come from the deck, not from here.
proc noise_values {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    foreach needed {inoise_spectrum onoise_spectrum} {
        if {![dict exists $values $needed]} {
            error "post noise: no $needed in [file tail $path]"
        }
    }
    if {[dict get $values inoise_spectrum] <= 0} {
        error "post noise: inoise_spectrum is not positive in [file tail $path]"
    }
    return $values
}

# Device totals in nV/rtHz at the input, largest first. A device's own
# generators (id, 1overf and the like) are left out, only its total is kept.
proc noise_rows {values} {
    set gain [expr {[dict get $values onoise_spectrum] / [dict get $values inoise_spectrum]}]
    set rows {}
    set generators {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
    dict for {name value} $values {
        if {[regexp {^onoise_(r\..+)$} $name -> device] && ![regexp {_(thermal|1overf)$} $device]} {
            lappend rows [list $device [expr {1e9 * $value / $gain}]]
        } elseif {[regexp {^onoise\.(.+)$} $name -> device] && [lindex [split $device .] end] ni $generators} {
            lappend rows [list $device [expr {1e9 * $value / $gain}]]
        }
    }
    if {[llength $rows] == 0} {
        error "post noise: no device contributions"
    }
    return [lsort -real -decreasing -index 1 $rows]
}

# Root sum of squares over the instances of one device of cell P, found by
# their schematic names (xm11fa, xm11fb).
proc cell_p_noise {rows instances} {
    set sum 0.0
    foreach instance $instances {
        set pattern [format {^m\.xdut\.xgm\.xp\.%s\.m[^.]+$} $instance]
        set found 0
        foreach row $rows {
            if {[regexp $pattern [lindex $row 0]]} {
                set sum [expr {$sum + [lindex $row 1] ** 2}]
                incr found
            }
        }
        if {$found != 1} {
            error "post noise: $found contributions of xdut.xgm.xp.$instance"
        }
    }
    return [expr {sqrt($sum)}]
}

proc post_noise {folder} {
    set tables [dict create]
    foreach {range file table} {0 noise_devices.txt noise_contributions.txt 1 noise_devices_r1.txt noise_contributions_r1.txt} {
        set rows [noise_rows [noise_values [file join $folder $file]]]
        dict set tables $range $rows
        set handle [open [file join $folder $table] w]
        puts $handle "device input-referred nV/rtHz at 10 kHz in range $range"
        foreach row $rows {
            puts $handle [format "%s %.3f" {*}$row]
        }
        close $handle
        foreach row [lrange $rows 0 7] {
            puts [format "contribution in range %d %s %.2f nV/rtHz" $range {*}$row]
        }
    }

    # CELL P IN BOTH RANGES
    # The extracted core is flat and renumbered, so the sources of cell P
    # can be picked out on the schematic only.
    if {[lsearch -regexp [lmap row [dict get $tables 0] {lindex $row 0}] {^m\.xdut\.xgm\.xp\.}] < 0} {
        puts "cell P sources: not named in this netlist, run on the schematic"
        return
    }
    foreach {name instances} {m12 xm12 m11f {xm11fa xm11fb} m11b xm11b m2 {xm2a xm2b}} {
        set low [cell_p_noise [dict get $tables 0] $instances]
        set high [cell_p_noise [dict get $tables 1] $instances]
        figure noise_p_${name}_nv $low %.3f
        figure noise_p_${name}_r1_nv $high %.3f
        figure noise_p_${name}_ratio [expr {$high / $low}] %.4f
    }
}

set kind [lindex $argv 0]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} {
    puts stderr "post: no folder (SIGNOFF_DIR is not set)"
    exit 2
}
if {[catch {
    switch -- $kind {
        dc { post_dc $folder }
        thd { post_thd $folder }
        startup { post_startup $folder }
        range_change { post_range_change $folder }
        chop { post_chop $folder chop.dat 2.5 0.2 "" }
        chop_r1 { post_chop $folder chop_r1.dat 10.0 0.05 _r1 }
        noise { post_noise $folder }
        default { error "post: unknown kind '$kind'" }
    }
} message]} {
    puts stderr $message
    exit 1
}
