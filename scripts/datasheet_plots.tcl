set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tcl measure.tcl]
source [file join $root tcl files.tcl]

set corners {tt ss ff}
set colors {tt #1f4e9c ss #b22222 ff #2e8b57}
set gain 2.5
set scratch build/datasheet
set record doc/thd_amplitude.txt
set largest_png 300000

proc number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

proc figure {path name} {
    return [files::figure [files::figures [files::slurp $path]] $name $path]
}

proc parameter {path name} {
    if {$name eq "temp"} {
        set pattern {^\s*\.temp\s+(\S+)\s*$}
    } else {
        set pattern "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$"
    }
    foreach line [split [files::slurp $path] "\n"] {
        if {[regexp -nocase $pattern $line -> value]} {
            return [number $value "$name in $path"]
        }
    }
    error "no $name in $path"
}

proc label {corner vdd temp} {
    return "$corner, $vdd V, $temp C"
}

proc write_table {path rows} {
    files::spit $path "[join [lmap row $rows {join $row " "}] "\n"]\n"
}

proc plot {name commands} {
    global scratch largest_png
    set script [file join $scratch $name.gp]
    set png doc/$name.png
    file delete -force $png
    files::spit $script "[join $commands "\n"]\n"
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest_png} {
        error "$png is [file size $png] bytes, over $largest_png"
    }
    puts "wrote $png ([expr {([file size $png] + 512) / 1024}] kB)"
}

proc terminal {{height 500}} {
    return "set terminal pngcairo size 800,$height font 'Sans,10' linewidth 1.5"
}

# DC TRANSFER
proc dc_plot {model_runs} {
    global corners colors gain scratch
    set top {}
    set bottom {}
    foreach corner $corners {
        set folder [file join $model_runs spec model $corner]
        set header [file join $folder header.spice]
        set vref [parameter $header vref]
        set where [label $corner [parameter $header vdd] [parameter $header temp]]
        set channel [measure::read_table [file join $folder channel.dat]]
        set model [measure::read_table [file join $folder model.dat]]
        set inputs [measure::column $channel u]
        set model_inputs [measure::column $model u]
        if {[llength $inputs] < 2 || [llength $inputs] != [llength $model_inputs]} {
            error "$folder: channel.dat and model.dat have different sweeps"
        }
        set rows {}
        foreach u $inputs transistor [measure::column $channel vout] model_u $model_inputs modelled [measure::column $model vout] {
            if {abs($u - $model_u) > 1e-6} {
                error "$folder: the model ran at $model_u V where the channel ran at $u V"
            }
            set ideal [expr {$vref + $gain * $u}]
            lappend rows [list [expr {1e3 * $u}] $transistor $modelled \
                [expr {1e3 * ($transistor - $ideal)}] [expr {1e3 * ($modelled - $ideal)}]]
        }
        set data [file join $scratch dc_$corner.dat]
        write_table $data $rows
        set color [dict get $colors $corner]
        lappend top "'$data' using 1:2 with lines dashtype 1 linecolor rgb '$color' title '$where, transistors'"
        lappend top "'$data' using 1:3 with lines dashtype 2 linecolor rgb '$color' title '$where, model'"
        lappend bottom "'$data' using 1:4 with lines dashtype 1 linecolor rgb '$color' title '$where, transistors'"
        lappend bottom "'$data' using 1:5 with lines dashtype 2 linecolor rgb '$color' title '$where, model'"
    }
    plot datasheet_dc [list \
        [terminal 640] \
        "set output 'doc/datasheet_dc.png'" \
        "set multiplot layout 2,1 title 'Puflinear DC transfer: transistors with the extracted core (solid), Verilog-A model (dashed)'" \
        "set grid" \
        "set key top left box opaque font ',8'" \
        "set xrange \[-200:200\]" \
        "unset xlabel" \
        "set ylabel 'out (V)'" \
        "plot [join $top {, }]" \
        "set xlabel 'differential input u (mV)'" \
        "set ylabel 'out - (vref + 2.5 u) (mV)'" \
        "unset key" \
        "plot [join $bottom {, }]" \
        "unset multiplot"]
}

# SMALL-SIGNAL RESPONSE
proc ac_plot {model_runs ac_runs} {
    global corners colors scratch
    set curves {}
    foreach corner $corners {
        set folder [file join $ac_runs spec ac $corner]
        set deck [file join $folder run.sp]
        set first [lindex [split [files::slurp $deck] "\n"] 0]
        if {![regexp {^\*\s*run at\s+(\w+),\s*([^,]+ V),\s*([^,]+ C)} $first -> name vdd temp] || $name ne $corner} {
            error "no $corner line at the top of $deck"
        }
        set where "$corner, $vdd, $temp"
        set log [file join $model_runs spec model $corner command.log]
        set a [figure $log a]
        set fp [expr {1e3 * [figure $log fp_khz]}]
        set table [measure::read_table [file join $folder ac.dat]]
        set frequencies [measure::column $table frequency]
        if {[lindex $frequencies 0] > 10.0 * 1.001 || [lindex $frequencies end] < 1e8 * 0.999} {
            error "$folder: ac.dat does not cover 10 Hz to 100 MHz"
        }
        set rows {}
        foreach frequency $frequencies transistor [measure::column $table gain_db] {
            lappend rows [list $frequency $transistor [expr {20.0 * log10($a / sqrt(1.0 + ($frequency / $fp) ** 2))}]]
        }
        set data [file join $scratch ac_$corner.dat]
        write_table $data $rows
        set color [dict get $colors $corner]
        lappend curves "'$data' using 1:2 with lines dashtype 1 linecolor rgb '$color' title '$where, transistors'"
        lappend curves "'$data' using 1:3 with lines dashtype 2 linecolor rgb '$color' title '$where, model (single pole)'"
    }
    plot datasheet_ac [list \
        [terminal] \
        "set output 'doc/datasheet_ac.png'" \
        "set title 'Puflinear gain into 5 pF: transistors with the extracted core (solid), Verilog-A model (dashed)'" \
        "set grid xtics ytics" \
        "set logscale x" \
        "set xrange \[10:1e8\]" \
        "set format x '10^{%T}'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'gain (dB)'" \
        "set key bottom left box opaque font ',8'" \
        "plot [join $curves {, }]"]
}

# DISTORTION
# The record's table follows its header line, one row per amplitude.
proc thd_plot {} {
    global record scratch
    set text [files::slurp $record]
    if {![regexp {\mat\s+(\w+)\s+\(([^)]*)\)} $text -> corner conditions]} {
        error "$record names no corner"
    }
    set conditions [regsub -all {\s+} $conditions " "]
    set rows {}
    set inside 0
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {amp_mvpp thd_transistors_pct thd_model_pct}} {
            set inside 1
        } elseif {$inside && [llength $fields] > 0} {
            if {[llength $fields] != 3} {
                error "$record: '$line' is not a row of three figures"
            }
            foreach field $fields {
                number $field $record
            }
            lappend rows $fields
        }
    }
    if {[llength $rows] < 2} {
        error "$record holds [llength $rows] rows of figures, not two or more"
    }
    set data [file join $scratch thd.dat]
    write_table $data $rows
    plot datasheet_thd [list \
        [terminal] \
        "set output 'doc/datasheet_thd.png'" \
        "set title 'Puflinear THD at 1 kHz into 5 pF, $corner ($conditions)'" \
        "set grid" \
        "set xlabel 'input amplitude (mVpp)'" \
        "set ylabel 'THD (%)'" \
        "set offsets graph 0.08, graph 0.08, graph 0.1, 0" \
        "set yrange \[0:*\]" \
        "set key top left box opaque" \
        "plot '$data' using 1:2 with linespoints dashtype 1 pointtype 7 linecolor rgb '#1f4e9c' title 'transistors, extracted core', '$data' using 1:3 with linespoints dashtype 2 pointtype 6 linecolor rgb '#b22222' title 'Verilog-A model'"]
}

# The run folders can be given in place of the standard ones, for runs made
# with --out while another run holds those.
set model_runs [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/puflinear.sim.model"}]
set ac_runs [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff/puflinear.sim.ac"}]
if {[catch {
    if {[llength $argv] > 2} {
        error "usage: tclsh scripts/datasheet_plots.tcl ?model_runs? ?ac_runs?"
    }
    file mkdir $scratch
    dc_plot $model_runs
    ac_plot $model_runs $ac_runs
    thd_plot
} message]} {
    puts stderr "datasheet_plots: $message"
    exit 1
}
