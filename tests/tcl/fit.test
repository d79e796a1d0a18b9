package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tcl fit.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# A list of {value tolerance} pairs against a list of values.
customMatch all_near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair wanted tolerance
        if {![string is double -strict $value] || abs($value - $wanted) > $tolerance} {
            return 0
        }
    }
    return 1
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

# y = k (z - c3 z^3) + even k x^2 with z = x + offset, 41 points.
proc transfer_curve {k offset c3 {even 0.0} {span 0.2}} {
    set xs {}; set ys {}
    for {set index 0} {$index <= 40} {incr index} {
        set x [expr {$span * ($index / 20.0 - 1.0)}]
        set z [expr {$x + $offset}]
        lappend xs $x
        lappend ys [expr {$k * ($z - $c3 * $z * $z * $z) + $even * $k * $x * $x}]
    }
    return [list $xs $ys]
}

proc values_of {result names} {
    lmap name $names {dict get $result $name}
}

# |H| = gain / sqrt(1 + (f/fp)^2), 20 points per decade from 10 Hz to 1 GHz.
proc single_pole {gain fp} {
    set freqs {}; set magnitudes {}
    for {set index 0} {$index <= 160} {incr index} {
        set f [expr {10.0 ** (1 + $index / 20.0)}]
        lappend freqs $f
        lappend magnitudes [expr {$gain / sqrt(1.0 + ($f / $fp) ** 2)}]
    }
    return [list $freqs $magnitudes]
}

# TRANSFER
# Tolerances: k within 1e-6 relative, offset within 1 uV, c3 within 1e-4.
test transfer-falling-amperes {a falling core current gives k, offset and c3} -body {
    values_of [fit::transfer {*}[transfer_curve -1.0e-4 1.5e-3 0.6]] {k offset c3}
} -match all_near -result {{-1.0e-4 1e-10} {1.5e-3 1e-6} {0.6 1e-4}}

test transfer-rising-amperes {a rising current keeps a positive k} -body {
    values_of [fit::transfer {*}[transfer_curve 1.0e-4 1.5e-3 0.6]] {k offset c3}
} -match all_near -result {{1.0e-4 1e-10} {1.5e-3 1e-6} {0.6 1e-4}}

test transfer-volts {a channel in volts with a gain of 2.5} -body {
    values_of [fit::transfer {*}[transfer_curve 2.5 1.5e-3 0.6]] {k offset c3}
} -match all_near -result {{2.5 2.5e-6} {1.5e-3 1e-6} {0.6 1e-4}}

test transfer-negative-offset {a negative offset keeps its sign} -body {
    values_of [fit::transfer {*}[transfer_curve 2.5 -1.5e-3 0.6]] {k offset c3}
} -match all_near -result {{2.5 2.5e-6} {-1.5e-3 1e-6} {0.6 1e-4}}

test transfer-expanding {a negative c3 keeps its sign} -body {
    values_of [fit::transfer {*}[transfer_curve -1.0e-4 -0.4e-3 -0.3]] {k offset c3}
} -match all_near -result {{-1.0e-4 1e-10} {-0.4e-3 1e-6} {-0.3 1e-4}}

# Rt seen as volts against amperes: c3 is then in 1/A^2.
test transfer-current-input {a curve with amperes on x is scaled too} -body {
    values_of [fit::transfer {*}[transfer_curve -25e3 0.2e-6 2e8 0.0 8e-6]] {k offset c3}
} -match all_near -result {{-25e3 0.025} {0.2e-6 1e-12} {2e8 2e4}}

test transfer-exact-residual {an exact curve leaves no residual} -body {
    dict get [fit::transfer {*}[transfer_curve 2.5 1.5e-3 0.6]] residual
} -match near -result {0.0 1e-12}

test transfer-even-order-k {a small even-order term moves k by under 0.1 %} -body {
    dict get [fit::transfer {*}[transfer_curve 2.5 1.5e-3 0.6 0.01]] k
} -match near -result {2.5 2.5e-3}

# The added term peaks at 0.01 k x^2 = 1 mV at the ends of the sweep.
test transfer-even-order-residual {a small even-order term leaves a small residual} -body {
    set residual [dict get [fit::transfer {*}[transfer_curve 2.5 1.5e-3 0.6 0.01]] residual]
    list [expr {$residual > 1e-5}] [expr {$residual < 1e-3}]
} -result {1 1}

test transfer-keys {the result has exactly the four keys} -body {
    lsort [dict keys [fit::transfer {*}[transfer_curve 2.5 0.0 0.0]]]
} -result {c3 k offset residual}

# TRANSFER FAILURES
test transfer-empty {empty lists fail} -body {
    fit::transfer {} {}
} -returnCodes error -match glob -result {fit: 0 points*}

test transfer-garbled {a non-numeric value fails} -body {
    lassign [transfer_curve 2.5 0.0 0.6] xs ys
    fit::transfer $xs [lreplace $ys 7 7 oops]
} -returnCodes error -match glob -result {fit: 'oops' * not a finite number}

test transfer-nan {a nan fails} -body {
    lassign [transfer_curve 2.5 0.0 0.6] xs ys
    fit::transfer $xs [lreplace $ys 3 3 nan]
} -returnCodes error -match glob -result {fit: 'nan' * not a finite number}

test transfer-inf {an inf abscissa fails} -body {
    lassign [transfer_curve 2.5 0.0 0.6] xs ys
    fit::transfer [lreplace $xs end end inf] $ys
} -returnCodes error -match glob -result {fit: 'inf' in abscissae is not a finite number}

test transfer-unequal {unequal lists fail} -body {
    lassign [transfer_curve 2.5 0.0 0.6] xs ys
    fit::transfer $xs [lrange $ys 1 end]
} -returnCodes error -match glob -result {fit: 41 abscissae but 40 ordinates}

test transfer-few-points {four points fail} -body {
    fit::transfer {-0.2 -0.1 0.1 0.2} {-0.5 -0.25 0.25 0.5}
} -returnCodes error -match glob -result {fit: 4 points*}

test transfer-few-abscissae {three distinct abscissae fail} -body {
    fit::transfer {-0.1 -0.1 0.0 0.1 0.1 0.0} {-0.25 -0.25 0.0 0.25 0.25 0.0}
} -returnCodes error -match glob -result {fit: fewer than 4 distinct abscissae}

test transfer-flat {a flat curve fails} -body {
    fit::transfer {*}[sampled {x {expr {0.8}}} -0.2 0.2 40]
} -returnCodes error -match glob -result {fit: * zero slope}

test transfer-zero {a curve of zeros fails} -body {
    fit::transfer {*}[sampled {x {expr {0.0}}} -0.2 0.2 40]
} -returnCodes error -match glob -result {fit: * zero slope}

# ODD CUBIC
test odd-cubic-known {coefficients of a known odd cubic with an offset} -body {
    values_of [fit::odd_cubic {*}[sampled {x {expr {2e-6 - 1e-4 * $x + 6e-5 * $x ** 3}}} -0.2 0.2 40]] {a0 a1 a3}
} -match all_near -result {{2e-6 1e-15} {-1e-4 1e-13} {6e-5 1e-11}}

test odd-cubic-garbled {odd_cubic checks its input too} -body {
    fit::odd_cubic {-0.2 -0.1 0.0 0.1 0.2} {-0.5 -0.25 inf 0.25 0.5}
} -returnCodes error -match glob -result {fit: 'inf' * not a finite number}

test odd-cubic-unequal {odd_cubic fails on unequal lists} -body {
    fit::odd_cubic {-0.2 -0.1 0.0 0.1 0.2} {-0.5 -0.25 0.0 0.25}
} -returnCodes error -match glob -result {fit: 5 abscissae but 4 ordinates}

# POLE
test pole-1500k {a single pole at 1.5 MHz} -body {
    fit::pole {*}[single_pole 2.5 1.5e6]
} -match near -result {1.5e6 7.5e3}

test pole-220k {a single pole at 220 kHz} -body {
    fit::pole {*}[single_pole 2.5 220e3]
} -match near -result {220e3 1.1e3}

test pole-on-point {a point exactly 3 dB down is returned as is} -body {
    fit::pole {1e3 1e4 1e5 1e6} [list 2.0 1.9 [expr {2.0 / sqrt(2.0)}] 0.2]
} -match near -result {1e5 1e-3}

# POLE FAILURES
test pole-empty {empty lists fail} -body {
    fit::pole {} {}
} -returnCodes error -match glob -result {fit: 0 points*}

test pole-unequal {unequal lists fail} -body {
    fit::pole {1e3 1e4 1e5} {2.5 2.4}
} -returnCodes error -match glob -result {fit: 3 frequencies but 2 magnitudes}

test pole-few-points {two points fail} -body {
    fit::pole {1e3 1e6} {2.5 0.1}
} -returnCodes error -match glob -result {fit: 2 points*}

test pole-garbled {a nan magnitude fails} -body {
    fit::pole {1e3 1e4 1e5} {2.5 nan 0.1}
} -returnCodes error -match glob -result {fit: 'nan' in magnitudes is not a finite number}

test pole-non-positive {a zero magnitude fails} -body {
    fit::pole {1e3 1e4 1e5} {2.5 1.0 0.0}
} -returnCodes error -match glob -result {fit: * must be positive}

test pole-descending {descending frequencies fail} -body {
    lassign [single_pole 2.5 1.5e6] freqs magnitudes
    fit::pole [lreverse $freqs] [lreverse $magnitudes]
} -returnCodes error -match glob -result {fit: frequencies are not strictly ascending*}

test pole-never-falls {a response that stays within 3 dB fails} -body {
    fit::pole {*}[single_pole 2.5 5e9]
} -returnCodes error -match glob -result {fit: the response never falls 3 dB*}

# CASCADE
# Two equal poles at 1 MHz fall 3 dB at sqrt(sqrt(2) - 1) MHz.
test cascade-two-poles {two equal poles give a lower -3 dB frequency} -body {
    lassign [single_pole 2.5 1e6] freqs first
    lassign [single_pole 4.0 1e6] other second
    fit::pole $freqs [fit::cascade $freqs $first $other $second]
} -match near -result {643.6e3 5e3}

test cascade-one-flat {a flat stage leaves the other's pole and scales the gain} -body {
    lassign [single_pole 2.5 1.5e6] freqs first
    set product [fit::cascade $freqs $first $freqs [lrepeat [llength $freqs] 4.0]]
    list [fit::pole $freqs $product] [lindex $product 0]
} -match all_near -result {{1.5e6 7.5e3} {10.0 1e-3}}

test cascade-order {the product does not depend on the order of the stages} -body {
    fit::cascade {1e3 1e4 1e5} {2.0 1.0 0.5} {1e3 1e4 1e5} {3.0 0.25 4.0}
} -result {6.0 0.25 2.0}

# CASCADE FAILURES
test cascade-empty {empty lists fail} -body {
    fit::cascade {} {} {} {}
} -returnCodes error -match glob -result {fit: no frequencies*}

test cascade-unequal {a stage with a missing magnitude fails} -body {
    fit::cascade {1e3 1e4 1e5} {2.0 1.0} {1e3 1e4 1e5} {3.0 0.25 4.0}
} -returnCodes error -match glob -result {fit: 3 and 3 frequencies against 2 and 3 magnitudes}

test cascade-lengths {stages of different lengths fail} -body {
    fit::cascade {1e3 1e4 1e5} {2.0 1.0 0.5} {1e3 1e4} {3.0 0.25}
} -returnCodes error -match glob -result {fit: the stages have 3 and 2 frequencies}

test cascade-shifted {stages sampled at other frequencies fail} -body {
    fit::cascade {1e3 1e4 1e5} {2.0 1.0 0.5} {1e3 2e4 1e5} {3.0 0.25 4.0}
} -returnCodes error -match glob -result {fit: frequency 10000.0 Hz in one stage meets 20000.0 Hz*}

test cascade-garbled {a nan magnitude fails} -body {
    fit::cascade {1e3 1e4 1e5} {2.0 nan 0.5} {1e3 1e4 1e5} {3.0 0.25 4.0}
} -returnCodes error -match glob -result {fit: 'nan' in magnitudes is not a finite number}

# SWEEP POINTS
test pick-ends-centre {the ends and the centre of a sweep, in any order} -body {
    fit::pick {-0.05 -0.025 0.0 0.025 0.05} {0.3 0.55 0.8 1.05 1.3} {0.05 -0.05 0.0}
} -result {1.3 0.3 0.8}

test pick-rounded {a centre written as a rounding residue is found} -body {
    fit::pick {-0.2 -5.2e-18 0.2} {0.3 0.8 1.3} {0.0}
} -result {0.8}

# SWEEP POINTS FAILURES
test pick-missing {a point between the sweep's own fails} -body {
    fit::pick {-0.05 0.0 0.05} {0.3 0.8 1.3} {0.025}
} -returnCodes error -match glob -result {fit: 0.025 is not a point of the sweep}

test pick-empty {no points fail} -body {
    fit::pick {-0.05 0.0 0.05} {0.3 0.8 1.3} {}
} -returnCodes error -match glob -result {fit: no points*}

test pick-unequal {unequal lists fail} -body {
    fit::pick {-0.05 0.0 0.05} {0.3 0.8} {0.0}
} -returnCodes error -match glob -result {fit: 3 abscissae but 2 ordinates}

test pick-garbled {a garbled point fails} -body {
    fit::pick {-0.05 0.0 0.05} {0.3 0.8 1.3} {0.0 x}
} -returnCodes error -match glob -result {fit: 'x' in points is not a finite number}

# WORST DIFFERENCE
test worst-first-positive {the worst point is the first and the model is high} -body {
    values_of [fit::worst_difference {-0.2 0.0 0.2} {0.3 0.8 1.3} {0.305 0.797 1.302}] {worst at}
} -match all_near -result {{5e-3 1e-12} {-0.2 0.0}}

test worst-last-negative {the worst point is the last and the model is low} -body {
    values_of [fit::worst_difference {-0.2 0.0 0.2} {0.3 0.8 1.3} {0.302 0.797 1.295}] {worst at}
} -match all_near -result {{5e-3 1e-12} {0.2 0.0}}

test worst-first-negative {a low first point beats a smaller high error} -body {
    values_of [fit::worst_difference {-0.2 0.0 0.2} {0.3 0.8 1.3} {0.295 0.803 1.302}] {worst at}
} -match all_near -result {{5e-3 1e-12} {-0.2 0.0}}

test worst-last-positive {a high last point beats a smaller low error} -body {
    values_of [fit::worst_difference {-0.2 0.0 0.2} {0.3 0.8 1.3} {0.298 0.797 1.305}] {worst at}
} -match all_near -result {{5e-3 1e-12} {0.2 0.0}}

test worst-exact {a model that matches reads zero at the first point} -body {
    fit::worst_difference {-0.2 0.0 0.2} {0.3 0.8 1.3} {0.3 0.8 1.3}
} -result {worst 0.0 at -0.2}

# WORST DIFFERENCE FAILURES
test worst-empty {empty lists fail} -body {
    fit::worst_difference {} {} {}
} -returnCodes error -match glob -result {fit: no points*}

test worst-unequal {unequal lists fail} -body {
    fit::worst_difference {-0.2 0.0 0.2} {0.3 0.8 1.3} {0.3 0.8}
} -returnCodes error -match glob -result {fit: 3 abscissae, 3 reference and 2 model values}

test worst-garbled {a non-numeric model value fails} -body {
    fit::worst_difference {-0.2 0.0 0.2} {0.3 0.8 1.3} {0.3 x 1.3}
} -returnCodes error -match glob -result {fit: 'x' in model is not a finite number}

test worst-inf {an inf reference value fails} -body {
    fit::worst_difference {-0.2 0.0 0.2} {0.3 -inf 1.3} {0.3 0.8 1.3}
} -returnCodes error -match glob -result {fit: '-inf' in reference is not a finite number}

cleanupTests
