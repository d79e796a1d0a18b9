package require Tcl 8.6

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# TABLES
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# a header of vector names, then one row of numbers per point. Returns a dict
# of name -> list of values.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text "\n"] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $rows] < 2} {
        error "measure: table $path has no data"
    }
    set names [lindex $rows 0]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: table $path has no header of names"
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        if {[llength $row] != [llength $names]} {
            error "measure: $path line $number has [llength $row] fields, not [llength $names]"
        }
        foreach name $names value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "measure: $path line $number: '$value' is not a number"
            }
            dict lappend table $name [expr {double($value)}]
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# FITS
proc measure::linfit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: linfit needs two equal lists of two or more values"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "measure: linfit over a single abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

proc measure::interp {xs ys x} {
    set count [llength $xs]
    if {$count < 2} {
        error "measure: interp needs two or more points"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x is outside [lindex $xs 0] .. [lindex $xs end]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]; set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]; set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# HARMONICS
# Amplitude of harmonics 1 .. count of samples taken evenly over whole periods.
proc measure::harmonics {samples periods count} {
    variable pi
    set total [llength $samples]
    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set bin [expr {$k * $periods}]
        if {2 * $bin >= $total} {
            error "measure: $total samples cannot resolve harmonic $k"
        }
        set re 0.0; set im 0.0
        set index 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * $bin * $index / $total}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr index
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $total}]
    }
    return $amplitudes
}

proc measure::thd_of {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "measure: no fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# THD OF A DC TRANSFER CURVE
# A sine of the given amplitude about center, passed through the curve.
proc measure::thd_curve {xs ys center amplitude {harmonics 9}} {
    variable pi
    set points 512
    set samples {}
    for {set index 0} {$index < $points} {incr index} {
        set x [expr {$center + $amplitude * sin(2.0 * $pi * $index / $points)}]
        lappend samples [interp $xs $ys $x]
    }
    return [thd_of [harmonics $samples 1 $harmonics]]
}

# THD OF A WAVEFORM
# Resamples periods whole periods of frequency from start on.
proc measure::wave_harmonics {times values frequency start periods {harmonics 9}} {
    set perperiod 256
    set step [expr {1.0 / ($frequency * $perperiod)}]
    set samples {}
    for {set index 0} {$index < $perperiod * $periods} {incr index} {
        lappend samples [interp $times $values [expr {$start + $index * $step}]]
    }
    return [harmonics $samples $periods $harmonics]
}

proc measure::thd_wave {times values frequency start periods {harmonics 9}} {
    return [thd_of [wave_harmonics $times $values $frequency $start $periods $harmonics]]
}

# SETTLING AFTER A RAMP
# Microseconds after ramp_end at which values last enter, and then stay within,
# 10 % of the final value: 0 if already there at ramp_end, the run length if
# the final value is under half the design value.
proc measure::t90 {times values ramp_end design} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: t90 needs two equal lists"
    }
    if {$design <= 0} {
        error "measure: t90 needs a positive design value"
    }
    set length [expr {1e6 * ([lindex $times end] - [lindex $times 0])}]
    if {$ramp_end > [lindex $times end]} {
        error "measure: the run ends before the ramp"
    }
    set final [lindex $values end]
    if {$final < 0.5 * $design} {
        return $length
    }
    set entry [last_entry $times $values $final [expr {0.1 * abs($final)}]]
    if {$entry eq ""} {
        return 0.0
    }
    return [expr {max(0.0, 1e6 * ($entry - $ramp_end))}]
}

# Time at which values last enter the band about final and stay there to the
# end, interpolated between the last sample outside and the next; empty if
# every sample is inside. The last sample must be inside.
proc measure::last_entry {times values final band} {
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return ""
    }
    set t0 [lindex $times $last]; set t1 [lindex $times [expr {$last + 1}]]
    set v0 [lindex $values $last]; set v1 [lindex $values [expr {$last + 1}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    return [expr {$v1 == $v0 ? $t1 : $t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# WINDOWS OF A TRANSIENT
# Samples of one window, with the window's ends interpolated in. The window
# must lie inside the run.
proc measure::window {times values from to} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: a window needs two equal lists"
    }
    if {$to <= $from} {
        error "measure: a window from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: the window $from .. $to leaves the run [lindex $times 0] .. [lindex $times end]"
    }
    set ts [list $from]
    set vs [list [interp $times $values $from]]
    foreach t $times value $values {
        if {$t > $from && $t < $to} {
            lappend ts $t
            lappend vs $value
        }
    }
    lappend ts $to
    lappend vs [interp $times $values $to]
    return [list $ts $vs]
}

# Time average over a window, by trapezoids.
proc measure::window_mean {times values from to} {
    lassign [window $times $values $from $to] ts vs
    set area 0.0
    for {set index 1} {$index < [llength $ts]} {incr index} {
        set previous [expr {$index - 1}]
        set area [expr {$area + 0.5 * ([lindex $vs $index] + [lindex $vs $previous]) * ([lindex $ts $index] - [lindex $ts $previous])}]
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::peak_to_peak {times values from to} {
    lassign [window $times $values $from $to] ts vs
    set low [lindex $vs 0]
    set high $low
    foreach value $vs {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [expr {$high - $low}]
}

# Every time at which values cross level, rising or falling, in order.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: a crossing is rise or fall"
    }
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: a crossing needs two equal lists"
    }
    set found {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# First time after from at which values cross level.
proc measure::crossing {times values level direction {from -inf}} {
    foreach t [crossings $times $values $level $direction] {
        if {$t > $from} {
            return $t
        }
    }
    error "measure: no $direction through $level after $from"
}

# Microseconds after from at which values last enter, and then stay within,
# band of final up to the window's end: 0 if already there at from, the
# window's length if still outside at its end.
proc measure::settle {times values from to final band} {
    if {$band <= 0} {
        error "measure: settling needs a positive band"
    }
    lassign [window $times $values $from $to] ts vs
    if {abs([lindex $vs end] - $final) > $band} {
        return [expr {1e6 * ($to - $from)}]
    }
    set entry [last_entry $ts $vs $final $band]
    if {$entry eq ""} {
        return 0.0
    }
    return [expr {1e6 * ($entry - $from)}]
}

# COMPLEX ARITHMETIC
proc measure::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "measure: complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# TIAN'S LOOP GAIN
# Run 1 drives the series source (v(y) - v(x) = 1, no current injection) and
# gives vx, vy. Run 2 drives the current source (1 A into x, series source at
# zero) and gives iv, the current through the series source from y to x.
# Tv = -vx/vy, Ti = -(iv + 1)/iv, T = (Tv Ti - 1)/(Tv + Ti + 2).
proc measure::tian {vx vy iv} {
    set tv [cdiv [list [expr {-[lindex $vx 0]}] [expr {-[lindex $vx 1]}]] $vy]
    set ti [cdiv [list [expr {-[lindex $iv 0] - 1.0}] [expr {-[lindex $iv 1]}]] $iv]
    set numerator [cadd [cmul $tv $ti] {-1.0 0.0}]
    set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
    return [cdiv $numerator $denominator]
}

# PHASE MARGIN
# loop is a list of {frequency re im}, rising in frequency, with T positive at
# low frequency for a negative loop. Returns {margin crossover}: the lowest
# margin over every unity-gain crossing.
proc measure::phase_margin {loop} {
    variable pi
    if {[llength $loop] < 3} {
        error "measure: phase_margin needs three or more points"
    }
    set previous ""
    set offset 0.0
    set points {}
    foreach point $loop {
        lassign $point frequency re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $previous < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set previous [expr {$phase + $offset}]
        lappend points [list $frequency [expr {hypot($re, $im)}] $previous]
    }
    set start [lindex $points 0 2]
    if {abs($start) > 90.0} {
        error "measure: loop gain is not negative feedback at low frequency (phase $start deg)"
    }
    if {[lindex $points 0 1] <= 1.0} {
        error "measure: loop gain is below 1 at the lowest frequency"
    }
    set worst ""
    set crossover ""
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 m0 p0
        lassign [lindex $points $index] f1 m1 p1
        if {($m0 - 1.0) * ($m1 - 1.0) > 0 || $m0 == $m1} {
            continue
        }
        set share [expr {(log($m0)) / (log($m0) - log($m1))}]
        set phase [expr {$p0 + $share * ($p1 - $p0)}]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
            set crossover [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    if {$worst eq ""} {
        error "measure: loop gain never crosses 1"
    }
    return [list $worst $crossover]
}

# WORST OF A SET
proc measure::worst {kind values} {
    if {$kind ni {min max}} {
        error "measure: worst takes min or max"
    }
    if {[llength $values] == 0} {
        error "measure: nothing to take the worst of"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        if {($kind eq "min" && $value < $result) || ($kind eq "max" && $value > $result)} {
            set result $value
        }
    }
    return $result
}

package provide puflinear::measure 1.0
