# PLAN
# Device rows run left to right from a channel of vertical metal3 trunks,
# one trunk a net. Inside a row every net has one horizontal metal2 track
# that runs to its trunk. Source and drain columns, the gate strap at the
# left edge of each device and the guard ring strap at its right edge drop
# a via onto the track of their own net and cross the others. The MIM
# capacitors sit above the rows with their top plates on metal5 and their
# bottom plates on metal4.

set out [file join build layout]
file mkdir $out
drc off
snap internal
load gm_core
cellname rename [cellname list self] gm_core

set pitch(trunk) 0.8
set trunks {vdd vss inp inm sum vbp vbq vqn vcp a_p a_n d_p d_n g_p g_n s3_p s3_n p3 n3 x f1 f2 y y2 y3 p1 n1}
set channel [expr {[llength $trunks] * $pitch(trunk) + 1.0}]
set left [expr {$channel + 1.5}]

# GEOMETRY
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc trunk_x {net} {
    global trunks pitch
    set index [lsearch -exact $trunks $net]
    if {$index < 0} {
        error "layout: no trunk for net $net"
    }
    return [expr {0.5 + $index * $pitch(trunk)}]
}

# DEVICES
# The generator centres each device on its origin; FIXED_BBOX gives the
# outline that placement works with.
proc device {kind params} {
    global cache
    set key "$kind $params"
    if {![info exists cache($key)]} {
        set full [dict merge [sky130::${kind}_defaults] $params]
        set cache($key) [magic::gencell_makecell sky130::$kind {*}$full]
    }
    return $cache($key)
}

proc outline {cell} {
    lassign [cellname property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select clear
}

# VIAS
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Track on metal2 from a trunk to x2, with its via onto the trunk.
proc track {net y x2} {
    set x [trunk_x $net]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    via2 $x $y
}

# MOS ROWS
# Each entry is {name kind w l nf gate even odd bulk}: w is the finger
# width, even and odd the nets of the even and odd diffusion columns.
# Tracks are given bottom to top, and must all lie inside the diffusion of
# every device that drops a via on them.
proc mos_row {base entries nets {spacing 0.5} {isolated 0} {start {}}} {
    global left

    # outlines and row height
    set height 0
    set placed {}
    foreach entry $entries {
        lassign $entry name kind w l nf gate even odd bulk
        set params [list w $w l $l nf $nf guard 1 viagr 100 viagl 0]
        set cell [device $kind $params]
        lassign [outline $cell] width tall
        if {$tall > $height} {
            set height $tall
        }
        lappend placed [list $cell $width $tall {*}$entry]
    }
    set centre [expr {$base + $height / 2.0}]

    # tracks, centred on the row
    set count [llength $nets]
    set step 0.7
    set y0 [expr {$centre - ($count - 1) * $step / 2.0}]
    set index 0
    foreach net $nets {
        set ty($net) [expr {$y0 + $index * $step}]
        incr index
    }

    if {$start eq ""} {
        set start $left
    }
    set x [expr {$start + ($isolated ? 2.0 : 0.0)}]
    set first $x
    set lefts {}
    foreach item $placed {
        lassign $item cell width tall name kind w l nf gate even odd bulk
        set y [expr {$centre - $tall / 2.0}]
        place $cell $name $x $y
        lappend lefts $x
        set pitch [expr {($width - 1.14) / $nf}]
        set bottom [expr {$y + ($tall - $w) / 2.0}]
        set top [expr {$bottom + $w}]

        # gate pads, joined by a strap over the left guard ring
        set right [expr {$x + 0.57 + ($nf - 0.5) * $pitch + max(0.145, ($l - 0.04) / 2.0)}]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 0.395}] $right [expr {$y + 0.625}]
        rect metal1 [expr {$x - 0.15}] [expr {$y + $tall - 0.625}] $right [expr {$y + $tall - 0.395}]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 0.395}] [expr {$x + 0.15}] [expr {$y + $tall - 0.395}]
        foreach net [list $gate $even $odd $bulk] {
            if {![info exists ty($net)]} {
                error "layout: row at $base has no track for $net ($name)"
            }
        }
        if {$ty($gate) < $y + 0.8 || $ty($gate) > $y + $tall - 0.8} {
            error "layout: gate track of $name lies outside its strap"
        }
        via1 $x $ty($gate)

        # diffusion columns
        for {set column 0} {$column <= $nf} {incr column} {
            set net [expr {$column % 2 ? $odd : $even}]
            if {$ty($net) < $bottom + 0.15 || $ty($net) > $top - 0.15} {
                error "layout: track of $net lies outside the diffusion of $name"
            }
            via1 [expr {$x + 0.57 + $column * $pitch}] $ty($net)
        }

        # guard ring
        via1 [expr {$x + $width}] $ty($bulk)

        set x [expr {$x + $width + $spacing}]
    }
    set end [expr {$x - $spacing + 0.5}]
    foreach net $nets {
        track $net $ty($net) $end
    }
    return [list [expr {$base + $height}] $first [expr {$end - 0.5}] $lefts $centre]
}

# Isolated p-wells: one deep n-well around the row, and an n-well wall
# between neighbours so that every device keeps its own well.
proc isolate {row base vddy} {
    lassign $row top first last lefts
    set x1 [expr {$first - 1.8}]
    set x2 [expr {$last + 1.8}]
    set y1 [expr {$base - 1.8}]
    set y2 [expr {$top + 1.8}]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::deep_nwell_draw
    foreach x [lrange $lefts 1 end] {
        rect nwell [expr {$x - 1.5}] $y1 [expr {$x - 0.5}] $y2
    }

    # ring tap to vdd on the left side
    set xr [expr {$x1 - 0.03}]
    rect viali [expr {$xr - 0.085}] [expr {$vddy - 0.085}] [expr {$xr + 0.085}] [expr {$vddy + 0.085}]
    rect metal1 [expr {$xr - 0.13}] [expr {$vddy - 0.3}] [expr {$xr + 0.13}] [expr {$vddy + 0.3}]
    via1 $xr $vddy
    return [expr {$y2 + 0.6}]
}

# RESISTORS
# One generated array a group, strips of equal length, pads at both ends.
proc res_array {kind l nx x y} {
    set wr [expr {$kind eq "sky130_fd_pr__res_high_po_1p41" ? 1.41 : 0.35}]
    set cell [device $kind [list l $l nx $nx guard 1 viagr 100 viagl 100]]
    lassign [outline $cell] width tall
    set pads {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend pads [expr {$x + 0.565 + $wr / 2.0 + $k * ($wr + 0.48)}]
    }
    return [list $cell $width $tall $pads]
}

# Strap between two pads of one end on metal2, at height y.
proc res_link {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]
}

# Pad down to a track of the channel below, through a metal3 stub.
proc res_drop {x y ytrack} {
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    via2 $x [expr {$y - 0.4}]
    rect metal3 [expr {$x - 0.2}] [expr {$ytrack - 0.2}] [expr {$x + 0.2}] [expr {$y - 0.2}]
    via2 $x $ytrack
}

# CAPACITORS
# Units of at most 30 x 30 um over the device rows, which use metal1 and
# metal2 only. Top plates rise to metal5 lines through the middle of a row
# of units. The bottom plate of each unit is brought out on metal4 at its
# right edge, and that strip is run down (or up) into the gap between rows
# of units, where a metal4 line takes it to the trunk.
proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc trunk_up {net y layer} {
    set xt [trunk_x $net]
    if {$layer eq "metal5"} {
        via4 $xt $y
        rect metal4 [expr {$xt - 0.8}] [expr {$y - 2.6}] [expr {$xt + 0.8}] [expr {$y + 0.8}]
        via3 $xt [expr {$y - 2.2}]
    } else {
        rect metal4 [expr {$xt - 0.3}] [expr {$y - 0.5}] [expr {$xt + 0.3}] [expr {$y + 0.5}]
        via3 $xt $y
    }
}

# Each unit is {name size top bottom}. Tops take the metal5 lines listed
# in tops ({net dy} from the row base); bottoms take the gap below the row
# (the first net) or above it (a second net).
proc cap_row {units x y tops} {
    set height 30.4
    set below [expr {$y - 1.5}]
    set above [expr {$y + $height + 1.5}]
    set nets {}
    foreach unit $units {
        lassign $unit name size top bottom
        if {$bottom ni $nets} {
            lappend nets $bottom
        }
    }
    if {[llength $nets] > 2} {
        error "layout: a row of capacitors takes two bottom nets at most"
    }
    foreach {net dy} $tops {
        set ytop($net) [expr {$y + $dy}]
    }
    set xi $x
    foreach unit $units {
        lassign $unit name size top bottom
        set cell [device sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
        place $cell $name $xi $y
        set xs [expr {$xi + $size + 1.6}]
        if {$bottom eq [lindex $nets 0]} {
            rect metal4 [expr {$xs - 0.24}] [expr {$below - 0.5}] [expr {$xs + 0.24}] [expr {$y + 1.0}]
        } else {
            rect metal4 [expr {$xs - 0.24}] [expr {$y + $size}] [expr {$xs + 0.24}] [expr {$above + 0.5}]
        }
        via4 [expr {$xi + $size / 2.0 + 0.2}] $ytop($top)
        set last($top) [expr {$xi + $size / 2.0 + 0.2}]
        set strip([lsearch $nets $bottom]) $xs
        set xi [expr {$xi + $size + 3.5}]
    }

    foreach {net dy} $tops {
        rect metal5 [expr {[trunk_x $net] - 0.8}] [expr {$ytop($net) - 0.8}] [expr {$last($net) + 0.8}] [expr {$ytop($net) + 0.8}]
        trunk_up $net $ytop($net) metal5
    }
    foreach net $nets index {0 1} yl [list $below $above] {
        if {$net eq ""} {
            continue
        }
        rect metal4 [expr {[trunk_x $net] - 0.3}] [expr {$yl - 0.5}] [expr {$strip($index) + 0.24}] [expr {$yl + 0.5}]
        trunk_up $net $yl metal4
    }
    return [expr {$y + $height}]
}

# ROWS
# Resistor ends drop to a channel of four tracks at the bottom.
set ychannel {d_p 0.6 d_n 1.3 g_p 2.0 g_n 2.7}
foreach {net y} $ychannel {
    set ydrop($net) $y
}
set base 4.0

# R, four units between the follower sources, with end dummies
lassign [res_array sky130_fd_pr__res_high_po_1p41 20.5 6 $left $base] cell width tall pads
place $cell rarray $left $base
set ylow [expr {$base + 1.65}]
set yhigh [expr {$base + $tall - 1.65}]
set rtrack {a_p 0.95 a_n 1.65 vss 2.35}
foreach {net dy} $rtrack {
    set rt($net) [expr {$base + $dy}]
}
rect metal1 [lindex $pads 1] [expr {$yhigh - 0.8}] [lindex $pads 2] [expr {$yhigh + 0.8}]
rect metal1 [lindex $pads 2] [expr {$ylow - 0.8}] [lindex $pads 3] [expr {$ylow + 0.8}]
rect metal1 [lindex $pads 3] [expr {$yhigh - 0.8}] [lindex $pads 4] [expr {$yhigh + 0.8}]
via1 [lindex $pads 1] $rt(a_p)
via1 [lindex $pads 4] $rt(a_n)
foreach k {0 5} {
    via1 [lindex $pads $k] $rt(vss)
    rect metal1 [expr {[lindex $pads $k] - 0.3}] $ylow [expr {[lindex $pads $k] + 0.3}] $yhigh
}
via1 $left $rt(vss)
via1 [expr {$left + $width}] $rt(vss)
set rend [expr {$left + $width + 1.0}]
foreach {net dy} $rtrack {
    track $net $rt($net) $rend
}

# Rbat of P and N, ten units each, interleaved P N P N with end dummies
set xbat [expr {$rend + 2.0}]
lassign [res_array sky130_fd_pr__res_high_po_0p35 60 22 $xbat $base] cell width tall pads
place $cell rbat $xbat $base
set ylow1 [expr {$base + 1.15}]
set ylow2 [expr {$base + 2.15}]
set yhigh1 [expr {$base + $tall - 1.15}]
set yhigh2 [expr {$base + $tall - 2.15}]
foreach {cell start} {p 1 n 2} {
    set ylow [expr {$cell eq "p" ? $ylow1 : $ylow2}]
    set yhigh [expr {$cell eq "p" ? $yhigh1 : $yhigh2}]
    for {set unit 1} {$unit < 10} {incr unit} {
        set k [expr {$start + 2 * ($unit - 1)}]
        set y [expr {$unit % 2 ? $yhigh : $ylow}]
        res_link [lindex $pads $k] [lindex $pads [expr {$k + 2}]] $y
    }
    res_drop [lindex $pads $start] [expr {$base + 1.15}] $ydrop(d_$cell)
    res_drop [lindex $pads [expr {$start + 18}]] [expr {$base + 1.15}] $ydrop(g_$cell)
}
foreach k {0 21} {
    rect metal1 [expr {[lindex $pads $k] - 0.125}] [expr {$base + 0.6}] [expr {[lindex $pads $k] + 0.125}] [expr {$base + $tall - 0.6}]
}
rect metal1 [lindex $pads 21] [expr {$base + 2.19}] [expr {$xbat + $width}] [expr {$base + 2.51}]
set batend [expr {$xbat + $width + 1.0}]
foreach {net y} $ychannel {
    track $net $y $batend
}

# Dummy strips and the guard ring go to vss on the left side only, where
# the vss track of R passes.
rect metal2 $rend [expr {$rt(vss) - 0.16}] [expr {$xbat + 0.2}] [expr {$rt(vss) + 0.16}]
via1 $xbat $rt(vss)
rect metal1 $xbat [expr {$rt(vss) - 0.16}] [lindex $pads 0] [expr {$rt(vss) + 0.16}]
set battop [expr {$base + $tall}]

# NMOS flip mirror of P with its cascodes, right of the resistors. Their
# tracks cross the resistor bodies between the pad rows.
set xright [expr {$batend + 2.0}]
set row [mos_row 9.0 {
    {dm11 sky130_fd_pr__nfet_01v8 8 4 1 vss vss vss vss}
    {mnfi_a sky130_fd_pr__nfet_01v8 8 4 2 y2 vss y2 vss}
    {mnfo_a sky130_fd_pr__nfet_01v8 8 4 2 y2 vss y3 vss}
    {mnfo_b sky130_fd_pr__nfet_01v8 8 4 2 y2 vss y3 vss}
    {mnfi_b sky130_fd_pr__nfet_01v8 8 4 2 y2 vss y2 vss}
    {dm12 sky130_fd_pr__nfet_01v8 8 4 1 vss vss vss vss}
    {mnci_a sky130_fd_pr__nfet_01v8_lvt 10 1 2 y y2 y vss}
    {mnco_a sky130_fd_pr__nfet_01v8_lvt 10 1 2 y y3 sum vss}
    {mnco_b sky130_fd_pr__nfet_01v8_lvt 10 1 2 y y3 sum vss}
    {mnci_b sky130_fd_pr__nfet_01v8_lvt 10 1 2 y y2 y vss}
} {y2 vss y3 y sum} 0.5 0 $xright]
set base [expr {[lindex $row 0] + 3.0}]

# Follower current sources If and the IB2 copies
set row [mos_row $base {
    {m11fp_a sky130_fd_pr__pfet_01v8 8 4 5 vbp vdd d_p vdd}
    {m11fn_a sky130_fd_pr__pfet_01v8 8 4 5 vbp vdd d_n vdd}
    {m11fn_b sky130_fd_pr__pfet_01v8 8 4 5 vbp vdd d_n vdd}
    {m11fp_b sky130_fd_pr__pfet_01v8 8 4 5 vbp vdd d_p vdd}
    {m11bp sky130_fd_pr__pfet_01v8 8 4 2 vbq vdd d_p vdd}
    {m11bn sky130_fd_pr__pfet_01v8 8 4 2 vbq vdd d_n vdd}
} {vbp d_p vdd d_n vbq} 0.5 0 $xright]
set base [expr {[lindex $row 0] + 3.0}]

# M1 of P with its copy, and both M12
set row [mos_row $base {
    {dm1 sky130_fd_pr__nfet_01v8_lvt 20 4 1 vss vss vss vss}
    {m1p_a sky130_fd_pr__nfet_01v8_lvt 20 4 3 g_p vss a_p vss}
    {mp1_a sky130_fd_pr__nfet_01v8_lvt 20 3.89 3 g_p vss p1 vss}
    {mp1_b sky130_fd_pr__nfet_01v8_lvt 20 3.89 3 g_p vss p1 vss}
    {m1p_b sky130_fd_pr__nfet_01v8_lvt 20 4 3 g_p vss a_p vss}
    {dm2 sky130_fd_pr__nfet_01v8_lvt 20 4 1 vss vss vss vss}
    {m12p sky130_fd_pr__nfet_01v8 4 8 1 vqn vss g_p vss}
    {m12n sky130_fd_pr__nfet_01v8 4 8 1 vqn vss g_n vss}
} {a_p p1 vqn g_p vss g_n} 0.5 0 $xright]
if {[lindex $row 0] > $battop - 3.5} {
    error "layout: the rows beside the resistors reach their upper pads"
}
set base [expr {$battop + 3.0}]

# M1 of N with its copy
set row [mos_row $base {
    {dm3 sky130_fd_pr__nfet_01v8_lvt 20 4 1 vss vss vss vss}
    {m1n_a sky130_fd_pr__nfet_01v8_lvt 20 4 3 g_n vss a_n vss}
    {mn1_a sky130_fd_pr__nfet_01v8_lvt 20 3.89 3 g_n vss n1 vss}
    {mn1_b sky130_fd_pr__nfet_01v8_lvt 20 3.89 3 g_n vss n1 vss}
    {m1n_b sky130_fd_pr__nfet_01v8_lvt 20 4 3 g_n vss a_n vss}
    {dm4 sky130_fd_pr__nfet_01v8_lvt 20 4 1 vss vss vss vss}
} {g_n vss a_n n1}]
set capbase $base
set base [expr {[lindex $row 0] + 3.0}]

# Followers and the copy cascodes, each half in its own p-well
set row [mos_row $base {
    {m2p_a sky130_fd_pr__nfet_01v8_lvt 20 2 3 inp a_p d_p a_p}
    {m2n_a sky130_fd_pr__nfet_01v8_lvt 20 2 3 inm a_n d_n a_n}
    {m2n_b sky130_fd_pr__nfet_01v8_lvt 20 2 3 inm a_n d_n a_n}
    {m2p_b sky130_fd_pr__nfet_01v8_lvt 20 2 3 inp a_p d_p a_p}
    {mp1c_a sky130_fd_pr__nfet_01v8_lvt 20 2 9 inp p1 x p1}
    {mn1c_a sky130_fd_pr__nfet_01v8_lvt 20 2 9 inm n1 sum n1}
    {mn1c_b sky130_fd_pr__nfet_01v8_lvt 20 2 9 inm n1 sum n1}
    {mp1c_b sky130_fd_pr__nfet_01v8_lvt 20 2 9 inp p1 x p1}
} {inp d_p a_p p1 x vdd sum n1 a_n d_n inm} 2.0 1]
set base [isolate $row $base [lindex $row 4]]


# Source devices M3 of P with their copies, then their cascodes
set row [mos_row $base {
    {dm5 sky130_fd_pr__pfet_01v8 21.43 0.18 1 vdd vdd vdd vdd}
    {m3p_a sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_p vdd s3_p vdd}
    {mp3_a sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_p vdd p3 vdd}
    {mp3_m sky130_fd_pr__pfet_01v8 21.43 0.18 1 d_p vdd p3 vdd}
    {mp3_b sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_p vdd p3 vdd}
    {m3p_b sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_p vdd s3_p vdd}
    {dm6 sky130_fd_pr__pfet_01v8 21.43 0.18 1 vdd vdd vdd vdd}
    {m3cp_a sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp s3_p a_p vdd}
    {mp3c_a sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp p3 y vdd}
    {mp3c_b sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp p3 y vdd}
    {m3cp_b sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp s3_p a_p vdd}
} {d_p vdd s3_p p3 vcp a_p y}]
set base [expr {[lindex $row 0] + 2.0}]

# M3 of N with its direct copies
set row [mos_row $base {
    {dm7 sky130_fd_pr__pfet_01v8 21.43 0.18 1 vdd vdd vdd vdd}
    {m3n_a sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_n vdd s3_n vdd}
    {mn3_a sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_n vdd n3 vdd}
    {mn3_m sky130_fd_pr__pfet_01v8 21.43 0.18 1 d_n vdd n3 vdd}
    {mn3_b sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_n vdd n3 vdd}
    {m3n_b sky130_fd_pr__pfet_01v8 21.43 0.18 28 d_n vdd s3_n vdd}
    {dm8 sky130_fd_pr__pfet_01v8 21.43 0.18 1 vdd vdd vdd vdd}
    {m3cn_a sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp s3_n a_n vdd}
    {mn3c_a sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp n3 sum vdd}
    {mn3c_b sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp n3 sum vdd}
    {m3cn_b sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp s3_n a_n vdd}
} {d_n vdd s3_n n3 vcp a_n sum}]
set base [expr {[lindex $row 0] + 2.0}]

# PMOS flip mirror of P
set row [mos_row $base {
    {dm9 sky130_fd_pr__pfet_01v8 21.43 0.18 1 vdd vdd vdd vdd}
    {mfi_a sky130_fd_pr__pfet_01v8 21.43 0.18 28 x vdd f1 vdd}
    {mfo_a sky130_fd_pr__pfet_01v8 21.43 0.18 28 x vdd f2 vdd}
    {mfo_b sky130_fd_pr__pfet_01v8 21.43 0.18 28 x vdd f2 vdd}
    {mfi_b sky130_fd_pr__pfet_01v8 21.43 0.18 28 x vdd f1 vdd}
    {dm10 sky130_fd_pr__pfet_01v8 21.43 0.18 1 vdd vdd vdd vdd}
    {mfic_a sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp f1 x vdd}
    {mfoc_a sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp f2 sum vdd}
    {mfoc_b sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp f2 sum vdd}
    {mfic_b sky130_fd_pr__pfet_01v8 21.43 0.5 7 vcp f1 x vdd}
} {x vdd f1 f2 vcp sum}]
set base [expr {[lindex $row 0] + 2.0}]

set top [expr {[lindex $row 0] + 1.0}]

# Capacitors over the rows: Cbat of N over M1 of N and the followers, Cbat
# and Cc of P with Cc of N over the source rows.
set ycap [expr {$capbase + 1.0}]
cap_row {
    {cbatn1 30 d_n g_n} {cbatn2 30 d_n g_n} {cbatn3 30 d_n g_n} {cbatn4 30 d_n g_n}
} [expr {$left + 1.0}] $ycap {d_n 15.2}
set ycap [expr {$ycap + 30.4 + 3.0}]
cap_row {
    {cbatp1 30 d_p g_p} {cbatp2 30 d_p g_p} {cbatp3 30 d_p g_p}
} [expr {$left + 1.0}] $ycap {d_p 15.2}
set ycap [expr {$ycap + 30.4 + 3.0}]
cap_row {
    {cbatp4 30 d_p g_p} {ccp 20 d_p vdd} {ccn 20 d_n vdd}
} [expr {$left + 1.0}] $ycap {d_p 6.0 d_n 12.0}
set ycap [expr {$ycap + 30.4 + 2.0}]
if {$ycap > $top} {
    set top $ycap
}

# TRUNKS AND PORTS
foreach net $trunks {
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] [expr {$top + 1.0}]
}
foreach net {vdd vss inp inm sum vbp vbq vqn vcp} {
    set x [trunk_x $net]
    box [um [expr {$x - 0.25}]] [um $top] [um [expr {$x + 0.25}]] [um [expr {$top + 1.0}]]
    label $net n metal3
    port make
}

# Inner nets carry their schematic names, so that benches and the loop
# helper find them in the extracted netlist.
foreach {net name} {
    a_p a_p a_n a_n d_p d_p d_n d_n g_p g_p g_n g_n
    s3_p xp/s3 s3_n xn/s3 p3 xcopy/p3 n3 xcopy/n3 x xcopy/x f1 xcopy/f1
    f2 xcopy/f2 y xcopy/y y2 xcopy/y2 y3 xcopy/y3 p1 xcopy/p1 n1 xcopy/n1
} {
    set x [trunk_x $net]
    box [um [expr {$x - 0.25}]] [um [expr {$top - 1.0}]] [um [expr {$x + 0.25}]] [um $top]
    label $name n metal3
}
select top cell
lassign [box values] x1 y1 x2 y2
select clear
puts "layout: [format %.1f [expr {($x2 - $x1) * 0.005}]] x [format %.1f [expr {($y2 - $y1) * 0.005}]] um"

gds write [file join $out gm_core.gds]
quit -noprompt
