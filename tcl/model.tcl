set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here fit.tcl]
source [file join $here files.tcl]

set root [file dirname $here]
set osdi [file join $root build va puflinear.osdi]

# SWEEPS
# Per range: input span, core sweep, channel and model sweep, and the cold
# operating points that each continued sweep is checked against.
set ranges {
    0 {span 0.2 core "-0.2 0.2 0.02" channel "-0.2 0.2 0.01" cold "-0.2 0.2 0.2" suffix ""}
    1 {span 0.05 core "-0.05 0.05 0.005" channel "-0.05 0.05 0.005" cold "-0.05 0.05 0.05" suffix _r1}
}
set cold_tolerance 1e-5   ;# V at the output, as in the dc bench

# FLAG FILE
# Under the kit's compatibility flags every DC point starts from the devices'
# initial guesses and needs gmin stepping, so each sweep runs with the flags
# cleared and continues from point to point. Sourcing a command script makes
# ngspice re-read the flags without reloading the circuit. The flags are set
# again before the cold points and before alterparam and reset, which re-read
# the deck under them. The relative tolerance is tightened so that a sweep
# and its cold points can agree within 10 uV. The core's AC run also goes with
# the flags cleared, and its gain at 1 kHz must agree with the slope of the DC
# sweep.
set flag_script [file join $root benches flags.ngs]

proc continued_sweep {source sweep cold name lets columns {after {}}} {
    return [join [list \
        "option reltol=1e-5" \
        "unset ngbehavior" \
        "source $::flag_script" \
        "dc $source $sweep" \
        {*}$lets \
        "wrdata $name.dat $columns" \
        {*}$after \
        "set ngbehavior=hsa" \
        "source $::flag_script" \
        "dc $source $cold" \
        {*}$lets \
        "wrdata ${name}_cold.dat $columns"] "\n"]
}

# BLOCK DECKS
# The core drives the transimpedance stage through a current probe, so sum
# sits where the stage's input holds it. Its AC run gives the core's
# transconductance against frequency, which falls earlier in range 1. The
# response is taken from the bridge deflection, not from the pins, because
# the model's inputs draw no current and so see the deflection in full.
set core_deck {
Puflinear core transconductance for the model
vdd vdd 0 {vdd}
vmid mid 0 {vexc/2}
vin src_p mid dc 0 ac 1
rp src_p inp 10k
rm mid inm 10k
vrefsrc vref 0 {vref}
.param range1=0
vhi hi_on 0 {range1*vdd}
vlo lo_off 0 {range1*vdd}
xbias vdd 0 ib_core ib_tia bias
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
xgm vdd 0 inp inm sum vbp vbq vqn vcp hi_on lo_off gm_core
vsum sum sum_tia 0
xtia vdd 0 sum_tia vref out ib_tia 0 tia
cload out 0 5p
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inm) vsum#branch
RANGE0
alterparam range1=1
reset
RANGE1
.endc
.end
}

proc core_commands {range suffix} {
    global ranges
    set lets {"let u = v(inp) - v(inm)" "let isum = i(vsum)"}
    set ac [list \
        "ac dec 20 1k 1g" \
        "let gain = mag(vsum#branch)" \
        "wrdata core${suffix}_ac.dat gain"]
    return [continued_sweep vin [dict get $ranges $range core] [dict get $ranges $range cold] core$suffix $lets "u isum" $ac]
}

# The stage runs on the channel's own bias. The current source stands for
# the core, with the stand-in output resistance and capacitance of the
# stage's block bench at sum. The stage is the same in both ranges.
set tia_deck {
Puflinear transimpedance for the model
vdd vdd 0 {vdd}
vrefsrc vref 0 {vref}
xbias vdd 0 ib_core ib_tia bias
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
iin 0 sum dc 0 ac 1
csum sum vref 0.5p
rsum sum vref 5meg
xtia vdd 0 sum vref out ib_tia 0 tia
cload out 0 5p
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref)
dc iin -25u 25u 5u
let y = v(out) - v(vref)
wrdata tia_dc.dat y
ac dec 20 1k 1g
let magnitude = mag(v(out))
wrdata tia_ac.dat magnitude
.endc
.end
}

set channel_deck {
Puflinear DC transfer curve for the model
vdd vdd 0 {vdd}
vin src_p mid dc 0
.include benches/fixture.spice
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inm) v(out)
RANGE0
alterparam range1=1
reset
RANGE1
.endc
.end
}

proc channel_commands {range suffix} {
    global ranges
    set lets {"let u = v(inp) - v(inm)" "let vout = v(out)"}
    return [continued_sweep vin [dict get $ranges $range channel] [dict get $ranges $range cold] channel$suffix $lets "u vout"]
}

# SIMULATION
# The title stays the first line, then the corner's header and cells.
proc circuit_deck {text} {
    global env
    set lines [split [string trimleft $text "\n"] "\n"]
    set title [lindex $lines 0]
    return "$title\n.include $env(SIGNOFF_HEADER)\n[files::slurp $env(SIGNOFF_NETLIST)]\n[files::expand [join [lrange $lines 1 end] "\n"]]"
}

proc simulate {folder name text} {
    files::spit [file join $folder $name.sp] $text
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "model: ngspice failed on $name ($message), see [file join $folder $name.log]"
    }
    set fault [files::ngspice_fault [files::slurp [file join $folder $name.log]]]
    if {$fault ne ""} {
        error "model: ngspice reported '$fault' on $name, see [file join $folder $name.log]"
    }
}

proc covers {inputs span what} {
    if {[lindex $inputs 0] > -$span + 1e-6 || [lindex $inputs end] < $span - 1e-6} {
        error [format "model: the %s sweep does not cover -%g to +%g mV" $what [expr {1e3 * $span}] [expr {1e3 * $span}]]
    }
}

# Worst gap between a continued sweep and its cold points, scaled to volts
# at the output.
proc cold_gap {folder name xname yname scale} {
    set sweep [measure::read_table [file join $folder $name.dat]]
    set cold [measure::read_table [file join $folder ${name}_cold.dat]]
    set points [measure::column $cold $xname]
    set along [fit::pick [measure::column $sweep $xname] [measure::column $sweep $yname] $points]
    set gap [fit::worst_difference $points [measure::column $cold $yname] $along]
    return [expr {abs($scale) * [dict get $gap worst]}]
}

# MODEL DECK
# The model is swept over the channel's own input points in both ranges.
proc model_deck {parameters} {
    global env ranges
    set card [join [lmap {name value} $parameters {format %s=%.10g $name $value}]]
    return [join [list \
        "Puflinear Verilog-A model DC transfer curve" \
        ".param vdd=$env(SIGNOFF_VDD) vexc=$env(SIGNOFF_VEXC) vref=$env(SIGNOFF_VREF) range1=0" \
        ".temp $env(SIGNOFF_TEMP)" \
        ".model channel puflinear_va $card" \
        "vdd vdd 0 {vdd}" \
        "vhi hi_on 0 {range1*vdd}" \
        "vlo lo_off 0 {range1*vdd}" \
        "vchop chop 0 0" \
        "vrefsrc vref 0 {vref}" \
        "vmid inm 0 {vexc/2}" \
        "vin inp inm dc 0" \
        "n1 vdd 0 inp inm vref out hi_on lo_off chop channel" \
        "cload out 0 5p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vin [dict get $ranges 0 channel]" \
        "let u = v(inp) - v(inm)" \
        "let vout = v(out)" \
        "wrdata model.dat u vout" \
        "alterparam range1=1" \
        "reset" \
        "dc vin [dict get $ranges 1 channel]" \
        "let u = v(inp) - v(inm)" \
        "let vout = v(out)" \
        "wrdata model_r1.dat u vout" \
        ".endc" \
        ".end"] "\n"]
}

proc against_channel {folder suffix span} {
    set channel [measure::read_table [file join $folder channel$suffix.dat]]
    set model [measure::read_table [file join $folder model$suffix.dat]]
    set inputs [measure::column $channel u]
    covers $inputs $span "channel$suffix"
    if {[llength [measure::column $model u]] != [llength $inputs]} {
        error "model: the model ran at [llength [measure::column $model u]] points and the channel at [llength $inputs] (channel$suffix)"
    }
    foreach channel_input $inputs model_input [measure::column $model u] {
        if {abs($channel_input - $model_input) > 1e-6} {
            error "model: the model ran at $model_input V where the channel ran at $channel_input V (channel$suffix)"
        }
    }
    return [fit::worst_difference $inputs [measure::column $channel vout] [measure::column $model vout]]
}

# RUN
proc run {} {
    global env osdi ranges core_deck tia_deck channel_deck flag_script cold_tolerance
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VEXC SIGNOFF_VREF SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "model: $name is not set"
        }
    }
    if {![file exists $osdi]} {
        error "model: no compiled model $osdi (make model)"
    }
    set folder $env(SIGNOFF_DIR)

    # TRANSIMPEDANCE STAGE
    simulate $folder tia [circuit_deck $tia_deck]
    set stage [measure::read_table [file join $folder tia_dc.dat]]
    set response [measure::read_table [file join $folder tia_ac.dat]]
    set rt [fit::transfer [measure::column $stage i-sweep] [measure::column $stage y]]
    set rt_slope [dict get $rt k]
    set fp_stage [fit::pole [measure::column $response frequency] [measure::column $response magnitude]]

    # CORE, BOTH RANGES
    set core_text [string map [list RANGE0 [core_commands 0 ""] RANGE1 [core_commands 1 _r1]] $core_deck]
    simulate $folder core [circuit_deck $core_text]

    # FIT
    # Current into sum falls as inp rises, and out falls as that current
    # rises, so both slopes are negative and A is their product. The pole is
    # taken from the product of the core's and the stage's responses, since
    # the stage's own pole is the same in both ranges and the core's
    # transconductance is not.
    set gaps {}
    set results [dict create]
    dict for {range settings} $ranges {
        set suffix [dict get $settings suffix]
        set core [measure::read_table [file join $folder core$suffix.dat]]
        covers [measure::column $core u] [dict get $settings span] "core$suffix"
        lappend gaps [cold_gap $folder core$suffix u isum $rt_slope]
        set gm [fit::transfer [measure::column $core u] [measure::column $core isum]]
        set gm_slope [dict get $gm k]
        set transfer [measure::read_table [file join $folder core${suffix}_ac.dat]]
        set low [lindex [measure::column $transfer gain] 0]
        if {abs($low / abs($gm_slope) - 1.0) > 0.02} {
            error [format "model: the core%s AC run gives %.2f uS at 1 kHz against %.2f uS from its DC sweep" \
                $suffix [expr {1e6 * $low}] [expr {-1e6 * $gm_slope}]]
        }
        set product [fit::cascade [measure::column $transfer frequency] [measure::column $transfer gain] \
            [measure::column $response frequency] [measure::column $response magnitude]]
        dict set results $range [dict create \
            gm $gm_slope \
            gm_residual [dict get $gm residual] \
            a [expr {$gm_slope * $rt_slope}] \
            vos [expr {[dict get $gm offset] + [dict get $rt offset] / $gm_slope}] \
            c3 [expr {[dict get $gm c3] + [dict get $rt c3] * $gm_slope * $gm_slope}] \
            fp [fit::pole [measure::column $transfer frequency] $product]]
    }

    # CHANNEL AND MODEL
    set channel_text [string map [list RANGE0 [channel_commands 0 ""] RANGE1 [channel_commands 1 _r1]] $channel_deck]
    simulate $folder channel [circuit_deck $channel_text]
    foreach suffix {"" _r1} {
        lappend gaps [cold_gap $folder channel$suffix u vout 1.0]
    }
    set parameters {}
    foreach {range suffix} {0 0 1 1} {
        foreach name {a vos c3 fp} {
            lappend parameters $name$suffix [dict get $results $range $name]
        }
    }
    simulate $folder model "[model_deck $parameters]\n"
    set differences [dict create]
    dict for {range settings} $ranges {
        dict set differences $range [against_channel $folder [dict get $settings suffix] [dict get $settings span]]
    }

    set gap [tcl::mathfunc::max {*}$gaps]
    if {$gap > $cold_tolerance} {
        error [format "model: a continued sweep is %.3f mV from its cold operating points" [expr {1e3 * $gap}]]
    }

    # FIGURES
    puts [format "rt_kohm = %.4f" [expr {-1e-3 * $rt_slope}]]
    puts [format "rt_residual_mv = %.4f" [expr {1e3 * [dict get $rt residual]}]]
    puts [format "fp_stage_khz = %.2f" [expr {$fp_stage / 1e3}]]
    puts [format "cold_gap_uv = %.3f" [expr {1e6 * $gap}]]
    dict for {range settings} $ranges {
        set suffix [dict get $settings suffix]
        set result [dict get $results $range]
        set difference [dict get $differences $range]
        puts [format "gm%s_us = %.4f" $suffix [expr {-1e6 * [dict get $result gm]}]]
        puts [format "gm_residual%s_na = %.4f" $suffix [expr {1e9 * [dict get $result gm_residual]}]]
        puts [format "a%s = %.5f" $suffix [dict get $result a]]
        puts [format "vos%s_mv = %.4f" $suffix [expr {1e3 * [dict get $result vos]}]]
        puts [format "c3%s = %.5f" $suffix [dict get $result c3]]
        puts [format "fp%s_khz = %.2f" $suffix [expr {[dict get $result fp] / 1e3}]]
        puts [format "dc_error%s_mv = %.4f" $suffix [expr {1e3 * [dict get $difference worst]}]]
        puts [format "dc_error%s_at_mv = %.1f" $suffix [expr {1e3 * [dict get $difference at]}]]
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run} message]} {
        puts stderr $message
        exit 1
    }
}
