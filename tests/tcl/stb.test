package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
source [file join $root tcl stb.tcl]

set flat [netlist::flatten [netlist::parse [files::slurp [file join $cases hierarchy.spice]]]]

# Expands the named case files, read one after the other, after replacing
# strings in their text (string map pairs).
proc load_cases {names {edits {}}} {
    set text ""
    foreach name $names {
        append text [files::slurp [file join $::cases $name]] "\n"
    }
    return [netlist::expand [netlist::parse [string map $edits $text]]]
}

proc cut_cell {names cell {edits {}}} {
    set expanded [load_cases $names $edits]
    return [follower_cut [dict get $expanded lines] [dict get $expanded aliases] [dict get $::cells $cell] 120.0]
}

proc line_of {flat instance} {
    foreach line $flat {
        if {[lindex $line 0] eq $instance} {
            return $line
        }
    }
    return ""
}

set extracted {flat_core.spice stb_top.spice}
set schematic {stb_core.spice stb_top.spice}

# OPENING A LOOP
test open-driver {moved terminals become the driver side x} -body {
    lassign [open_loop $flat d xtop.mid {{xtop.x2.xm1 1}} driver] cut x y
    list $x $y [lindex $cut 4] [lrange $cut end-1 end]
} -result {loop_d_x xtop.mid {xtop.x2.xm1 loop_d_x gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58} {{vinj_d xtop.mid loop_d_x dc 0 ac 0} {iinj_d 0 loop_d_x dc 0 ac 0}}}

test open-load {moved terminals become the load side y} -body {
    lassign [open_loop $flat l xtop.mid {{xtop.x2.xm1 1}} load] cut x y
    list $x $y [lrange $cut end-1 end]
} -result {xtop.mid loop_l_y {{vinj_l loop_l_y xtop.mid dc 0 ac 0} {iinj_l 0 xtop.mid dc 0 ac 0}}}

test open-freeze {a held loop gets its inductor and capacitor after the source} -body {
    lassign [open_loop $flat s xtop.mid {{xtop.x2.xm1 1}} load 1] cut x y
    list $x $y [lrange $cut end-3 end]
} -result {xtop.mid loop_s_m {{vinj_s loop_s_m xtop.mid dc 0 ac 0} {lfreeze_s loop_s_y loop_s_m 1e-12} {cfreeze_s loop_s_y 0 1e-18} {iinj_s 0 xtop.mid dc 0 ac 0}}}

test loads-none {a load pattern that matches nothing fails} -body {
    loads_on $flat xtop.mid {xtop.x9.*}
} -returnCodes error -match glob -result {*nothing on*}

# TRANSIMPEDANCE CUT
set tia_flat [netlist::flatten [netlist::parse [files::slurp [file join $cases stb_tia.spice]]]]

test tia-loads {the Rf unit on out and Cf move, the load and the output devices stay} -body {
    loads_on $tia_flat out $tia_loads
} -result {{xdut.xtia.xcf 2} {xdut.xtia.xrf10 2}}

test tia-loads-partial {a pattern that misses out fails even when another matches} -body {
    loads_on $tia_flat out {xdut.xtia.xrf5 xdut.xtia.xcf*}
} -returnCodes error -match glob -result {*nothing on out matches xdut.xtia.xrf5*}

test tia-cut {the opened loop leaves nothing of Rf or Cf on out} -body {
    lassign [open_loop $tia_flat tia out [loads_on $tia_flat out $tia_loads] load] cut x y
    list $x $y [lrange [line_of $cut xdut.xtia.xrf10] 1 2] [lrange [line_of $cut xdut.xtia.xcf] 1 2] \
        [netlist::terminals $cut out xdut.xtia.x*]
} -result {out loop_tia_y {xdut.xtia.rf9 loop_tia_y} {sum loop_tia_y} {{xdut.xtia.xmp 1} {xdut.xtia.xmn 1}}}

# GAIN RANGES
test range-worst {each range takes the worst of its own points, in either order} -body {
    set first [range_worst $points(fvf) p {m200 61.0 0 62.0 p200 63.0 r1_m50 70.0 r1_0 69.0 r1_p50 71.0}]
    set second [range_worst $points(fvf) p {m200 63.0 0 62.0 p200 61.5 r1_m50 68.5 r1_0 69.0 r1_p50 71.0}]
    list $first $second
} -result {{p 61.0 p_r1 69.0} {p 61.5 p_r1 68.5}}

test range-worst-single {a loop measured in range 0 alone keeps its plain key} -body {
    range_worst $points(tia) tia {m200 50.0 m100 48.0 0 47.0 p100 49.0 p200 46.5}
} -result {tia 46.5}

test range-worst-missing {a point without a margin fails} -body {
    range_worst $points(fvf) n {m200 61.0 0 62.0 p200 63.0 r1_m50 70.0 r1_p50 71.0}
} -returnCodes error -match glob -result {*no margin of n at r1_0*}

test deck-ranges {range 1 follows range 0 after alterparam and reset, in the same deck} -setup {
    set saved [array get env SIGNOFF_HEADER]
    set env(SIGNOFF_HEADER) header.spice
} -cleanup {
    unset env(SIGNOFF_HEADER)
    array set env $saved
} -body {
    set path [file join [temporaryDirectory] stb_ranges.sp]
    write_deck $path {{vin src_p mid dc 0}} {p loop_p_x xdut.d_p} $points(fvf) {}
    set lines [split [files::slurp $path] "\n"]
    set order {}
    foreach line $lines {
        if {[regexp {^(alter vin dc = \S+|alterparam .*|reset)$} $line]} {
            lappend order $line
        }
    }
    file delete $path
    list $order [llength [lsearch -all $lines "ac dec*"]]
} -result {{{alter vin dc = -0.2} {alter vin dc = 0.0} {alter vin dc = 0.2} {alterparam range1=1} reset {alter vin dc = -0.05} {alter vin dc = 0.0} {alter vin dc = 0.05}} 12}

test deck-one-range {a loop measured in range 0 alone has no reset} -setup {
    set saved [array get env SIGNOFF_HEADER]
    set env(SIGNOFF_HEADER) header.spice
} -cleanup {
    unset env(SIGNOFF_HEADER)
    array set env $saved
} -body {
    set path [file join [temporaryDirectory] stb_one_range.sp]
    write_deck $path {{vin src_p mid dc 0}} {tia out loop_tia_y} $points(tia) {}
    set text [files::slurp $path]
    file delete $path
    list [regexp {alterparam|reset} $text] [llength [regexp -all -inline {alter vin dc} $text]]
} -result {0 5}

test deck-range1-only {a point list of range 1 alone switches before its first point} -setup {
    set saved [array get env SIGNOFF_HEADER]
    set env(SIGNOFF_HEADER) header.spice
} -cleanup {
    unset env(SIGNOFF_HEADER)
    array set env $saved
} -body {
    set path [file join [temporaryDirectory] stb_range1_only.sp]
    write_deck $path {{vin src_p mid dc 0}} {p loop_p_x xdut.d_p} {1 {r1_0 0.0}} {}
    set order {}
    foreach line [split [files::slurp $path] "\n"] {
        if {[regexp {^(alter vin dc = \S+|alterparam .*|reset)$} $line]} {
            lappend order $line
        }
    }
    file delete $path
    set order
} -result {{alterparam range1=1} reset {alter vin dc = 0.0}}

# NET NAMES
test net-port {a port of an expanded cell resolves to the net it joins} -body {
    set expanded [load_cases $schematic]
    net_of [dict get $expanded lines] [dict get $expanded aliases] {xdut.xgm.xp.d xdut.xgm.xp_d}
} -result {xdut.xgm.d_p}

test net-extracted {an extracted net is found under its own name} -body {
    set expanded [load_cases $extracted]
    net_of [dict get $expanded lines] [dict get $expanded aliases] {xdut.xgm.xp.d xdut.xgm.xp_d}
} -result {xdut.xgm.xp_d}

test net-missing {a net under none of its names fails} -body {
    set expanded [load_cases $extracted]
    net_of [dict get $expanded lines] [dict get $expanded aliases] {xdut.xgm.xz.d xdut.xgm.xz_d}
} -returnCodes error -match glob -result {*no net named xdut.xgm.xz.d or xdut.xgm.xz_d*}

test net-ambiguous {two names for two different nets fail} -body {
    cut_cell $schematic p [list "XR1 a_p" "Cextra xp_a vss 1f\nXR1 a_p"]
} -returnCodes error -match glob -result {*ambiguous net, xdut.xgm.xp.a is xdut.xgm.a_p, xdut.xgm.xp_a is xdut.xgm.xp_a, xdut.xgm.a_p is xdut.xgm.a_p}

# FOLLOWER WIDTH
test width-schematic {the follower of the project's cell is 120 um} -body {
    format %.3f [follower_width [file join $root spice fvfab.spice]]
} -result {120.000}

test width-instances {instances add up, m multiplies, other devices on in or a do not count} -body {
    format %.3f [follower_width [file join $cases stb_fvfab.spice]]
} -result {110.000}

test width-none {a cell without a follower fails} -body {
    set path [makeFile ".subckt fvfab vdd vss in a d g vbp vbq vqn vcp\nXM1 a g vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=4\n.ends" stb_nofollower.spice]
    follower_width $path
} -returnCodes error -match glob -result {*no finger*}

# FOLLOWER CUT, EXTRACTED
test extracted-p {every finger of P moves by its terminal on d, swapped or not} -body {
    set cut [cut_cell $extracted p]
    list [dict get $cut net] [dict get $cut moved] [format %.3f [dict get $cut width]]
} -result {xdut.xgm.xp_d {{xdut.xgm.x0 1} {xdut.xgm.x7 3} {xdut.xgm.x3 1} {xdut.xgm.x12 3} {xdut.xgm.x5 1} {xdut.xgm.x9 1}} 120.000}

test extracted-n {m and mult count as parallel fingers} -body {
    set cut [cut_cell $extracted n]
    list [dict get $cut net] [dict get $cut moved] [format %.3f [dict get $cut width]]
} -result {xdut.xgm.xn_d {{xdut.xgm.x40 3} {xdut.xgm.x41 1}} 120.000}

test extracted-lines {the cut rewrites the follower fingers and leaves the copies and loads} -body {
    set expanded [load_cases $extracted]
    set lines [dict get $expanded lines]
    foreach cell {p n} {
        set cut [follower_cut $lines [dict get $expanded aliases] [dict get $cells $cell] 120.0]
        lassign [open_loop $lines $cell [dict get $cut net] [dict get $cut moved] driver] lines
    }
    set result {}
    foreach instance {xdut.xgm.x7 xdut.xgm.x3 xdut.xgm.x41 xdut.xgm.x20 xdut.xgm.x42 xdut.xgm.x32 c.xdut.xgm.c1} {
        lappend result [lrange [line_of $lines $instance] 0 4]
    }
    lappend result [llength [lsearch -all $lines "xdut.* loop_p_x *"]] [llength [lsearch -all $lines "xdut.* loop_n_x *"]]
} -result {{xdut.xgm.x7 xdut.xgm.xp_a inp loop_p_x xdut.xgm.xp_a} {xdut.xgm.x3 loop_p_x inp xdut.xgm.xp_a xdut.xgm.xp_a} {xdut.xgm.x41 loop_n_x inm xdut.xgm.xn_a xdut.xgm.xn_a} {xdut.xgm.x20 xdut.xgm.xcopy_x inp xdut.xgm.xcopy_p1 xdut.xgm.xcopy_p1} {xdut.xgm.x42 sum inm xdut.xgm.xcopy_n1 xdut.xgm.xcopy_n1} {xdut.xgm.x32 xdut.xgm.xp_s3 xdut.xgm.xp_d vdd vdd} {c.xdut.xgm.c1 inp xdut.xgm.xp_d 0.31f} 6 2}

test extracted-slash {a writer that keeps the hierarchy mark in net names is read too} -body {
    set cut [cut_cell $extracted p [list xp_a xp/a xp_d xp/d XP_A XP/A XP_D XP/D]]
    list [dict get $cut net] [llength [dict get $cut moved]] [format %.3f [dict get $cut width]]
} -result {xdut.xgm.xp/d 6 120.000}

test extracted-short {a missing finger leaves the width short and fails} -body {
    cut_cell $extracted p [list "X9 xp_d inp xp_a xp_a sky130_fd_pr__nfet_01v8_lvt w=20 l=2\n" ""]
} -returnCodes error -match glob -result {*xdut.xgm.xp on xdut.xgm.xp_d add up to 100.000 um, the follower is 120.000 um*}

test extracted-tolerance {a width 0.42 % over passes, 0.58 % over fails} -body {
    set within [dict get [cut_cell $extracted p [list "X9 xp_d inp xp_a xp_a sky130_fd_pr__nfet_01v8_lvt w=20 " "X9 xp_d inp xp_a xp_a sky130_fd_pr__nfet_01v8_lvt w=20.5 "]] width]
    set code [catch {cut_cell $extracted p [list "X9 xp_d inp xp_a xp_a sky130_fd_pr__nfet_01v8_lvt w=20 " "X9 xp_d inp xp_a xp_a sky130_fd_pr__nfet_01v8_lvt w=20.7 "]}]
    list [format %.3f $within] $code
} -result {120.500 1}

test extracted-none {no finger with the cell's gate and bulk fails} -body {
    cut_cell $extracted p [list "xp_a sky130_fd_pr__nfet_01v8_lvt" "vss sky130_fd_pr__nfet_01v8_lvt" "XP_A sky130_fd_pr__nfet_01v8_lvt" "vss sky130_fd_pr__nfet_01v8_lvt"]
} -returnCodes error -match glob -result {*no finger has its gate on inp and bulk on xdut.xgm.xp_a*}

test extracted-off-drain {a finger with neither diffusion on d fails} -body {
    cut_cell $extracted p [list "X9 xp_d" "X9 xp_e"]
} -returnCodes error -match glob -result {*xdut.xgm.x9 has its gate on inp and bulk on xdut.xgm.xp_a but neither diffusion on xdut.xgm.xp_d*}

test extracted-both-drain {a finger with both diffusions on d fails} -body {
    cut_cell $extracted p [list "X9 xp_d inp xp_a" "X9 xp_d inp xp_d"]
} -returnCodes error -match glob -result {*xdut.xgm.x9 has both diffusions on xdut.xgm.xp_d*}

# FOLLOWER CUT, SCHEMATIC
test schematic-p {the two follower instances of P move, the copy cascodes stay} -body {
    set cut [cut_cell $schematic p]
    list [dict get $cut net] [dict get $cut moved] [format %.3f [dict get $cut width]]
} -result {xdut.xgm.d_p {{xdut.xgm.xp.xm2a 1} {xdut.xgm.xp.xm2b 3}} 120.000}

test schematic-q {the replica in its own block is found the same way} -body {
    set cut [cut_cell $schematic q]
    list [dict get $cut net] [dict get $cut moved] [format %.3f [dict get $cut width]]
} -result {xdut.xquiescent.d_q {{xdut.xquiescent.xq.xm2a 1} {xdut.xquiescent.xq.xm2b 3}} 120.000}

test schematic-short {a follower instance left out fails} -body {
    cut_cell $schematic p [list "XM2B a in d a" "XM2B a in d vss"]
} -returnCodes error -match glob -result {*add up to 60.000 um, the follower is 120.000 um*}

# SERVO CUT
test servo-extracted {every terminal of gm_core on the IB2 line is a load, whatever its name} -body {
    set expanded [load_cases $extracted]
    set lines [dict get $expanded lines]
    set cut [servo_cut $lines [dict get $expanded aliases] $servo]
    lassign [open_loop $lines servo [dict get $cut net] [dict get $cut moved] load 1] lines
    set result [list [dict get $cut net] [dict get $cut moved]]
    foreach instance {xdut.xgm.x61 xdut.xquiescent.xmqn xdut.xquiescent.xmt c.xdut.xquiescent.cw_vqn} {
        lappend result [lrange [line_of $lines $instance] 0 4]
    }
    set result
} -result {xdut.vqn {{xdut.xquiescent.xq.xm12 2} {xdut.xquiescent.xm12b 2} {xdut.xgm.x60 2} {xdut.xgm.x61 2} {c.xdut.xgm.c3 1}} {xdut.xgm.x61 0 loop_servo_y xdut.xgm.xn_g 0} {xdut.xquiescent.xmqn xdut.vqn xdut.vqn 0 0} {xdut.xquiescent.xmt xdut.vqn xdut.x xdut.xquiescent.ts vdd} {c.xdut.xquiescent.cw_vqn xdut.vqn 0 20f}}

test servo-schematic {the M12 sinks of the schematic cells are the loads} -body {
    set expanded [load_cases $schematic]
    dict get [servo_cut [dict get $expanded lines] [dict get $expanded aliases] $servo] moved
} -result {{xdut.xquiescent.xq.xm12 2} {xdut.xquiescent.xm12b 2} {xdut.xgm.xp.xm12 2} {xdut.xgm.xn.xm12 2}}

test servo-no-core {an IB2 line that reaches nothing of gm_core fails} -body {
    set expanded [load_cases $extracted [list "xp_g vqn" "xp_g vbq" "vss vqn xn_g" "vss vbq xn_g" "C3 vqn" "C3 vbq"]]
    servo_cut [dict get $expanded lines] [dict get $expanded aliases] $servo
} -returnCodes error -match glob -result {*nothing of xdut.xgm is on xdut.vqn*}

test servo-stranger {a device on the line that is neither load nor driver fails} -body {
    set expanded [load_cases $extracted]
    servo_cut [list {*}[dict get $expanded lines] "rleak xdut.vqn 0 1meg"] [dict get $expanded aliases] $servo
} -returnCodes error -match glob -result {*rleak on xdut.vqn is neither a load nor a driver*}

test servo-driver-missing {a driver off the line fails} -body {
    set expanded [load_cases $extracted [list "XMT vqn" "XMT vqx"]]
    servo_cut [dict get $expanded lines] [dict get $expanded aliases] $servo
} -returnCodes error -match glob -result {*xdut.xquiescent.xmt has no terminal on xdut.vqn*}

# THE COMMAND
test command-no-environment {the command fails without signoff's variables} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set code [catch {exec tclsh [file join $root tcl stb.tcl] tia 2>@1} output]
    array set env $saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test command-unknown-loop {an unknown loop name fails} -body {
    catch {run nosuchloop} message
    set message
} -match glob -result {*unknown loop*}

cleanupTests
