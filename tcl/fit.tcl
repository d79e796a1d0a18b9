package require Tcl 8.6

namespace eval fit {
    variable largest 1.7976931348623157e308
    variable tolerance 1e-10    ;# Gauss-Newton step, relative to the scaled parameters
    variable iterations 50
}

# INPUT CHECKS
proc fit::numbers {name values} {
    variable largest
    set numbers {}
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {double($value)}} number] || abs($number) > $largest} {
            error "fit: '$value' in $name is not a finite number"
        }
        lappend numbers $number
    }
    return $numbers
}

proc fit::curve_points {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae but [llength $ys] ordinates"
    }
    if {[llength $xs] < 5} {
        error "fit: [llength $xs] points, a curve needs 5 or more"
    }
    set xs [numbers abscissae $xs]
    set ys [numbers ordinates $ys]
    if {[llength [lsort -real -unique $xs]] < 4} {
        error "fit: fewer than 4 distinct abscissae"
    }
    return [list $xs $ys]
}

proc fit::largest_magnitude {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# LINEAR LEAST SQUARES
# Gaussian elimination with partial pivoting. A pivot this small against the
# largest entry means the parameters cannot be told apart.
proc fit::solve {matrix vector} {
    set size [llength $vector]
    set scale [largest_magnitude [concat {*}$matrix]]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-13 * $scale} {
            error "fit: singular normal equations"
        }
        if {$pivot != $column} {
            set swapped [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swapped
            set swapped [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swapped
        }

        set diagonal [expr {double([lindex $matrix $column $column])}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [expr {[lindex $matrix $row $inner] - $factor * [lindex $matrix $column $inner]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set inner [expr {$row + 1}]} {$inner < $size} {incr inner} {
            set sum [expr {$sum - [lindex $matrix $row $inner] * [lindex $solution $inner]}]
        }
        lset solution $row [expr {double($sum) / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Each row holds the basis values at one point.
proc fit::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set left [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $left * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $left * [lindex $row $j]}]
            }
        }
    }
    return [solve $normal $right]
}

# ODD CUBIC
proc fit::odd_cubic {xs ys} {
    lassign [curve_points $xs $ys] xs ys
    set span [largest_magnitude $xs]
    set rows {}
    foreach x $xs {
        set t [expr {$x / $span}]
        lappend rows [list 1.0 $t [expr {$t * $t * $t}]]
    }
    lassign [least_squares $rows $ys] a0 a1 a3
    return [dict create a0 $a0 a1 [expr {$a1 / $span}] a3 [expr {$a3 / ($span * $span * $span)}]]
}

# COMPRESSIVE TRANSFER
# y = k (z - c3 z^3) with z = x + offset. Both axes are scaled to a largest
# magnitude of 1 first, because x and y can be volts, amperes or a mix.
proc fit::transfer {xs ys} {
    variable tolerance
    variable iterations
    lassign [curve_points $xs $ys] xs ys
    set xscale [largest_magnitude $xs]
    set yscale [largest_magnitude $ys]
    if {$yscale == 0} {
        error "fit: the curve has zero slope"
    }
    set ts {}
    set us {}
    foreach x $xs y $ys {
        lappend ts [expr {$x / $xscale}]
        lappend us [expr {$y / $yscale}]
    }

    # START FROM THE ODD CUBIC
    set start [odd_cubic $ts $us]
    set slope [dict get $start a1]
    if {abs($slope) < 1e-9} {
        error "fit: the curve has zero slope"
    }
    set offset [expr {[dict get $start a0] / $slope}]
    set cubic [expr {-[dict get $start a3] / $slope}]

    # GAUSS-NEWTON
    set converged 0
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set rows {}
        set errors {}
        foreach t $ts u $us {
            set z [expr {$t + $offset}]
            set shape [expr {$z - $cubic * $z * $z * $z}]
            lappend rows [list $shape [expr {$slope * (1.0 - 3.0 * $cubic * $z * $z)}] [expr {-$slope * $z * $z * $z}]]
            lappend errors [expr {$u - $slope * $shape}]
        }
        lassign [least_squares $rows $errors] step_slope step_offset step_cubic
        set slope [expr {$slope + $step_slope}]
        set offset [expr {$offset + $step_offset}]
        set cubic [expr {$cubic + $step_cubic}]
        if {abs($step_slope) <= $tolerance * abs($slope) && abs($step_offset) <= $tolerance
                && abs($step_cubic) <= $tolerance * max(1.0, abs($cubic))} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "fit: no convergence in $iterations Gauss-Newton steps"
    }
    if {abs($slope) < 1e-9} {
        error "fit: the curve has zero slope"
    }

    # BACK TO THE UNITS OF THE DATA
    set k [expr {$slope * $yscale / $xscale}]
    set offset [expr {$offset * $xscale}]
    set c3 [expr {$cubic / ($xscale * $xscale)}]
    set residual 0.0
    foreach x $xs y $ys {
        set z [expr {$x + $offset}]
        set residual [expr {max($residual, abs($y - $k * ($z - $c3 * $z * $z * $z)))}]
    }
    return [dict create k $k offset $offset c3 $c3 residual $residual]
}

# -3 DB FREQUENCY
# Interpolated in log frequency and dB between the points on either side of
# the first magnitude at or below 1/sqrt(2) of the first point.
proc fit::pole {freqs magnitudes} {
    if {[llength $freqs] != [llength $magnitudes]} {
        error "fit: [llength $freqs] frequencies but [llength $magnitudes] magnitudes"
    }
    if {[llength $freqs] < 3} {
        error "fit: [llength $freqs] points, a response needs 3 or more"
    }
    set freqs [numbers frequencies $freqs]
    set magnitudes [numbers magnitudes $magnitudes]
    foreach frequency $freqs magnitude $magnitudes {
        if {$frequency <= 0 || $magnitude <= 0} {
            error "fit: frequency $frequency with magnitude $magnitude, both must be positive"
        }
    }
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        if {[lindex $freqs $index] <= [lindex $freqs $index-1]} {
            error "fit: frequencies are not strictly ascending at [lindex $freqs $index] Hz"
        }
    }

    set target [expr {20.0 * log10([lindex $magnitudes 0]) - 10.0 * log10(2.0)}]
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set db [expr {20.0 * log10([lindex $magnitudes $index])}]
        if {$db <= $target} {
            set previous_db [expr {20.0 * log10([lindex $magnitudes $index-1])}]
            set low [expr {log10([lindex $freqs $index-1])}]
            set high [expr {log10([lindex $freqs $index])}]
            set share [expr {($target - $previous_db) / ($db - $previous_db)}]
            return [expr {10.0 ** ($low + $share * ($high - $low))}]
        }
    }
    error "fit: the response never falls 3 dB below its first point"
}

# CASCADE
# Magnitude of two stages in series, each sampled at the same frequencies.
proc fit::cascade {freqs first other_freqs second} {
    if {[llength $freqs] != [llength $first] || [llength $other_freqs] != [llength $second]} {
        error "fit: [llength $freqs] and [llength $other_freqs] frequencies against [llength $first] and [llength $second] magnitudes"
    }
    if {[llength $freqs] != [llength $other_freqs]} {
        error "fit: the stages have [llength $freqs] and [llength $other_freqs] frequencies"
    }
    if {[llength $freqs] == 0} {
        error "fit: no frequencies to combine"
    }
    set freqs [numbers frequencies $freqs]
    set other_freqs [numbers frequencies $other_freqs]
    set first [numbers magnitudes $first]
    set second [numbers magnitudes $second]
    set product {}
    foreach frequency $freqs other $other_freqs one $first two $second {
        if {abs($frequency - $other) > 1e-6 * abs($frequency)} {
            error "fit: frequency $frequency Hz in one stage meets $other Hz in the other"
        }
        lappend product [expr {$one * $two}]
    }
    return $product
}

# SWEEP POINTS
# The ordinates of a sweep at given abscissae, each of which must be one of
# the sweep's own within a millionth of its span.
proc fit::pick {xs ys points} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae but [llength $ys] ordinates"
    }
    if {[llength $xs] == 0 || [llength $points] == 0} {
        error "fit: no points to pick"
    }
    set xs [numbers abscissae $xs]
    set ys [numbers ordinates $ys]
    set points [numbers points $points]
    set tolerance [expr {1e-6 * max([largest_magnitude $xs], 1e-300)}]
    set picked {}
    foreach point $points {
        set found ""
        foreach x $xs y $ys {
            if {abs($x - $point) <= $tolerance} {
                set found $y
                break
            }
        }
        if {$found eq ""} {
            error "fit: $point is not a point of the sweep"
        }
        lappend picked $found
    }
    return $picked
}

# WORST DIFFERENCE
# The first point wins a tie.
proc fit::worst_difference {xs reference model} {
    if {[llength $xs] == 0} {
        error "fit: no points to compare"
    }
    if {[llength $reference] != [llength $xs] || [llength $model] != [llength $xs]} {
        error "fit: [llength $xs] abscissae, [llength $reference] reference and [llength $model] model values"
    }
    set xs [numbers abscissae $xs]
    set reference [numbers reference $reference]
    set model [numbers model $model]
    set worst -1.0
    foreach x $xs expected $reference actual $model {
        set difference [expr {abs($actual - $expected)}]
        if {$difference > $worst} {
            set worst $difference
            set at $x
        }
    }
    return [dict create worst $worst at $at]
}

package provide puflinear::fit 1.0
