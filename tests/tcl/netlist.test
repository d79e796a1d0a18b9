package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
source [file join $root tcl netlist.tcl]

proc slurp {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# LINES
test lines-join {continuations join, comments go, case folds} -body {
    netlist::logical_lines "* title\nXM1 A B\n+ W = 2 ; note\n\nR1 a b 1k \$ tail"
} -result {{xm1 a b w=2} {r1 a b 1k}}

test lines-comments {a ';' or '$' after white space starts a comment} -body {
    netlist::logical_lines "C1 a b 0.31f \$ **FLOATING\nC2 a b 1f\t\$x\nR1 a b 1k;2\nR2 a b 2k ;x"
} -result {{c1 a b 0.31f} {c2 a b 1f} {r1 a b 1k;2} {r2 a b 2k}}

test lines-orphan {a continuation with nothing before it fails} -body {
    netlist::logical_lines "+ w=2"
} -returnCodes error -match glob -result {*nothing to continue*}

# FLATTEN
test flatten-hierarchy {two levels expand with dotted names} -body {
    netlist::flatten [netlist::parse [slurp hierarchy.spice]]
} -result {{vs top 0 1} {xtop.x1.xm1 top gate xtop.mid xtop.mid sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58} {r.xtop.x1.r1 top xtop.x1.inner 1k} {c.xtop.x1.c1 xtop.x1.inner 0 10f} {xtop.x2.xm1 xtop.mid gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58} {r.xtop.x2.r1 xtop.mid xtop.x2.inner 1k} {c.xtop.x2.c1 xtop.x2.inner 0 10f}}

test flatten-element {an element kind it does not know fails} -body {
    netlist::flatten [netlist::parse [slurp bad_element.spice]]
} -returnCodes error -match glob -result {*not supported*}

test flatten-ports {a port count that differs fails} -body {
    netlist::flatten [netlist::parse [slurp bad_ports.spice]]
} -returnCodes error -match glob -result {*ports*}

test parse-no-ends {a subcircuit without .ends fails} -body {
    netlist::parse [slurp no_ends.spice]
} -returnCodes error -match glob -result {*no .ends*}

test parse-parameters {subcircuit parameters fail} -body {
    netlist::parse ".subckt p a b w=1\nR1 a b 1k\n.ends"
} -returnCodes error -match glob -result {*parameters*}

test parse-end {a closing .end is dropped} -body {
    dict get [netlist::parse "R1 a b 1k\n.end\n"] top
} -result {{r1 a b 1k}}

test parse-end-early {an .end with lines behind it fails} -body {
    netlist::parse "R1 a b 1k\n.end\nR2 a b 1k"
} -returnCodes error -match glob -result {*.end before the end*}

test parse-option {an option inside a subcircuit moves to the top} -body {
    netlist::flatten [netlist::parse ".subckt s a b\n.option scale=0.5u\nR1 a b 1k\n.ends\nxs n1 n2 s"]
} -result {{.option scale=0.5u} {r.xs.r1 n1 n2 1k}}

test parse-twice {a subcircuit defined twice the same way is kept once} -body {
    dict get [netlist::parse ".subckt s a b\nR1 a b 1k\n.ends\n.subckt s a b\nR1 a b 1k\n.ends s"] subckts
} -result {s {{a b} {{r1 a b 1k}}}}

test parse-twice-differently {a subcircuit defined twice in two ways fails} -body {
    netlist::parse ".subckt s a b\nR1 a b 1k\n.ends\n.subckt s a b\nR1 a b 2k\n.ends"
} -returnCodes error -match glob -result {*defined twice, differently*}

# EXTRACTED NETLISTS
test flatten-extracted {an ext2spice subcircuit flattens with its own net names} -body {
    set flat [netlist::flatten [netlist::parse "[slurp flat_core.spice]\nxgm vdd 0 inp inm sum vbp vbq vqn vcp gm_core"]]
    list [llength $flat] [lindex $flat 0] [lsearch -inline $flat xgm.x3*] [lsearch -inline $flat xgm.x12*] \
        [lsearch -inline $flat xgm.x5*] [lsearch -inline $flat xgm.x34*] [lsearch -inline $flat c.xgm.c1*]
} -result {24 {.option scale=1e-6} {xgm.x3 xgm.xp_d inp xgm.xp_a xgm.xp_a sky130_fd_pr__nfet_01v8_lvt ad=2.9p pd=20.29 as=2.9p ps=20.29 w=20u l=2u} {xgm.x12 xgm.xp_a inp xgm.xp_d xgm.xp_a sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2} {xgm.x5 xgm.xp_d inp xgm.xp_a xgm.xp_a sky130_fd_pr__nfet_01v8_lvt w=20 l=2} {xgm.x34 xgm.xp_d xgm.xp_g 0 sky130_fd_pr__res_high_po_0p35 l=600} {c.xgm.c1 inp xgm.xp_d 0.31f}}

test flatten-stray-word {a word that is neither a value nor key=value fails} -body {
    netlist::flatten [netlist::parse "C5 a b 1.2f **floating"]
} -returnCodes error -match glob -result {*cannot read '\*\*floating'*}

test flatten-stray-parameter {a stray word behind the parameters of a device fails} -body {
    netlist::flatten [netlist::parse "X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 junk"]
} -returnCodes error -match glob -result {*cannot read 'junk'*}

test flatten-bad-value {a capacitor value that is no number fails} -body {
    netlist::flatten [netlist::parse "C5 a b 1.2ff"]
} -returnCodes error -match glob -result {*unknown suffix*}

test expand-aliases {every port of an expanded instance names the net it joins} -body {
    set aliases [dict get [netlist::expand [netlist::parse [slurp hierarchy.spice]]] aliases]
    lsort -stride 2 [dict get $aliases]
} -result {xtop.g gate xtop.p top xtop.q 0 xtop.x1.a top xtop.x1.b xtop.mid xtop.x1.g gate xtop.x2.a xtop.mid xtop.x2.b 0 xtop.x2.g gate}

test nets {every node once} -body {
    lsort [netlist::nets [netlist::flatten [netlist::parse [slurp hierarchy.spice]]]]
} -result {0 gate top xtop.mid xtop.x1.inner xtop.x2.inner}

# NUMBERS AND WIDTHS
test number-suffixes {scale suffixes as SPICE reads them} -body {
    lmap text {2.9p 20 20u 1.41735f 10meg 1e-6 .5k 2mil 3E2} {format %.6g [netlist::number $text]}
} -result {2.9e-12 20 2e-05 1.41735e-15 1e+07 1e-06 500 5.08e-05 300}

test number-unit {a unit behind the suffix fails} -body {
    netlist::number 20um
} -returnCodes error -match glob -result {*unknown suffix*}

test number-garbage {an expression fails} -body {
    netlist::number {{w*2}}
} -returnCodes error -match glob -result {*not a number*}

test width-forms {a suffixed width is in metres, m and mult multiply} -body {
    lmap words {{w=20 l=2} {w=20u l=2u} {w=30 m=2} {w=10 mult=3 m=2}} {format %.6f [netlist::width $words]}
} -result {20.000000 20.000000 60.000000 60.000000}

test width-scale {a bare width under another scale} -body {
    format %.6f [netlist::width {w=40 l=4} 0.5e-6]
} -result {20.000000}

test width-missing {a device without w fails} -body {
    netlist::width {l=2}
} -returnCodes error -match glob -result {*no w*}

test width-fraction {a fractional m fails} -body {
    netlist::width {w=2 m=1.5}
} -returnCodes error -match glob -result {*whole count*}

test scale-option {the scale comes from the netlist's option, else it is 1 um} -body {
    lmap flat {{{.option scale=0.5u}} {{.options reltol=1e-4}} {{r1 a b 1k}}} {format %g [netlist::scale $flat]}
} -result {5e-07 1e-06 1e-06}

test scale-conflict {two different scales fail} -body {
    netlist::scale {{.option scale=1u} {.option scale=5n}}
} -returnCodes error -match glob -result {*conflicting scale*}

# CUT
test cut-drain {a drain moves to the new net, the rest stays} -body {
    set flat [netlist::flatten [netlist::parse [slurp hierarchy.spice]]]
    set cut [netlist::cut $flat xtop.mid {{xtop.x2.xm1 1}} loop_x]
    list [lindex $cut 1] [lindex $cut 4]
} -result {{xtop.x1.xm1 top gate xtop.mid xtop.mid sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58} {xtop.x2.xm1 loop_x gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58}}

test cut-wrong-net {a terminal on another net fails} -body {
    set flat [netlist::flatten [netlist::parse [slurp hierarchy.spice]]]
    netlist::cut $flat xtop.mid {{xtop.x2.xm1 2}} loop_x
} -returnCodes error -match glob -result {*not xtop.mid*}

test cut-missing {a terminal that is not there fails} -body {
    set flat [netlist::flatten [netlist::parse [slurp hierarchy.spice]]]
    netlist::cut $flat xtop.mid {{xtop.x3.xm1 1}} loop_x
} -returnCodes error -match glob -result {*not found*}

test terminals-on-net {every gate on a net, in netlist order} -body {
    set flat [netlist::flatten [netlist::parse [slurp hierarchy.spice]]]
    netlist::terminals $flat gate *.xm1
} -result {{xtop.x1.xm1 2} {xtop.x2.xm1 2}}

cleanupTests
