package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
source [file join $root tcl measure.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

proc sampled {function from to count} {
    set xs {}; set ys {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$from + ($to - $from) * $index / double($count)}]
        lappend xs $x
        lappend ys [apply $function $x]
    }
    return [list $xs $ys]
}

# TABLES
test table-good {reads names and numbers} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    list [dict keys $table] [measure::column $table out]
} -result {{vin out vref} {0.3 0.8 1.3}}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a nan fails} -body {
    measure::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a short row fails} -body {
    measure::read_table [file join $cases table_short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test table-no-header {a table without names fails} -body {
    measure::read_table [file join $cases table_no_header.dat]
} -returnCodes error -match glob -result {*no header*}

test table-missing-column {asking for an absent column fails} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] gain
} -returnCodes error -match glob -result {*no column*}

# FITS
test linfit-gain {slope and intercept of a known line} -body {
    lassign [sampled {x {expr {0.8 + 2.5 * $x}}} -0.2 0.2 40] xs ys
    lassign [measure::linfit $xs $ys] slope intercept
    list [format %.6f $slope] [format %.6f $intercept]
} -result {2.500000 0.800000}

test linfit-sign {a falling line keeps its sign} -body {
    lassign [sampled {x {expr {0.8 - 2.5 * $x}}} -0.2 0.2 40] xs ys
    format %.6f [lindex [measure::linfit $xs $ys] 0]
} -result {-2.500000}

test linfit-unequal {unequal lists fail} -body {
    measure::linfit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*two equal lists*}

test interp-outside {interpolation outside the data fails} -body {
    measure::interp {0 1} {0 1} 1.5
} -returnCodes error -match glob -result {*outside*}

# THD
# x + a x^3 for x = A sin: H1 = A + 3aA^3/4, H3 = aA^3/4.
test thd-curve-cubic {third harmonic of a cubic curve} -body {
    lassign [sampled {x {expr {$x + 0.5 * $x * $x * $x}}} -0.25 0.25 500] xs ys
    measure::thd_curve $xs $ys 0.0 0.2
} -match near -result [list [expr {100.0 * 0.5 * 0.008 / 4 / (0.2 + 3 * 0.5 * 0.008 / 4)}] 0.002]

# x + b x^2: H2 = bA^2/2.
test thd-curve-square {second harmonic of a bent curve} -body {
    lassign [sampled {x {expr {2.5 * $x + 0.3 * $x * $x}}} -0.2 0.2 400] xs ys
    measure::thd_curve $xs $ys 0.0 0.2
} -match near -result [list [expr {100.0 * 0.3 * 0.04 / 2 / (2.5 * 0.2)}] 0.002]

test thd-curve-straight {a straight curve has no distortion} -body {
    lassign [sampled {x {expr {0.8 + 2.5 * $x}}} -0.2 0.2 400] xs ys
    measure::thd_curve $xs $ys 0.0 0.2
} -match near -result {0.0 1e-6}

test thd-curve-short {a curve narrower than the sine fails} -body {
    lassign [sampled {x {expr {$x}}} -0.1 0.1 100] xs ys
    measure::thd_curve $xs $ys 0.0 0.2
} -returnCodes error -match glob -result {*outside*}

test thd-wave {one percent of third harmonic on a 1 kHz sine} -body {
    set times {}; set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-6}]
        lappend times $t
        lappend values [expr {0.8 + 0.5 * sin(2 * acos(-1) * 1e3 * $t) + 0.005 * sin(6 * acos(-1) * 1e3 * $t)}]
    }
    measure::thd_wave $times $values 1e3 1e-3 2
} -match near -result {1.0 0.01}

test wave-harmonics {a second harmonic lands in the second bin, not the third} -body {
    set times {}; set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-6}]
        lappend times $t
        lappend values [expr {0.8 + 0.5 * sin(2 * acos(-1) * 1e3 * $t) + 0.01 * sin(4 * acos(-1) * 1e3 * $t)}]
    }
    lmap amplitude [measure::wave_harmonics $times $values 1e3 1e-3 2 3] {format %.4f $amplitude}
} -result {0.5000 0.0100 0.0000}

# SETTLING
proc settling {tau final start} {
    set times {}; set values {}
    for {set index 0} {$index <= 1300} {incr index} {
        set t [expr {$index * 1e-6}]
        lappend times $t
        if {$t < $start} {
            lappend values 0.0
        } else {
            lappend values [expr {$final * (1 - exp(-($t - $start) / $tau))}]
        }
    }
    return [list $times $values]
}

test t90-exponential {an exponential from the ramp end enters 10 % after tau ln 10} -body {
    lassign [settling 10e-6 4e-6 1e-3] times values
    measure::t90 $times $values 1e-3 4e-6
} -match near -result [list [expr {10 * log(10)}] 0.6]

test t90-early {a current settled before the ramp ends reads 0} -body {
    lassign [settling 10e-6 4e-6 0.5e-3] times values
    measure::t90 $times $values 1e-3 4e-6
} -result 0.0

test t90-dead {a current that never starts reads the run length} -body {
    lassign [settling 10e-6 0.1e-6 0.5e-3] times values
    measure::t90 $times $values 1e-3 4e-6
} -match near -result {1300.0 1e-6}

test t90-overshoot {entry from above is found too} -body {
    set times {}; set values {}
    for {set index 0} {$index <= 1300} {incr index} {
        set t [expr {$index * 1e-6}]
        lappend times $t
        lappend values [expr {$t < 1e-3 ? 8e-6 : 4e-6 * (1 + exp(-($t - 1e-3) / 20e-6))}]
    }
    measure::t90 $times $values 1e-3 4e-6
} -match near -result [list [expr {20 * log(10)}] 1.0]

test t90-unequal {unequal lists fail} -body {
    measure::t90 {0 1 2} {0 1} 1 1
} -returnCodes error -match glob -result {*equal lists*}

# LOOP GAIN
# T = A0 / ((1 + s/p1)(1 + s/p2)): the margin is 180 - atan(fc/p1) - atan(fc/p2).
proc two_pole {a0 p1 p2} {
    set loop {}
    for {set index 0} {$index <= 160} {incr index} {
        set f [expr {10.0 ** (1 + $index / 20.0)}]
        set t [measure::cdiv [list $a0 0.0] [measure::cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]]
        lappend loop [list $f {*}$t]
    }
    return $loop
}

proc two_pole_margin {a0 p1 p2} {
    # |T| = 1 solved for f by bisection on a log scale
    set low 1.0; set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
}

test margin-two-pole {margin of a two-pole loop} -body {
    lindex [measure::phase_margin [two_pole 1000.0 1e3 1e6]] 0
} -match near -result [list [two_pole_margin 1000.0 1e3 1e6] 0.3]

test margin-crossover {crossover of a two-pole loop near A0 p1} -body {
    lindex [measure::phase_margin [two_pole 1000.0 1e3 1e8]] 1
} -match near -result {1e6 2e4}

test margin-positive {a loop that is positive at low frequency fails} -body {
    set loop {}
    foreach point [two_pole 1000.0 1e3 1e6] {
        lassign $point f re im
        lappend loop [list $f [expr {-$re}] [expr {-$im}]]
    }
    measure::phase_margin $loop
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-no-crossing {a loop gain that stays above 1 fails} -body {
    measure::phase_margin {{10 100 0} {100 90 -10} {1000 50 -20}}
} -returnCodes error -match glob -result {*never crosses 1*}

test tian-known-loop {Tian double injection on a loop of known gain} -body {
    set work [makeDirectory tian]
    exec sh -c "cd '$work' && ngspice -b '[file join $cases tian_loop.sp]' > log 2>&1"
    set first [measure::read_table [file join $work run1.dat]]
    set second [measure::read_table [file join $work run2.dat]]
    set loop {}; set analytic {}
    set pi [expr {acos(-1)}]
    foreach f [measure::column $first frequency] xr [measure::column $first vxre] xi [measure::column $first vxim] \
            yr [measure::column $first vyre] yi [measure::column $first vyim] \
            ir [measure::column $second ivre] ii [measure::column $second ivim] {
        lappend loop [list $f {*}[measure::tian [list $xr $xi] [list $yr $yi] [list $ir $ii]]]
        set w [expr {2 * $pi * $f}]
        set forward [measure::cdiv {100.0 0.0} [list 1.0 [expr {$w * 100e3 * 1.59e-9}]]]
        set load [measure::cdiv {10e3 0.0} [list 1.0 [expr {$w * 10e3 * 1.59e-9}]]]
        lappend analytic [list $f {*}[measure::cmul $forward [measure::cdiv $load [measure::cadd $load {1e3 0.0}]]]]
    }
    expr {abs([lindex [measure::phase_margin $loop] 0] - [lindex [measure::phase_margin $analytic] 0])}
} -match near -result {0.0 0.05}

# WORST
# WINDOWS OF A TRANSIENT
test window-mean-sine {a sine over whole periods averages to its offset} -body {
    lassign [sampled {x {expr {0.8 + 0.3 * sin(2 * acos(-1.0) * 125e3 * $x)}}} 0 40e-6 4000] ts vs
    measure::window_mean $ts $vs 8e-6 40e-6
} -match near -result {0.8 1e-6}

test window-mean-half {half a period of a sine keeps its mean, 2/pi of the peak} -body {
    lassign [sampled {x {expr {sin(2 * acos(-1.0) * 125e3 * $x)}}} 0 8e-6 8000] ts vs
    measure::window_mean $ts $vs 0 4e-6
} -match near -result {0.63662 1e-4}

test window-mean-ramp {a window between samples is interpolated at its ends} -body {
    measure::window_mean {0 1 2 3} {0 1 2 3} 0.5 2.5
} -result 1.5

test window-outside {a window past the run fails} -body {
    measure::window_mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*leaves the run*}

test window-empty {an empty window fails} -body {
    measure::peak_to_peak {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {*is empty*}

test window-unequal {unequal lists fail} -body {
    measure::window_mean {0 1 2} {0 1} 0 1
} -returnCodes error -match glob -result {*two equal lists*}

test peak-to-peak-sine {twice the amplitude, whatever the offset} -body {
    lassign [sampled {x {expr {0.9 + 0.002 * sin(2 * acos(-1.0) * 125e3 * $x)}}} 0 16e-6 16000] ts vs
    measure::peak_to_peak $ts $vs 0 16e-6
} -match near -result {0.004 1e-7}

test peak-to-peak-window {a step outside the window is left out} -body {
    measure::peak_to_peak {0 1 2 3 4} {5 1 1.5 1 9} 1 3
} -result 0.5

test crossing-rise {a rising edge between samples is interpolated} -body {
    measure::crossing {0 1 2 3} {0 0 1.8 1.8} 0.9 rise
} -result 1.5

test crossing-fall {the falling edge is told from the rising one} -body {
    measure::crossing {0 1 2 3 4 5} {0 1.8 1.8 0 0 1.8} 0.9 fall
} -result 2.5

test crossing-from {only edges after from count} -body {
    measure::crossing {0 1 2 3 4 5} {0 1.8 0 0 1.8 1.8} 0.9 rise 1
} -result 3.5

test crossing-none {a level never crossed fails} -body {
    measure::crossing {0 1 2} {0 0.5 0.8} 0.9 rise
} -returnCodes error -match glob -result {*no rise through 0.9*}

test crossings-all {every rising edge, in order, and none of the falling ones} -body {
    measure::crossings {0 1 2 3 4 5 6} {0 1.8 0 1.8 1.8 0 1.8} 0.9 rise
} -result {0.5 2.5 5.5}

test crossings-none {a level never crossed gives an empty list} -body {
    measure::crossings {0 1 2} {0 0.5 0.8} 0.9 fall
} -result {}

test settle-exponential {a first-order step settles to 0.1 % after tau ln 1000} -body {
    lassign [sampled {x {expr {$x < 1e-6 ? 0.9 : 1.2 - 0.3 * exp(-($x - 1e-6) / 0.5e-6)}}} 0 20e-6 20000] ts vs
    measure::settle $ts $vs 1e-6 20e-6 1.2 0.0003
} -match near -result {3.4539 0.002}

test settle-falling {a falling step is found as well} -body {
    lassign [sampled {x {expr {$x < 1e-6 ? 1.2 : 0.9 + 0.3 * exp(-($x - 1e-6) / 2e-6)}}} 0 30e-6 30000] ts vs
    measure::settle $ts $vs 1e-6 30e-6 0.9 0.0003
} -match near -result {13.8155 0.004}

test settle-ringing {the last exit of the band counts, not the first entry} -body {
    measure::settle {0 1 2 3 4 5} {0 1.0 1.0 1.5 1.0 1.0} 0 5 1.0 0.1
} -match near -result {3.8e6 1}

test settle-already {a value inside the band from the start reads 0} -body {
    measure::settle {0 1 2} {1.0 1.05 1.0} 0 2 1.0 0.1
} -result 0.0

test settle-never {a value still outside at the window's end reads the window length} -body {
    measure::settle {0 1 2} {0 0 0} 0 2 1.0 0.1
} -result 2000000.0

test settle-band {a band that is not positive fails} -body {
    measure::settle {0 1 2} {0 1 1} 0 2 1.0 0
} -returnCodes error -match glob -result {*positive band*}

test worst-min {the lowest value in either order} -body {
    list [measure::worst min {52.0 47.5 61.0}] [measure::worst min {61.0 47.5 52.0}]
} -result {47.5 47.5}

test worst-max {the highest value in either order} -body {
    list [measure::worst max {3.0 12.5 7.0}] [measure::worst max {7.0 12.5 3.0}]
} -result {12.5 12.5}

test worst-garbled {a non-number fails} -body {
    measure::worst min {52.0 oops}
} -returnCodes error -match glob -result {*not a number*}

test worst-empty {an empty list fails} -body {
    measure::worst min {}
} -returnCodes error -match glob -result {*nothing*}

cleanupTests
