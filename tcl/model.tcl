set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here fit.tcl]
source [file join $here files.tcl]

set root [file dirname $here]
set osdi [file join $root build va puflinear.osdi]
set span 0.2
set sweep "-0.2 0.2 0.01"

# BLOCK DECKS
# The core drives the transimpedance stage through a current probe, so sum
# sits where the stage's input holds it. The model is fitted in range 0, so
# the core's range inputs sit on vss.
set core_deck {
Puflinear core transconductance for the model
vdd vdd 0 {vdd}
vmid mid 0 {vexc/2}
vin src_p mid dc 0
rp src_p inp 10k
rm mid inm 10k
vrefsrc vref 0 {vref}
xbias vdd 0 ib_core ib_tia bias
xquiescent vdd 0 vref ib_core vbp vbq vqn vcp quiescent
xgm vdd 0 inp inm sum vbp vbq vqn vcp 0 0 gm_core
vsum sum sum_tia 0
xtia vdd 0 sum_tia vref out ib_tia 0 tia
cload out 0 5p
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inm) vsum#branch
dc vin -0.2 0.2 0.02
let u = v(inp) - v(inm)
let isum = i(vsum)
wrdata core.dat u isum
.endc
.end
}

# The stage runs on the channel's own bias. The current source stands for
# the core, with the stand-in output resistance and capacitance of the
# stage's block bench at sum.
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
dc vin SWEEP
let u = v(inp) - v(inm)
let vout = v(out)
wrdata channel.dat u vout
.endc
.end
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

# MODEL DECK
# The model is swept over the channel's own input points.
proc model_deck {parameters} {
    global env sweep
    set card [join [lmap {name value} $parameters {format %s=%.10g $name $value}]]
    return [join [list \
        "Puflinear Verilog-A model DC transfer curve" \
        ".param vexc=$env(SIGNOFF_VEXC) vref=$env(SIGNOFF_VREF)" \
        ".temp $env(SIGNOFF_TEMP)" \
        ".model channel puflinear_va $card" \
        "vrefsrc vref 0 {vref}" \
        "vmid inm 0 {vexc/2}" \
        "vin inp inm dc 0" \
        "n1 inp inm vref out channel" \
        "cload out 0 5p" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc vin $sweep" \
        "let u = v(inp) - v(inm)" \
        "let vout = v(out)" \
        "wrdata model.dat u vout" \
        ".endc" \
        ".end"] "\n"]
}

# RUN
proc run {} {
    global env osdi span sweep core_deck tia_deck channel_deck
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "model: $name is not set"
        }
    }
    if {![file exists $osdi]} {
        error "model: no compiled model $osdi (make model)"
    }
    set folder $env(SIGNOFF_DIR)

    # BLOCK RUNS
    simulate $folder core [circuit_deck $core_deck]
    simulate $folder tia [circuit_deck $tia_deck]
    set core [measure::read_table [file join $folder core.dat]]
    set stage [measure::read_table [file join $folder tia_dc.dat]]
    set response [measure::read_table [file join $folder tia_ac.dat]]

    # FIT
    # Current into sum falls as inp rises, and out falls as that current
    # rises, so both slopes are negative and A is their product.
    set gm [fit::transfer [measure::column $core u] [measure::column $core isum]]
    set rt [fit::transfer [measure::column $stage i-sweep] [measure::column $stage y]]
    set gm_slope [dict get $gm k]
    set rt_slope [dict get $rt k]
    set a [expr {$gm_slope * $rt_slope}]
    set vos [expr {[dict get $gm offset] + [dict get $rt offset] / $gm_slope}]
    set c3 [expr {[dict get $gm c3] + [dict get $rt c3] * $gm_slope * $gm_slope}]
    set fp [fit::pole [measure::column $response frequency] [measure::column $response magnitude]]

    # CHANNEL AGAINST THE MODEL
    simulate $folder channel [circuit_deck [string map [list SWEEP $sweep] $channel_deck]]
    set channel [measure::read_table [file join $folder channel.dat]]
    set inputs [measure::column $channel u]
    if {[lindex $inputs 0] > -$span + 1e-6 || [lindex $inputs end] < $span - 1e-6} {
        error "model: the channel sweep does not cover -200 to +200 mV"
    }
    simulate $folder model "[model_deck [list a $a vos $vos c3 $c3 fp $fp]]\n"
    set model [measure::read_table [file join $folder model.dat]]
    if {[llength [measure::column $model u]] != [llength $inputs]} {
        error "model: the model ran at [llength [measure::column $model u]] points and the channel at [llength $inputs]"
    }
    foreach channel_input $inputs model_input [measure::column $model u] {
        if {abs($channel_input - $model_input) > 1e-6} {
            error "model: the model ran at $model_input V where the channel ran at $channel_input V"
        }
    }
    set difference [fit::worst_difference $inputs [measure::column $channel vout] [measure::column $model vout]]

    puts [format "gm_us = %.4f" [expr {-1e6 * $gm_slope}]]
    puts [format "rt_kohm = %.4f" [expr {-1e-3 * $rt_slope}]]
    puts [format "gm_residual_na = %.4f" [expr {1e9 * [dict get $gm residual]}]]
    puts [format "rt_residual_mv = %.4f" [expr {1e3 * [dict get $rt residual]}]]
    puts [format "a = %.5f" $a]
    puts [format "vos_mv = %.4f" [expr {1e3 * $vos}]]
    puts [format "c3 = %.5f" $c3]
    puts [format "fp_khz = %.2f" [expr {$fp / 1e3}]]
    puts [format "dc_error_mv = %.4f" [expr {1e3 * [dict get $difference worst]}]]
    puts [format "dc_error_at_mv = %.1f" [expr {1e3 * [dict get $difference at]}]]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run} message]} {
        puts stderr $message
        exit 1
    }
}
