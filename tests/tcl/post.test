package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
set post [file join $root tcl post.tcl]

# Runs the post script on a folder; returns its exit code and output.
proc post {kind folder} {
    set code [catch {exec tclsh $::post $kind $folder 2>@1} output]
    return [list $code $output]
}

proc figures {output} {
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# A folder holding copies of the noise cases, with string map edits.
proc noise_folder {name {edits {}} {edits_r1 {}}} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file map} [list noise_devices.txt $edits noise_devices_r1.txt $edits_r1] {
        set text [string map $map [files_read [file join $::cases post_noise $file]]]
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

proc files_read {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Three periods of 1 kHz sampled every microsecond, a fundamental of 0.5 V
# plus one harmonic.
proc thd_file {path order amplitude} {
    set pi [expr {acos(-1.0)}]
    set handle [open $path w]
    puts $handle "time vout"
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 1e-6}]
        set value [expr {0.8 + 0.5 * sin(2 * $pi * 1e3 * $t) + $amplitude * sin(2 * $pi * $order * 1e3 * $t)}]
        puts $handle [format "%.10e %.10e" $t $value]
    }
    close $handle
}

# A straight DC curve of the given gain about 0.8 V, with the cold-start
# agreement of its sweep.
proc dc_files {folder gain gain_r1 cold cold_r1} {
    file delete -force $folder
    file mkdir $folder
    foreach {file span step slope} [list dc.dat 0.21 0.01 $gain dc_r1.dat 0.055 0.005 $gain_r1] {
        set handle [open [file join $folder $file] w]
        puts $handle "vdiff vout vrefv"
        set points [expr {int(round(2 * $span / $step))}]
        for {set index 0} {$index <= $points} {incr index} {
            set vin [expr {-$span + $index * $step}]
            puts $handle [format "%.6f %.9f 0.8" $vin [expr {0.8 + $slope * $vin}]]
        }
        close $handle
    }
    foreach {file value} [list dc_cold.txt $cold dc_cold_r1.txt $cold_r1] {
        if {$value ne ""} {
            set handle [open [file join $folder $file] w]
            puts $handle "cold_uv = $value"
            close $handle
        }
    }
}

# DC TRANSFER CURVE
test dc-ranges {each range is fitted over its own span} -body {
    set folder [file join [temporaryDirectory] post_dc]
    dc_files $folder 2.5 10.0 0.3 1.1E-07
    lassign [post dc $folder] code output
    set values [figures $output]
    file delete -force $folder
    list $code [dict get $values gain] [dict get $values gain_r1] [dict get $values pass] [dict get $values pass_r1]
} -result {0 2.50000 10.00000 1 1}

test dc-cold-apart {a sweep 12 uV from its cold operating point fails} -body {
    set folder [file join [temporaryDirectory] post_dc_apart]
    dc_files $folder 2.5 10.0 0.3 12
    lassign [post dc $folder] code output
    file delete -force $folder
    list $code [string match "*12 uV from a cold operating point (dc_cold_r1.txt)*" $output]
} -result {1 1}

test dc-cold-missing {a run without its cold-start check fails} -body {
    set folder [file join [temporaryDirectory] post_dc_missing]
    dc_files $folder 2.5 10.0 "" 0.2
    lassign [post dc $folder] code output
    file delete -force $folder
    list $code [string match "*no file*dc_cold.txt*" $output]
} -result {1 1}

test dc-cold-garbled {a cold-start figure that is not a number fails} -body {
    set folder [file join [temporaryDirectory] post_dc_garbled]
    dc_files $folder 2.5 10.0 nan 0.2
    lassign [post dc $folder] code output
    file delete -force $folder
    list $code [string match "*no cold_uv in dc_cold.txt*" $output]
} -result {1 1}

# Range 1 asked for at 10 us and range 0 at 40 us, 70 us in all. The
# output settles with the time constants given, hi_on and lo_off follow the
# request after the delays given (in us).
proc range_file {path tau_up tau_down {lead 0.5} {lag 0.5}} {
    set handle [open $path w]
    puts $handle "time signal supply request high_on low_off"
    for {set index 0} {$index <= 7000} {incr index} {
        set t [expr {$index * 1e-8}]
        set us [expr {$t * 1e6}]
        set request [expr {$us >= 10 && $us < 40 ? 1.8 : 0.0}]
        if {$us < 10} {
            set signal 0.1
        } elseif {$us < 40} {
            set signal [expr {0.4 - 0.3 * exp(-($us - 10) / $tau_up)}]
        } else {
            set signal [expr {0.1 + 0.3 * exp(-($us - 40) / $tau_down)}]
        }
        set high [expr {$us >= 10.5 && $us < 40.5 + $lag ? 1.8 : 0.0}]
        set low [expr {$us >= 10.5 + $lead && $us < 40.5 ? 1.8 : 0.0}]
        puts $handle [format "%.10e %.10e 1.8 %g %g %g" $t $signal $request $high $low]
    }
    close $handle
}

# RANGE CHANGE
test range-change-settle {each direction settles to 0.1 % of its own new value} -body {
    set folder [file join [temporaryDirectory] post_range]
    file mkdir $folder
    range_file [file join $folder range_change.dat] 0.5 1.0
    lassign [post range_change $folder] code output
    set values [figures $output]
    file delete -force $folder
    # 0.5 us ln(0.3 / 0.4 mV) and 1 us ln(0.3 / 0.1 mV)
    list $code [expr {abs([dict get $values settle_up_us] - 3.310) < 0.01}] \
        [expr {abs([dict get $values settle_down_us] - 8.006) < 0.01}] \
        [expr {[dict get $values range_change_us] == [dict get $values settle_down_us]}] \
        [dict get $values hi_on_lead_us] [dict get $values hi_on_lag_us]
} -result {0 1 1 1 0.5000 0.5000}

test range-change-worst-up {a slow change to range 1 sets the worst} -body {
    set folder [file join [temporaryDirectory] post_range_up]
    file mkdir $folder
    range_file [file join $folder range_change.dat] 2.0 0.5
    lassign [post range_change $folder] code output
    set values [figures $output]
    file delete -force $folder
    # 2 us ln(0.3 / 0.4 mV)
    list $code [expr {abs([dict get $values range_change_us] - 13.240) < 0.01}]
} -result {0 1}

test range-change-break-first {lo_off rising before hi_on reads a negative lead} -body {
    set folder [file join [temporaryDirectory] post_range_order]
    file mkdir $folder
    range_file [file join $folder range_change.dat] 0.5 0.5 -0.25 0.5
    lassign [post range_change $folder] code output
    set values [figures $output]
    file delete -force $folder
    list $code [dict get $values hi_on_lead_us]
} -result {0 -0.2500}

test range-change-no-request {a run whose request never comes fails} -body {
    set folder [file join [temporaryDirectory] post_range_none]
    file mkdir $folder
    range_file [file join $folder range_change.dat] 0.5 0.5
    set text [files_read [file join $folder range_change.dat]]
    set handle [open [file join $folder range_change.dat] w]
    puts -nonewline $handle [regsub -all -line {^(\S+ \S+ 1.8) 1.8 } $text {\1 0 }]
    close $handle
    lassign [post range_change $folder] code output
    file delete -force $folder
    list $code [string match "*no rise through 0.9*" $output]
} -result {1 1}

# The chopped channel: the bridge at -span, 0 and +span for 48 us each, the
# output gain x input plus a chop-rate square wave of 1 mV and the offsets
# given for the low, zero and high levels, chop at 125 kHz from 2 us.
proc chop_file {path gain span offsets {chopping 1}} {
    set handle [open $path w]
    puts $handle "time signal input supply phase"
    for {set index 0} {$index <= 14400} {incr index} {
        set us [expr {$index * 0.01}]
        if {$us < 47} {
            set input [expr {-$span}]
        } elseif {$us < 48} {
            set input [expr {-$span * (48 - $us)}]
        } elseif {$us < 95} {
            set input 0.0
        } elseif {$us < 96} {
            set input [expr {$span * ($us - 95)}]
        } else {
            set input $span
        }
        set offset [lindex $offsets [expr {$us < 48 ? 0 : ($us < 96 ? 1 : 2)}]]
        set high [expr {$chopping && $us >= 2 && fmod($us - 2, 8) < 4}]
        set signal [expr {$gain * $input + $offset + ($high ? 0.001 : -0.001)}]
        puts $handle [format "%.10e %.10e %.10e 1.8 %g" [expr {$us * 1e-6}] $signal $input [expr {$high ? 1.8 : 0.0}]]
    }
    close $handle
}

# CHOPPED CHANNEL
test chop-range0 {rate, error averaged over whole periods and ripple} -body {
    set folder [file join [temporaryDirectory] post_chop]
    file mkdir $folder
    chop_file [file join $folder chop.dat] 2.5 0.2 {0.003 0.003 0.003}
    lassign [post chop $folder] code output
    set values [figures $output]
    file delete -force $folder
    list $code [dict get $values chop_khz] [dict get $values error_chop_mv] [dict get $values chop_ripple_mv] \
        [dict get $values out_high_v]
} -result {0 125.0000 3.0000 2.0000 0.503000}

test chop-worst-high {a high level 5 mV off sets the worst} -body {
    set folder [file join [temporaryDirectory] post_chop_high]
    file mkdir $folder
    chop_file [file join $folder chop.dat] 2.5 0.2 {0.001 -0.002 -0.005}
    lassign [post chop $folder] code output
    set values [figures $output]
    file delete -force $folder
    list $code [dict get $values error_chop_mv]
} -result {0 5.0000}

test chop-worst-low {a low level 5 mV off sets the worst too} -body {
    set folder [file join [temporaryDirectory] post_chop_low]
    file mkdir $folder
    chop_file [file join $folder chop.dat] 2.5 0.2 {0.005 -0.002 0.001}
    lassign [post chop $folder] code output
    set values [figures $output]
    file delete -force $folder
    list $code [dict get $values error_chop_mv]
} -result {0 5.0000}

test chop-range1 {range 1 reads its own file against 10 x input} -body {
    set folder [file join [temporaryDirectory] post_chop_r1]
    file mkdir $folder
    chop_file [file join $folder chop_r1.dat] 10.0 0.05 {0 0.0015 0}
    lassign [post chop_r1 $folder] code output
    set values [figures $output]
    file delete -force $folder
    list $code [dict get $values error_chop_r1_mv] [dict get $values out_high_r1_v]
} -result {0 1.5000 0.500000}

test chop-parked {a chopper that never runs fails} -body {
    set folder [file join [temporaryDirectory] post_chop_parked]
    file mkdir $folder
    chop_file [file join $folder chop.dat] 2.5 0.2 {0 0 0} 0
    lassign [post chop $folder] code output
    file delete -force $folder
    list $code [string match "*made 0 rising edges*" $output]
} -result {1 1}

test chop-missing {a run without its table fails} -body {
    set folder [file join [temporaryDirectory] post_chop_missing]
    file mkdir $folder
    lassign [post chop $folder] code output
    file delete -force $folder
    list $code [string match "*no table*chop.dat*" $output]
} -result {1 1}

# TRANSIENT DISTORTION
test thd-ranges {each range reads its own file} -body {
    set folder [file join [temporaryDirectory] post_thd]
    file mkdir $folder
    thd_file [file join $folder thd.dat] 3 0.005
    thd_file [file join $folder thd_r1.dat] 2 0.001
    lassign [post thd $folder] code output
    set values [figures $output]
    file delete -force $folder
    list $code [format %.3f [dict get $values thd_pct]] [format %.3f [dict get $values thd_r1_pct]]
} -result {0 1.000 0.200}

test thd-no-range1 {a run without the range 1 wave fails} -body {
    set folder [file join [temporaryDirectory] post_thd_half]
    file mkdir $folder
    thd_file [file join $folder thd.dat] 3 0.005
    lassign [post thd $folder] code output
    file delete -force $folder
    list $code [string match "*no table*thd_r1.dat*" $output]
} -result {1 1}

# NOISE
test noise-cell-p {cell P sources in both ranges, halves added as powers} -body {
    set folder [noise_folder post_noise_p]
    lassign [post noise $folder] code output
    set values [figures $output]
    file delete -force $folder
    set result [list $code]
    foreach name {m12 m11f m11b m2} {
        lappend result [dict get $values noise_p_${name}_nv] [dict get $values noise_p_${name}_r1_nv] [dict get $values noise_p_${name}_ratio]
    }
    set result
} -result {0 24.000 16.000 0.6667 20.000 12.000 0.6000 10.000 6.000 0.6000 14.142 15.000 1.0607}

test noise-tables {each range gets its table, largest first, generators left out} -body {
    set folder [noise_folder post_noise_tables]
    post noise $folder
    set result {}
    foreach table {noise_contributions.txt noise_contributions_r1.txt} {
        set lines [split [string trim [files_read [file join $folder $table]]] "\n"]
        lappend result [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [llength $lines]
    }
    file delete -force $folder
    set result
} -result {{device input-referred nV/rtHz at 10 kHz in range 0} {m.xdut.xgm.xp.xm12.msky130_fd_pr__nfet_01v8 24.000} {m.xdut.xgm.xn.xm12.msky130_fd_pr__nfet_01v8 20.000} 9 {device input-referred nV/rtHz at 10 kHz in range 1} {m.xdut.xgm.xn.xm12.msky130_fd_pr__nfet_01v8 17.000} {m.xdut.xgm.xp.xm12.msky130_fd_pr__nfet_01v8 16.000} 9}

test noise-extracted {a flat core names no cell P source and says so} -body {
    set flat {xgm.xp.xm12.m x12.m xgm.xp.xm11fa.m x20.m xgm.xp.xm11fb.m x21.m xgm.xp.xm11b.m x22.m xgm.xp.xm2a.m x30.m xgm.xp.xm2b.m x31.m xgm.xn.xm12.m x40.m}
    set folder [noise_folder post_noise_flat $flat $flat]
    lassign [post noise $folder] code output
    file delete -force $folder
    list $code [string match "*cell P sources: not named*" $output] [string match "*noise_p_*" $output]
} -result {0 1 0}

test noise-missing-device {a source of cell P missing in one range fails} -body {
    set folder [noise_folder post_noise_missing {} {xp.xm11b.m xp.xm11x.m}]
    lassign [post noise $folder] code output
    file delete -force $folder
    list $code [string match "*0 contributions of xdut.xgm.xp.xm11b*" $output]
} -result {1 1}

test noise-garbled {a table without the input spectrum fails} -body {
    set folder [noise_folder post_noise_garbled {} {inoise_spectrum inoise_spectrun}]
    lassign [post noise $folder] code output
    file delete -force $folder
    list $code [string match "*no inoise_spectrum in noise_devices_r1.txt*" $output]
} -result {1 1}

test noise-no-range1 {a run without the range 1 table fails} -body {
    set folder [noise_folder post_noise_half]
    file delete [file join $folder noise_devices_r1.txt]
    lassign [post noise $folder] code output
    file delete -force $folder
    set code
} -result {1}

# START-UP
# A 1.4 ms run with the ramp ending at 1 ms: bias currents at 4 uA, Q's M3
# current, and the M3 source-gate voltages of P and N, each column settling
# to its final value at the time given (0 for already settled at 1 ms).
proc startup_folder {name finals settles} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder startup.dat] w]
    puts $handle "time ib_core ib_tia i3_q vsg3_p vsg3_n"
    for {set index 0} {$index <= 140} {incr index} {
        set t [expr {$index * 1e-5}]
        set row [list [format %.6e $t]]
        foreach final $finals settle $settles {
            set value [expr {$t >= $settle ? $final : 0.5 * $final * $t / $settle}]
            lappend row [format %.6e $value]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return $folder
}

test startup-settled {every column settled at the ramp's end reads 0} -body {
    set folder [startup_folder post_startup_settled {4e-6 4e-6 4e-6 0.5 0.5} {0.5e-3 0.5e-3 0.5e-3 0.5e-3 0.5e-3}]
    lassign [post startup $folder] code output
    file delete -force $folder
    set values [figures $output]
    list $code [dict get $values t90_us] [dict get $values final_vsg3_p_v] [dict get $values final_i3_q_ua]
} -result {0 0.000 0.5000 4.0000}

test startup-cell-late {a cell whose M3 drive settles late sets the worst} -body {
    set folder [startup_folder post_startup_late {4e-6 4e-6 4e-6 0.5 0.5} {0.5e-3 0.5e-3 0.5e-3 0.5e-3 1.05e-3}]
    lassign [post startup $folder] code output
    file delete -force $folder
    set values [figures $output]
    set worst [dict get $values t90_us]
    list $code [dict get $values t90_vsg3_p_us] [expr {$worst == [dict get $values t90_vsg3_n_us]}] [expr {$worst > 40 && $worst < 50}]
} -result {0 0.000 1 1}

test startup-cell-dead {a cell left with no current reads the run length} -body {
    set folder [startup_folder post_startup_dead {4e-6 4e-6 4e-6 0.01 0.5} {0.5e-3 0.5e-3 0.5e-3 0.5e-3 0.5e-3}]
    lassign [post startup $folder] code output
    file delete -force $folder
    set values [figures $output]
    list $code [dict get $values t90_vsg3_p_us] [dict get $values t90_us] [dict get $values t90_i3_q_us]
} -result {0 1400.000 1400.000 0.000}

cleanupTests
