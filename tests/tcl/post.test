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
