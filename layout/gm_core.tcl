# PLAN
# A channel of vertical metal3 trunks, one trunk a net shared between rows,
# splits the core in two columns. Rows left of it run their metal2 tracks
# right to the channel, rows right of it run them left. Every matched group
# is one strip of unit fingers at one pitch inside one guard ring, with end
# dummies in the strip. The MIM units sit over the range switches, R, Rbat,
# M12, the inverters and the LVT copy cascodes, never over matched rows.

set out [file join build layout]
file mkdir $out
drc off
snap internal
load gm_core
cellname rename [cellname list self] gm_core

# SIZES
# Schematic w (all fingers of one instance), l and nf. Copies and cascodes
# are split into halves A and B in the schematic, each of these sizes.
array set size {
    m2      {60 2 3}
    m1      {60 4 3}
    m1copy  {60 3.905 3}
    m1casc  {300 2 15}
    m3      {600.04 0.18 28}
    m3trim  {21.43 0.18 1}
    mflip   {600.04 0.25 28}
    m3casc  {150.01 0.5 7}
    m11f    {40 4 5}
    m11b    {16 4 2}
    m12     {8 16 1}
    mnf     {16 4 2}
    mnc     {20 1 2}
    switch  {40 0.15 4}
    invhn   {1 0.15 1}
    invhp   {2 0.15 1}
    invn    {2 0.15 1}
    invp    {4 0.15 1}
}
set runit 9.65
set rsense 9.475
set rbat 60
set cbat 30
set cc 20

proc finger {role} {
    global size
    lassign $size($role) w l nf
    return [list [expr {$w / $nf}] $l]
}

set nch sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pch sky130_fd_pr__pfet_01v8

set pitch(trunk) 0.8
set trunks {
    a_p a_n inp inm x vcp
    hi lo f_p f_n vdd d_n d_p sum y p1 n1 vss g_n
    vqn vbp g_p vbq hi_on lo_off hib
}
set entries {}
set column(left) 92.0
set channel [expr {$column(left) + 1.5}]
set column(right) [expr {$channel + [llength $trunks] * $pitch(trunk) + 1.5}]

# GEOMETRY
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc trunk_x {net} {
    global trunks pitch channel
    set index [lsearch -exact $trunks $net]
    if {$index < 0} {
        error "layout: no trunk for net $net"
    }
    return [expr {$channel + 0.5 + $index * $pitch(trunk)}]
}

proc has_trunk {net} {
    global trunks
    return [expr {[lsearch -exact $trunks $net] >= 0}]
}

# DEVICES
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

# Lower left corner of the outline at x y.
proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select clear
}

# The generator centres a device on its origin.
proc place_origin {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

set serial 0
proc instance {} {
    global serial
    incr serial
    return "u$serial"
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

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Metal2 track at y through x1 and x2, run on to the trunk of its net.
proc track {net y x1 x2} {
    global channel entries
    if {[has_trunk $net]} {
        set xt [trunk_x $net]
        set from [expr {$x1 < $channel ? "left" : "right"}]
        foreach {other side yo xo} $entries {
            if {$side ne $from && abs($yo - $y) < 0.5 && (($from eq "left" && $xo < $xt + 0.5) || ($from eq "right" && $xo > $xt - 0.5))} {
                puts "layout: track of $net at $y meets the track of $other in the channel"
            }
        }
        lappend entries $net $from $y $xt
        set x1 [expr {min($x1, $xt - 0.2)}]
        set x2 [expr {max($x2, $xt + 0.2)}]
        via2 $xt $y
    }
    rect metal2 [expr {$x1 - 0.3}] [expr {$y - 0.16}] [expr {$x2 + 0.3}] [expr {$y + 0.16}]
}

# Ring of tap around a group, with metal1 on the sides named in sides.
proc ring {kind x1 y1 x2 y2 sides} {
    if {$kind eq "n"} {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $params [list full_metal 1 \
        viagl [expr {"left" in $sides ? 100 : 0}] viagr [expr {"right" in $sides ? 100 : 0}] \
        viagt 0 viagb 0]]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    box [um $xc] [um $yc] [um $xc] [um $yc]
    tech unlock *
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    tech revert
}

# GROUPED ROWS
# A row is a list of islands, each a list of strips that share their end
# columns, so every finger of an island sits at one pitch. A strip is
# {role kind l columns gates} with one net a column and one a finger; a gate
# of "-" ties a dummy at an island end to its outer column. Column nets get
# metal2 tracks across the diffusion (or above it, for devices drawn with
# no top contact), gate nets get tracks above and below the pads, and nets
# with more than one track are joined at the end away from the channel.
proc half {l nf} {
    set he [expr {$nf > 1 ? max($l, 0.185) / 2.0 : $l / 2.0}]
    return [expr {ceil($he * 200.0 - 1e-6) / 200.0}]
}

proc group_row {x0 yc trunkside kind rail islands {options {}}} {
    global track_at space_at
    set gap 1.2
    set topc [expr {[dict exists $options topc] ? [dict get $options topc] : 1}]

    # finger geometry and placement, left to right
    set strips {}
    set x [expr {$x0 + 1.5}]
    set wmax 0
    foreach island $islands {
        if {[lindex $island 0] eq "space"} {
            set space_at $x
            set x [expr {$x + [lindex $island 1] + $gap}]
            continue
        }
        set first 1
        foreach strip $island {
            lassign $strip role type l columns gates
            set nf [expr {[llength $columns] - 1}]
            if {[llength $gates] != $nf} {
                error "layout: strip $role has [llength $gates] gates for $nf fingers"
            }
            lassign [finger $role] wf
            set he [half $l $nf]
            set dx [expr {2.0 * $he + 0.29}]
            if {$first} {
                set col0 [expr {$x + 0.145}]
            } else {
                set col0 $lastcol
                if {[lindex $columns 0] ne $lastnet} {
                    error "layout: strip $role does not share its first column"
                }
            }
            set xo [expr {$col0 + $nf * $dx / 2.0}]
            set gpc [expr {$type eq "sky130_fd_pr__pfet_01v8" ? 0.32 : 0.275}]
            set dc [expr {$topc ? 0.0 : ($gpc + 0.035) / 2.0}]
            set cell [device $type [list w $wf l $l nf $nf guard 0 topc $topc]]
            place_origin $cell [instance] $xo [expr {$yc - $dc}]
            lappend strips [list $role $type $l $columns $gates $wf $dx $col0 $gpc]
            if {$wf > $wmax} {
                set wmax $wf
            }
            set lastcol [expr {$col0 + $nf * $dx}]
            set lastnet [lindex $columns end]
            set first 0
        }
        set x [expr {$lastcol + 0.145 + $gap}]
    }
    set xend [expr {$x - $gap}]

    # column tracks, in order of first use
    set nets [list $rail]
    set gnets {}
    foreach strip $strips {
        lassign $strip role type l columns gates
        foreach net $columns {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
        foreach net $gates {
            if {$net ne "-" && $net ni $gnets} {
                lappend gnets $net
            }
        }
    }
    set step 0.7
    if {$topc} {
        set y0 [expr {$yc - ([llength $nets] - 1) * $step / 2.0}]
    } else {
        set y0 [expr {$yc + $wmax / 2.0 + 0.9}]
    }
    foreach net $nets {
        set ty($net) $y0
        set y0 [expr {$y0 + $step}]
    }

    # pads: which gate nets need a track on each side
    set padtop [expr {$yc + $wmax / 2.0 + 0.32}]
    set padbot [expr {$yc - $wmax / 2.0 - 0.32}]
    foreach net $gnets {
        set need($net,top) 0
        set need($net,bottom) 0
    }
    foreach strip $strips {
        lassign $strip role type l columns gates wf dx col0
        set nf [llength $gates]
        for {set i 0} {$i < $nf} {incr i} {
            set net [lindex $gates $i]
            if {$net eq "-"} {
                continue
            }
            foreach side {top bottom} {
                if {[has_pad $l $nf $i $side $topc]} {
                    set need($net,$side) 1
                }
            }
        }
    }
    set k 0
    set ytop [expr {$topc ? $padtop + 0.75 : $ty([lindex $nets end]) + 0.8}]
    set ybot [expr {$padbot - 0.75}]
    foreach net $gnets {
        if {$need($net,top)} {
            set gy($net,top) $ytop
            set ytop [expr {$ytop + $step}]
        }
        if {$need($net,bottom)} {
            set gy($net,bottom) $ybot
            set ybot [expr {$ybot - $step}]
        }
    }

    # points that each track must reach
    foreach net [concat $nets $gnets] {
        set reach($net) {}
    }

    foreach strip $strips {
        lassign $strip role type l columns gates wf dx col0 gpc
        set nf [llength $gates]
        set bottom [expr {$yc - $wf / 2.0}]
        set top [expr {$yc + $wf / 2.0}]

        # source and drain columns
        for {set c 0} {$c <= $nf} {incr c} {
            set net [lindex $columns $c]
            set xc [expr {$col0 + $c * $dx}]
            set y $ty($net)
            if {$y > $top - 0.2} {
                if {$topc} {
                    error "layout: track of $net lies above the diffusion of $role"
                }
                rect metal1 [expr {$xc - 0.115}] [expr {$top - 0.3}] [expr {$xc + 0.115}] $y
            } elseif {$y < $bottom + 0.2} {
                error "layout: track of $net lies below the diffusion of $role"
            }
            via1 $xc $y
            lappend reach($net) $xc
        }

        # gate pads, strapped on each side over the fingers of one net
        foreach side {top bottom} {
            set yp [expr {$side eq "top" ? $yc + $wf / 2.0 + $gpc : $yc - $wf / 2.0 - $gpc}]
            set ph [expr {max($l / 2.0 - 0.02, 0.145)}]
            set runs {}
            for {set i 0} {$i < $nf} {incr i} {
                if {![has_pad $l $nf $i $side $topc]} {
                    continue
                }
                set net [lindex $gates $i]
                set xf [expr {$col0 + ($i + 0.5) * $dx}]
                if {$net eq "-"} {
                    # dummy: its outer column reaches over to the pad
                    set xcol [expr {$i == 0 ? $col0 : $col0 + $nf * $dx}]
                    set yd [expr {$side eq "top" ? $top - 0.3 : $bottom + 0.3}]
                    rect metal1 [expr {$xcol - 0.115}] $yd [expr {$xcol + 0.115}] [expr {$yp + ($side eq "top" ? 0.115 : -0.115)}]
                    rect metal1 [expr {$xcol - 0.115}] [expr {$yp - 0.115}] $xf [expr {$yp + 0.115}]
                    continue
                }
                dict lappend runs $net $xf
            }
            dict for {net xs} $runs {
                set xa [expr {[lindex $xs 0] - $ph}]
                set xb [expr {[lindex $xs end] + $ph}]
                rect metal1 $xa [expr {$yp - 0.115}] $xb [expr {$yp + 0.115}]
                set xr [lindex $xs 0]
                set yg $gy($net,$side)
                rect metal1 [expr {$xr - 0.13}] $yp [expr {$xr + 0.13}] $yg
                via1 $xr $yg
                lappend reach($net) $xr
            }
        }
    }

    # far end: joins of nets with more than one track
    set joins {}
    foreach net $gnets {
        set ys {}
        foreach side {top bottom} {
            if {[info exists gy($net,$side)]} {
                lappend ys $gy($net,$side)
            }
        }
        if {[info exists ty($net)]} {
            lappend ys $ty($net)
        }
        if {[llength $ys] > 1 && ![has_trunk $net]} {
            lappend joins $net $ys
        }
    }
    set count [expr {[llength $joins] / 2}]
    if {$trunkside eq "right"} {
        set xj [expr {$x0 + 1.0}]
        if {$count > 0} {
            error "layout: a row with its trunks to the right has no room for joins"
        }
    } else {
        set xj [expr {$xend + 0.6}]
    }
    foreach {net ys} $joins {
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        rect metal1 [expr {$xj - 0.13}] $ya [expr {$xj + 0.13}] $yb
        foreach y $ys {
            via1 $xj $y
        }
        lappend reach($net) $xj
        set xj [expr {$xj + 0.7}]
    }
    set xend [expr {max($xend, $xj - 0.7)}]

    # ring, with the rail tied where its track crosses the near side
    set x1 [expr {$x0 + 0.3}]
    set x2 [expr {$xend + 1.2}]
    set y1 [expr {min($ybot + 0.4, $padbot - 0.6)}]
    set y2 [expr {max($ytop - 0.4, $padtop + 0.6)}]
    if {[dict exists $options span]} {
        lassign [dict get $options span] ylo yhi
        set y1 [expr {min($y1, $ylo)}]
        set y2 [expr {max($y2, $yhi)}]
    }
    ring $kind $x1 $y1 $x2 $y2 [list $trunkside]
    set xs [expr {$trunkside eq "right" ? $x2 : $x1}]
    via1 $xs $ty($rail)
    lappend reach($rail) $xs

    # tracks
    foreach net $nets {
        set xs $reach($net)
        track $net $ty($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set track_at($net) [list [tcl::mathfunc::min {*}$xs] $ty($net)]
    }
    foreach net $gnets {
        foreach side {top bottom} {
            if {[info exists gy($net,$side)]} {
                set xs $reach($net)
                track $net $gy($net,$side) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            }
        }
    }
    return [list $x1 [expr {$y1 - 0.3}] $x2 [expr {$y2 + 0.3}] [array get ty]]
}

# Interleaved contacts below l 0.26: even fingers on the bottom, odd on top.
proc has_pad {l nf i side topc} {
    if {$side eq "top" && !$topc} {
        return 0
    }
    if {$nf > 1 && $l < 0.26} {
        return [expr {($i % 2 == 1) == ($side eq "top")}]
    }
    return 1
}

# Columns of pairs of fingers that share a drain, between rail columns.
proc pairs {rail drains} {
    set columns [list $rail]
    foreach drain $drains {
        lappend columns $drain $rail
    }
    return $columns
}

# Pair sequence A B B A over count pairs.
proc abba {a b count} {
    set seq {}
    for {set j 0} {$j < $count} {incr j} {
        lappend seq [expr {$j % 4 == 0 || $j % 4 == 3 ? $a : $b}]
    }
    return $seq
}

proc repeat {net count} {
    return [lrepeat $count $net]
}

# The copy of M3 has one unit more than M3, so its strip holds an odd
# number of fingers and one drain column cannot be shared. That column sits
# at the left end, behind a dummy shorted onto it, and one pair is swapped
# so that both devices keep the strip's centre as their centroid.
proc m3_strip {rail cell copy gate} {
    global size
    set units [expr {2 * [lindex $size(m3) 2]}]
    set seq [abba $cell $copy $units]
    lset seq 1 $cell
    lset seq 8 $copy
    set columns [concat [list $copy $copy] [pairs $rail $seq] [list $rail]]
    set sum(cell) 0
    set sum(copy) 1
    foreach drain $seq j [lseq 1 [llength $seq]] {
        set key [expr {$drain eq $cell ? "cell" : "copy"}]
        incr sum($key) [expr {4 * $j + 1}]
    }
    if {$sum(cell) * ($units + 1) != $sum(copy) * $units} {
        error "layout: the M3 strip is not common-centroid"
    }
    set gates [concat - [repeat $gate [expr {2 * $units + 1}]] -]
    return [list m3 sky130_fd_pr__pfet_01v8 [lindex $size(m3) 1] $columns $gates]
}

proc lseq {from to} {
    set out {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend out $i
    }
    return $out
}

# ISOLATED ROWS
# Followers and the LVT copy cascodes, each half with the generator's own
# ring tapping its p-well. Each entry is {name kind role gate even odd bulk}.
# The gate strap runs over the left side of the ring; the ring taps the bulk
# track from its right side. Tracks run right to the channel.
proc mos_row {base entries nets start} {
    set height 0
    set placed {}
    foreach entry $entries {
        lassign $entry name kind role gate even odd bulk
        global size
        lassign $size($role) wt l nf
        set w [expr {$wt / $nf}]
        set cell [device $kind [list w $w l $l nf $nf guard 1 viagr 100 viagl 0]]
        lassign [outline $cell] width tall
        set height [expr {max($height, $tall)}]
        lappend placed [list $cell $width $tall $name $w $l $nf $gate $even $odd $bulk]
    }
    set centre [expr {$base + $height / 2.0}]
    set step 0.7
    set y0 [expr {$centre - ([llength $nets] - 1) * $step / 2.0}]
    foreach net $nets {
        set ty($net) $y0
        set y0 [expr {$y0 + $step}]
    }

    set x [expr {$start + 2.0}]
    set first $x
    set lefts {}
    foreach item $placed {
        lassign $item cell width tall name w l nf gate even odd bulk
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
        via1 $x $ty($gate)

        # diffusion columns
        for {set column 0} {$column <= $nf} {incr column} {
            set net [expr {$column % 2 ? $odd : $even}]
            if {$ty($net) < $bottom + 0.15 || $ty($net) > $top - 0.15} {
                error "layout: track of $net lies outside the diffusion of $name"
            }
            via1 [expr {$x + 0.57 + $column * $pitch}] $ty($net)
        }

        # p-well tap
        via1 [expr {$x + $width}] $ty($bulk)
        set x [expr {$x + $width + 2.0}]
    }
    set end [expr {$x - 2.0}]
    foreach net $nets {
        track $net $ty($net) [expr {$first - 0.5}] [expr {$end + 0.5}]
    }
    return [list [expr {$base + $height}] $first $end $lefts $base $ty(vdd)]
}

# One deep n-well around the rows, with n-well walls between halves and
# between rows, so that every half keeps a p-well of its own. The ring is
# tied to vdd on its right side.
proc isolate {rows} {
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach row $rows {
        lassign $row top first last lefts base
        set x1 [expr {min($x1, $first - 1.8)}]
        set x2 [expr {max($x2, $last + 1.8)}]
        set y1 [expr {min($y1, $base - 1.8)}]
        set y2 [expr {max($y2, $top + 1.8)}]
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::deep_nwell_draw
    set previous {}
    foreach row $rows {
        lassign $row top first last lefts base
        foreach x [lrange $lefts 1 end] {
            rect nwell [expr {$x - 1.5}] [expr {$base - 1.0}] [expr {$x - 0.5}] [expr {$top + 1.0}]
        }
        if {$previous ne ""} {
            rect nwell $x1 [expr {$previous + 0.5}] $x2 [expr {$base - 0.5}]
        }
        set previous $top
    }
    lassign [lindex $rows 0] top first last lefts base vddy
    set xr [expr {$x2 + 0.03}]
    rect viali [expr {$xr - 0.085}] [expr {$vddy - 0.085}] [expr {$xr + 0.085}] [expr {$vddy + 0.085}]
    rect metal1 [expr {$xr - 0.13}] [expr {$vddy - 0.3}] [expr {$xr + 0.13}] [expr {$vddy + 0.3}]
    via1 $xr $vddy
    return [list $x1 $y1 $x2 $y2]
}

# CAPACITORS
# Units of at most 30 x 30 um. Top plates rise to metal5 lines through the
# middle of a row of units. The bottom plate of each unit is brought out on
# metal4 at its right edge and run into the gap below the row (first net)
# or above it (second net), where a metal4 line takes it to the trunk.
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
        set xv [expr {$xi + $size / 2.0 + 0.2}]
        via4 $xv $ytop($top)
        lappend reach($top) $xv
        lappend strip([lsearch $nets $bottom]) $xs
        set xi [expr {$xi + $size + 3.5}]
    }

    foreach {net dy} $tops {
        set xs [concat $reach($net) [trunk_x $net]]
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$ytop($net) - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$ytop($net) + 0.8}]
        trunk_up $net $ytop($net) metal5
    }
    foreach net $nets index {0 1} yl [list $below $above] {
        if {$net eq ""} {
            continue
        }
        set xs [concat $strip($index) [trunk_x $net]]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yl - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yl + 0.5}]
        trunk_up $net $yl metal4
    }
    return [expr {$y + $height}]
}

# LEFT COLUMN
# Range switches of P and N with R between them, one ring. Sense (a) and
# force (f) strips are apart, and each reaches the tap on a strap of its own.
set xl 1.0
set switch {switch sky130_fd_pr__nfet_01v8 0.15}
set lo4 [repeat lo 4]
set hi4 [repeat hi 4]
set row [group_row $xl 8.0 right p vss [list \
    [list [concat $switch [list {a_p ep_a a_p ep_a a_p sp_a a_p sp_a a_p} [concat $lo4 $hi4]]]] \
    [list [concat $switch [list {f_p ep_f f_p ep_f f_p sp_f f_p sp_f f_p} [concat $lo4 $hi4]]]] \
    {space 19.4} \
    [list [concat $switch [list {f_n sn_f f_n sn_f f_n en_f f_n en_f f_n} [concat $hi4 $lo4]]]] \
    [list [concat $switch [list {a_n sn_a a_n sn_a a_n en_a a_n en_a a_n} [concat $hi4 $lo4]]]] \
] [list span [list [expr {8.0 - $runit / 2.0 - 2.7}] [expr {8.0 + $runit / 2.0 + 2.7}]]]]
set rty [lindex $row 4]
array set rt $rty
set switchtop [lindex $row 3]

# R: eight units and two dummies at one pitch, sense units at the centre
set rpitch 1.89
set x0 [expr {$space_at + 0.25 + 0.705}]
foreach k {0 1 2 3 4 5 6 7 8 9} {
    set xr($k) [expr {$x0 + $k * $rpitch}]
    set lr($k) [expr {$k == 4 || $k == 5 ? $rsense : $runit}]
}
foreach {first count l} [list 0 4 $runit 4 2 $rsense 6 4 $runit] {
    set cell [device sky130_fd_pr__res_high_po_1p41 [list l $l nx $count guard 0]]
    set xc [expr {($xr($first) + $xr([expr {$first + $count - 1}])) / 2.0}]
    place_origin $cell [instance] $xc 8.0
}
proc pad_y {k end} {
    global lr
    set half [expr {$lr($k) / 2.0}]
    return [expr {$end eq "top" ? 8.0 + $half + 1.0 : 8.0 - $half - 1.0}]
}
foreach {a b end} {1 2 top 2 3 bottom 3 4 top 4 5 bottom 5 6 top 6 7 bottom 7 8 top} {
    set half [expr {min($lr($a), $lr($b)) / 2.0}]
    if {$end eq "top"} {
        rect metal1 $xr($a) [expr {8.0 + $half + 0.3}] $xr($b) [expr {8.0 + $half + 1.7}]
    } else {
        rect metal1 $xr($a) [expr {8.0 - $half - 1.7}] $xr($b) [expr {8.0 - $half - 0.3}]
    }
}
lassign $track_at(vss) xv
rect metal2 [expr {$xr(0) - 0.3}] [expr {$rt(vss) - 0.16}] $xv [expr {$rt(vss) + 0.16}]
foreach k {0 9} {
    rect metal1 [expr {$xr($k) - 0.13}] [pad_y $k bottom] [expr {$xr($k) + 0.13}] [pad_y $k top]
    via1 $xr($k) $rt(vss)
}

# Taps, sense strap left of the force strap on each unit
foreach {net k end} {ep 1 bottom sp 4 top sn 5 top en 8 bottom} {
    foreach kind {a f} dx {-0.3 0.3} {
        set x [expr {$xr($k) + $dx}]
        set y $rt(${net}_$kind)
        rect metal1 [expr {$x - 0.13}] [pad_y $k $end] [expr {$x + 0.13}] $y
        via1 $x $y
        lassign $track_at(${net}_$kind) xt
        rect metal2 [expr {min($x, $xt) - 0.3}] [expr {$y - 0.16}] [expr {max($x, $xt) + 0.3}] [expr {$y + 0.16}]
    }
}
foreach {net k end} {e_p 1 bottom s_p 4 top s_n 5 top e_n 8 bottom} {
    set y [pad_y $k $end]
    box [um [expr {$xr($k) - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$xr($k) + 0.1}]] [um [expr {$y + 0.1}]]
    label $net n metal1
}

# LVT copy cascodes, then the followers, in one deep n-well
set base [expr {$switchtop + 3.6}]
set rows {}
set row [mos_row $base [list \
    [list mp1c_a $lvt m1casc inp p1 x p1] \
    [list mn1c_a $lvt m1casc inm n1 sum n1] \
] {inp p1 x vdd sum n1 inm} $xl]
lappend rows $row
set base [expr {[lindex $row 0] + 2.0}]
set row [mos_row $base [list \
    [list mn1c_b $lvt m1casc inm n1 sum n1] \
    [list mp1c_b $lvt m1casc inp p1 x p1] \
] {inp p1 x vdd sum n1 inm} $xl]
lappend rows $row
set cascodetop [lindex $row 0]
set base [expr {[lindex $row 0] + 2.0}]
set row [mos_row $base [list \
    [list m2p_a $lvt m2 inp a_p d_p a_p] \
    [list m2n_a $lvt m2 inm a_n d_n a_n] \
    [list m2n_b $lvt m2 inm a_n d_n a_n] \
    [list m2p_b $lvt m2 inp a_p d_p a_p] \
] {inp d_p a_p vdd a_n d_n inm} $xl]
lappend rows $row
set followerbase [expr {$base - 1.0}]
lassign [isolate $rows] wx1 wy1 wx2 wy2

# Source devices M3 with their copies and cascodes, then the PMOS flip pair
proc casc_islands {role type l inner outer copys copyd} {
    global size
    set nf [lindex $size($role) 2]
    set half {}
    for {set c 0} {$c <= $nf} {incr c} {
        lappend half [expr {$c % 2 ? $outer : $inner}]
    }
    set copy [list $copys]
    for {set i 0} {$i < $nf} {incr i} {
        lappend copy $copyd $copys
    }
    set gates [repeat vcp $nf]
    return [list \
        [list [list $role $type $l [concat $inner $half] [concat - $gates]]] \
        [list [list $role $type $l $copy [repeat vcp [expr {2 * $nf}]]]] \
        [list [list $role $type $l [concat [lreverse $half] $inner] [concat $gates -]]] \
    ]
}

set m3l [lindex $size(m3) 1]
set cl [lindex $size(m3casc) 1]
set base [expr {$wy2 + 5.2}]
foreach {cell drain copy gate cascdrain copycasc} {
    p s3_p p3 d_p f_p y
    n s3_n n3 d_n f_n sum
} {
    set islands [concat [list [list [m3_strip vdd $drain $copy $gate]]] \
        [casc_islands m3casc $pch $cl $drain $cascdrain $copy $copycasc]]
    set height [expr {[lindex [finger m3] 0] / 2.0 + 3.0}]
    set row [group_row $xl [expr {$base + $height}] right n vdd $islands]
    set base [expr {[lindex $row 3] + 0.6}]
}
set units [lindex $size(mflip) 2]
set flip [concat vdd [pairs vdd [abba f1 f2 [expr {2 * $units}]]] vdd]
set islands [concat [list [list [list mflip $pch [lindex $size(mflip) 1] $flip [concat - [repeat x [expr {4 * $units}]] -]]]] \
    [casc_islands m3casc $pch $cl f1 x f2 sum]]
set row [group_row $xl [expr {$base + $height}] right n vdd $islands]
set lefttop [lindex $row 3]

# RIGHT COLUMN
# Rbat of P and N, ten units each, interleaved P N P N with end dummies.
# Both ends of each string sit at the bottom and drop to tracks below.
set xbat [expr {$column(right) + 0.5}]
set cell [device sky130_fd_pr__res_high_po_0p35 [list l $rbat nx 22 guard 1 viagr 100 viagl 100]]
lassign [outline $cell] width tall
set pads {}
for {set k 0} {$k < 22} {incr k} {
    lappend pads [expr {$xbat + 0.565 + 0.175 + $k * 0.83}]
}
set bbase 5.0
place $cell rbat $xbat $bbase
set ylow1 [expr {$bbase + 1.15}]
set ylow2 [expr {$bbase + 2.15}]
set yhigh1 [expr {$bbase + $tall - 1.15}]
set yhigh2 [expr {$bbase + $tall - 2.15}]
proc res_link {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]
}
foreach {net y} {vss -2.6 d_p -1.9 d_n -1.2 g_p -0.5 g_n 0.2} {
    set ydrop($net) $y
}
foreach {cell start} {p 1 n 2} {
    set ylow [expr {$cell eq "p" ? $ylow1 : $ylow2}]
    set yhigh [expr {$cell eq "p" ? $yhigh1 : $yhigh2}]
    for {set unit 1} {$unit < 10} {incr unit} {
        set k [expr {$start + 2 * ($unit - 1)}]
        set y [expr {$unit % 2 ? $yhigh : $ylow}]
        res_link [lindex $pads $k] [lindex $pads [expr {$k + 2}]] $y
    }
    foreach net [list d_$cell g_$cell] k [list $start [expr {$start + 18}]] {
        set x [lindex $pads $k]
        rect metal1 [expr {$x - 0.13}] $ydrop($net) [expr {$x + 0.13}] [expr {$bbase + 1.15}]
        via1 $x $ydrop($net)
        track $net $ydrop($net) $x $x
    }
}
foreach k {0 21} {
    rect metal1 [expr {[lindex $pads $k] - 0.125}] [expr {$bbase + 0.6}] [expr {[lindex $pads $k] + 0.125}] [expr {$bbase + $tall - 0.6}]
}
rect metal1 $xbat [expr {$bbase + 3.0}] [lindex $pads 0] [expr {$bbase + 3.3}]
rect metal1 [lindex $pads 21] [expr {$bbase + 3.0}] [expr {$xbat + $width}] [expr {$bbase + 3.3}]
rect metal1 [expr {$xbat - 0.13}] $ydrop(vss) [expr {$xbat + 0.13}] [expr {$bbase + 1.0}]
via1 $xbat $ydrop(vss)
track vss $ydrop(vss) $xbat $xbat
set battop [expr {$bbase + $tall}]

# IB2 sinks and the range inverters, right of Rbat and under the MIM. Their
# tracks cross the Rbat bodies between the pad rows.
set xm [expr {$xbat + $width + 1.5}]
set m12l [lindex $size(m12) 1]
set row [group_row $xm 14.0 left p vss [list \
    [list [list m12 $nch $m12l {vss g_p} {vqn}]] \
    [list [list m12 $nch $m12l {vss g_n} {vqn}]] \
]]
set y [expr {[lindex $row 3] + 2.0}]
set row [group_row $xm [expr {$y + 2.5}] left p vss [list \
    [list [list invhn $nch 0.15 {vss hib} {hi_on}]] \
    [list [list invn $nch 0.15 {vss hi} {hib}]] \
    [list [list invn $nch 0.15 {vss lo} {lo_off}]] \
] {topc 0}]
set y [expr {[lindex $row 3] + 2.0}]
set row [group_row $xm [expr {$y + 3.5}] left n vdd [list \
    [list [list invhp $pch 0.15 {vdd hib} {hi_on}]] \
    [list [list invp $pch 0.15 {vdd hi} {hib}]] \
    [list [list invp $pch 0.15 {vdd lo} {lo_off}]] \
] {topc 0}]
set fieldtop [expr {max([lindex $row 3], $battop)}]

# NMOS flip pair with its cascodes
set xr0 [expr {$column(right) - 1.0}]
set base [expr {$fieldtop + 1.5}]
set mnl [lindex $size(mnf) 1]
set mcl [lindex $size(mnc) 1]
set row [group_row $xr0 [expr {$base + 7.0}] left p vss [list \
    [list [list mnf $nch $mnl {vss vss y2 vss y3 vss y3 vss y2 vss vss} [concat - [repeat y2 8] -]]] \
    [list [list mnc $lvt $mcl {y2 y2 y y2} {- y y}]] \
    [list [list mnc $lvt $mcl {y3 sum y3 sum y3} {y y y y}]] \
    [list [list mnc $lvt $mcl {y2 y y2 y2} {y y -}]] \
]]
set base [expr {[lindex $row 3] + 0.6}]

# M1 of each cell with its copy, trimmed by length
set m1l [lindex $size(m1) 1]
set m1cl [lindex $size(m1copy) 1]
foreach {force copy gate} {f_n n1 g_n f_p p1 g_p} {
    set row [group_row $xr0 [expr {$base + 13.0}] left p vss [list [list \
        [list m1 $lvt $m1l [list $force $force vss $force vss] [list - $gate $gate $gate]] \
        [list m1copy $lvt $m1cl [list vss $copy vss $copy vss $copy vss] [repeat $gate 6]] \
        [list m1 $lvt $m1l [list vss $force vss $force $force] [list $gate $gate $gate -]] \
    ]]]
    set base [expr {[lindex $row 3] + 0.6}]
}

# If sources of P and N crossed over two rows, with the IB2 copies
set ifl [lindex $size(m11f) 1]
foreach {first second} {d_n d_p d_p d_n} {
    set columns [list $first $first vdd $first vdd $first vdd $second vdd $second vdd $second $second]
    set row [group_row $xr0 [expr {$base + 7.0}] left n vdd [list \
        [list [list m11f $pch $ifl $columns [concat - [repeat vbp 10] -]]] \
        [list [list m11b $pch $ifl [list $second vdd $second] {vbq vbq}]] \
    ]]
    set base [expr {[lindex $row 3] + 0.6}]
}
set righttop $base

# MIM
# Cbat of N and both Cc over the switches, R and the copy cascodes; Cbat of
# P over Rbat, the IB2 sinks and the inverters.
set ycap -1.5
cap_row [list {cbatn1 30 d_n g_n} {cbatn2 30 d_n g_n} {ccp 20 d_p vdd}] 1.5 $ycap {d_n 15.2 d_p 6.0}
cap_row [list {cbatn3 30 d_n g_n} {cbatn4 30 d_n g_n} {ccn 20 d_n vdd}] 1.5 [expr {$ycap + 35.4}] {d_n 15.2}
set xcap [expr {$column(right) + 1.0}]
cap_row [list {cbatp1 30 d_p g_p} {cbatp2 30 d_p g_p}] $xcap $ycap {d_p 22.0}
cap_row [list {cbatp3 30 d_p g_p} {cbatp4 30 d_p g_p}] $xcap [expr {$ycap + 35.4}] {d_p 22.0}
set captop [expr {$ycap + 35.4 + 30.4}]
if {$captop > $followerbase} {
    error "layout: the MIM reaches the followers"
}

# TRUNKS AND PORTS
set top [expr {max($lefttop, $righttop) + 1.0}]
foreach net $trunks {
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.25}] -4.0 [expr {$x + 0.25}] $top
}
foreach net {vdd vss inp inm sum vbp vbq vqn vcp hi_on lo_off} {
    set x [trunk_x $net]
    box [um [expr {$x - 0.25}]] [um [expr {$top - 1.0}]] [um [expr {$x + 0.25}]] [um $top]
    label $net n metal3
    port make
}

# Inner nets carry their schematic names, so that benches and the loop
# helper find them in the extracted netlist.
foreach {net name} {
    a_p a_p a_n a_n f_p f_p f_n f_n d_p d_p d_n d_n g_p g_p g_n g_n
    hi hi lo lo x xcopy/x y xcopy/y p1 xcopy/p1 n1 xcopy/n1
} {
    set x [trunk_x $net]
    box [um [expr {$x - 0.25}]] [um [expr {$top - 2.0}]] [um [expr {$x + 0.25}]] [um [expr {$top - 1.5}]]
    label $name n metal3
}
foreach {net name} {
    s3_p xp/s3 s3_n xn/s3 p3 xcopy/p3 n3 xcopy/n3 f1 xcopy/f1 f2 xcopy/f2
    y2 xcopy/y2 y3 xcopy/y3
} {
    lassign $track_at($net) x y
    box [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
    label $name n metal2
}
select top cell
lassign [box values] x1 y1 x2 y2
select clear
puts "layout: [format %.1f [expr {($x2 - $x1) * 0.005}]] x [format %.1f [expr {($y2 - $y1) * 0.005}]] um"

gds write [file join $out gm_core.gds]
quit -noprompt
