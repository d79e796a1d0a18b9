set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here netlist.tcl]
source [file join $here files.tcl]

# LOOPS
# Each cell is found by its block, its instance in the schematic, the block
# port that carries its input and the block nets on its a and d ports,
# which are the names the drawn core labels.
set cells {
    p {block xdut.xgm instance xp input inp a a_p d d_p}
    n {block xdut.xgm instance xn input inm a a_n d d_n}
    q {block xdut.xquiescent instance xq input vref a a_q d d_q}
}
set follower_file [file join [file dirname $here] spice fvfab.spice]
set follower_tolerance 0.005
set servo {
    nets {xdut.vqn xdut.xgm.vqn xdut.xquiescent.vqn}
    core xdut.xgm
    loads {xdut.xquiescent.xq xdut.xquiescent.xm12b}
    drivers {xdut.xquiescent.xmqn xdut.xquiescent.xmt}
}
set tia_net out
set tia_loads {xdut.xtia.xrf10 xdut.xtia.xcf*}

# POINTS
# Input points by gain range. The FVF loops are measured in both ranges,
# range 1 after alterparam and reset in the same run, so it keeps the sample.
set points(fvf) {0 {m200 -0.2 0 0.0 p200 0.2} 1 {r1_m50 -0.05 r1_0 0.0 r1_p50 0.05}}
set points(q) {0 {m200 -0.2 0 0.0 p200 0.2}}
set points(tia) {0 {m200 -0.2 m100 -0.1 0 0.0 p100 0.1 p200 0.2}}

# NETLIST
proc channel_text {} {
    global env
    set bench "vdd vdd 0 {vdd}\nvin src_p mid dc 0\n.include benches/fixture.spice\n"
    return "[files::slurp $env(SIGNOFF_NETLIST)]\n[files::expand $bench]"
}

# Opens net between a driver and a load, with the series source vinj_NAME
# (v(y) - v(x)) and the shunt source iinj_NAME into x. With freeze, a series
# inductor and a shunt capacitor follow the source: tiny while this loop is
# measured, huge (the loop held at its operating point) while another is.
# The moved terminals form the driver side x (side driver) or the load side
# y (side load), and the rest of the net the other side.
proc open_loop {flat name net moved side {freeze 0}} {
    set x "loop_${name}_x"
    set y "loop_${name}_y"
    if {$side eq "driver"} {
        set flat [netlist::cut $flat $net $moved $x]
        set xnet $x; set ynet $net
    } else {
        set flat [netlist::cut $flat $net $moved $y]
        set xnet $net; set ynet $y
    }
    if {$freeze} {
        set inner "loop_${name}_m"
        lappend flat "vinj_$name $inner $xnet dc 0 ac 0"
        lappend flat "lfreeze_$name $ynet $inner 1e-12"
        lappend flat "cfreeze_$name $ynet 0 1e-18"
        set ynet $inner
    } else {
        lappend flat "vinj_$name $ynet $xnet dc 0 ac 0"
    }
    lappend flat "iinj_$name 0 $xnet dc 0 ac 0"
    return [list $flat $xnet $ynet]
}

# NETS AND DEVICES
# Resolves a net from the names it may go by: a port of an expanded instance
# (xdut.xgm.xp.a), a net of a flat extraction (xdut.xgm.xp_a) or a plain net.
# The names must not lead to two different nets.
proc net_of {flat aliases names} {
    set nets [netlist::nets $flat]
    set found [dict create]
    foreach name $names {
        if {[dict exists $aliases $name]} {
            dict set found $name [dict get $aliases $name]
        } elseif {$name in $nets} {
            dict set found $name $name
        }
    }
    set distinct [lsort -unique [dict values $found]]
    if {[llength $distinct] == 0} {
        error "stb: no net named [join $names { or }]"
    }
    if {[llength $distinct] > 1} {
        set pairs {}
        dict for {name net} $found {
            lappend pairs "$name is $net"
        }
        error "stb: ambiguous net, [join $pairs {, }]"
    }
    return [lindex $distinct 0]
}

proc is_mos {words} {
    set letter [string index [lindex $words 0] 0]
    if {$letter eq "m"} {
        return 1
    }
    if {$letter ne "x"} {
        return 0
    }
    set count [netlist::node_count $words]
    if {![regexp {^sky130_fd_pr__(special_)?[np]fet_} [lindex $words $count+1]]} {
        return 0
    }
    if {$count != 4} {
        error "stb: MOS with $count nodes: [join $words]"
    }
    return 1
}

proc is_capacitor {words} {
    set letter [string index [lindex $words 0] 0]
    if {$letter eq "c"} {
        return 1
    }
    return [expr {$letter eq "x" && [string match sky130_fd_pr__cap_* [lindex $words [netlist::node_count $words]+1]]}]
}

# True for the element path itself and everything inside it. Elements other
# than instances lead with their letter (c.xdut.xgm.c5).
proc inside {name path} {
    if {[string index $name 0] ne "x"} {
        regexp {^.\.(.*)$} $name -> name
    }
    return [expr {$name eq $path || [string first "$path." $name] == 0}]
}

# FOLLOWER FINGERS
# Lists every MOS finger whose gate and bulk are on the given nets, as
# {instance position width}, where position (1 or 3) is the diffusion on
# drain. Magic names source and drain arbitrarily, so either may be it.
proc fingers {lines gate bulk drain scale} {
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string index $name 0] eq "." || ![is_mos $words]} {
            continue
        }
        if {[lindex $words 2] ne $gate || [lindex $words 4] ne $bulk} {
            continue
        }
        set positions {}
        foreach position {1 3} {
            if {[lindex $words $position] eq $drain} {
                lappend positions $position
            }
        }
        if {[llength $positions] == 0} {
            error "stb: $name has its gate on $gate and bulk on $bulk but neither diffusion on $drain"
        }
        if {[llength $positions] == 2} {
            error "stb: $name has both diffusions on $drain"
        }
        lappend found [list $name [lindex $positions 0] [netlist::width [lrange $words 6 end] $scale]]
    }
    if {[llength $found] == 0} {
        error "stb: no finger has its gate on $gate and bulk on $bulk"
    }
    return $found
}

# Width of the follower in um, summed over the follower instances of the
# cell's schematic.
proc follower_width {path} {
    set parsed [netlist::parse [files::slurp $path]]
    if {![dict exists $parsed subckts fvfab]} {
        error "stb: no subcircuit fvfab in $path"
    }
    lassign [dict get $parsed subckts fvfab] ports body
    foreach port {in a d} {
        if {$port ni $ports} {
            error "stb: fvfab in $path has no port $port"
        }
    }
    set total 0.0
    foreach finger [fingers $body in a d [netlist::scale [dict get $parsed top]]] {
        set total [expr {$total + [lindex $finger 2]}]
    }
    return $total
}

# FOLLOWER CUT
# Finds the fingers of one cell's follower and checks that they add up to
# the whole follower. Returns the drain net, the terminals to move and the
# width found.
proc follower_cut {flat aliases cell width} {
    global follower_tolerance
    set block [dict get $cell block]
    set instance [dict get $cell instance]
    set gate [net_of $flat $aliases [list $block.$instance.in $block.[dict get $cell input]]]
    set bulk [net_of $flat $aliases [list $block.$instance.a $block.${instance}_a $block.$instance/a $block.[dict get $cell a]]]
    set drain [net_of $flat $aliases [list $block.$instance.d $block.${instance}_d $block.$instance/d $block.[dict get $cell d]]]
    if {$bulk eq $drain || $gate in [list $bulk $drain]} {
        error "stb: $block.$instance has its gate, a and d on $gate, $bulk and $drain"
    }
    set moved {}
    set total 0.0
    foreach finger [fingers $flat $gate $bulk $drain [netlist::scale $flat]] {
        lassign $finger name position size
        lappend moved [list $name $position]
        set total [expr {$total + $size}]
    }
    if {abs($total - $width) > $follower_tolerance * $width} {
        error [format "stb: the fingers of %s.%s on %s add up to %.3f um, the follower is %.3f um" \
            $block $instance $drain $total $width]
    }
    return [dict create net $drain moved $moved width $total]
}

# SERVO CUT
# The IB2 line is cut between its driver (the diode and the transistor that
# feeds it) and every gate it drives. Every terminal inside gm_core is a
# load, whatever it is called there. Other capacitors on the line (wire
# loads) stay with the driver, and any other terminal fails the cut.
proc servo_cut {flat aliases servo} {
    set net [net_of $flat $aliases [dict get $servo nets]]
    set core [dict get $servo core]
    set counts [dict create $core 0]
    foreach path [concat [dict get $servo loads] [dict get $servo drivers]] {
        dict set counts $path 0
    }
    set moved {}
    foreach line $flat {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            continue
        }
        set positions {}
        for {set position 1} {$position <= [netlist::node_count $words]} {incr position} {
            if {[lindex $words $position] eq $net} {
                lappend positions $position
            }
        }
        if {[llength $positions] == 0} {
            continue
        }
        set owner ""
        foreach path [dict keys $counts] {
            if {[inside $name $path]} {
                set owner $path
            }
        }
        if {$owner eq ""} {
            if {![is_capacitor $words]} {
                error "stb: $name on $net is neither a load nor a driver of the servo"
            }
            continue
        }
        dict incr counts $owner [llength $positions]
        if {$owner ni [dict get $servo drivers]} {
            foreach position $positions {
                lappend moved [list $name $position]
            }
        }
    }
    if {[dict get $counts $core] == 0} {
        error "stb: nothing of $core is on $net"
    }
    dict for {path count} $counts {
        if {$count == 0} {
            error "stb: $path has no terminal on $net"
        }
    }
    return [dict create net $net moved $moved]
}

# Every pattern must reach the net, or a renamed element would leave the
# loop partly closed.
proc loads_on {flat net patterns} {
    set found {}
    foreach pattern $patterns {
        set terminals [netlist::terminals $flat $net $pattern]
        if {[llength $terminals] == 0} {
            error "stb: nothing on $net matches $pattern"
        }
        lappend found {*}$terminals
    }
    return [lsort -unique $found]
}

# Worst margin of one loop in each range, keyed p in range 0 and p_r1 in
# range 1. Every point of the range must have its margin.
proc range_worst {points name margins} {
    set worst [dict create]
    foreach {range pairs} $points {
        set key [expr {$range == 0 ? $name : "${name}_r$range"}]
        set values {}
        foreach {label value} $pairs {
            if {![dict exists $margins $label]} {
                error "stb: no margin of $name at $label"
            }
            lappend values [dict get $margins $label]
        }
        dict set worst $key [measure::worst min $values]
    }
    return $worst
}

# DECK
proc write_deck {path flat loops points frozen} {
    global env
    set handle [open $path w]
    puts $handle "Puflinear loop gain by double injection"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    foreach line $flat {
        puts $handle $line
    }
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    # The deck starts in range 0 (the fixture's default), and is switched
    # wherever the point list moves to another range.
    set current 0
    foreach {range pairs} $points {
        if {$range != $current} {
            puts $handle "alterparam range1=$range"
            puts $handle "reset"
            set current $range
        }
        foreach {label value} $pairs {
            puts $handle "alter vin dc = $value"
            foreach {name xnet ynet} $loops {
                set hold [expr {[dict exists $frozen $name] ? [dict get $frozen $name] : {}}]
                foreach other $hold {
                    puts $handle "alter lfreeze_$other = 1e9"
                    puts $handle "alter cfreeze_$other = 1"
                }
                puts $handle "alter vinj_$name acmag = 1"
                puts $handle "alter iinj_$name acmag = 0"
                puts $handle "ac dec 20 10 1g"
                puts $handle "let vxre = real(v($xnet))"
                puts $handle "let vxim = imag(v($xnet))"
                puts $handle "let vyre = real(v($ynet))"
                puts $handle "let vyim = imag(v($ynet))"
                puts $handle "wrdata ${name}_${label}_v.dat vxre vxim vyre vyim"
                puts $handle "alter vinj_$name acmag = 0"
                puts $handle "alter iinj_$name acmag = 1"
                puts $handle "ac dec 20 10 1g"
                puts $handle "let ivre = real(i(vinj_$name))"
                puts $handle "let ivim = imag(i(vinj_$name))"
                puts $handle "wrdata ${name}_${label}_i.dat ivre ivim"
                puts $handle "alter iinj_$name acmag = 0"
                foreach other $hold {
                    puts $handle "alter lfreeze_$other = 1e-12"
                    puts $handle "alter cfreeze_$other = 1e-18"
                }
            }
        }
    }
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

proc margin {folder name label} {
    set first [measure::read_table [file join $folder ${name}_${label}_v.dat]]
    set second [measure::read_table [file join $folder ${name}_${label}_i.dat]]
    set loop {}
    foreach f [measure::column $first frequency] xr [measure::column $first vxre] xi [measure::column $first vxim] \
            yr [measure::column $first vyre] yi [measure::column $first vyim] \
            ir [measure::column $second ivre] ii [measure::column $second ivim] {
        lappend loop [list $f {*}[measure::tian [list $xr $xi] [list $yr $yi] [list $ir $ii]]]
    }
    return [measure::phase_margin $loop]
}

proc run {kind} {
    global env cells follower_file servo tia_net tia_loads points
    if {$kind ni {fvf q tia}} {
        error "stb: unknown loop '$kind'"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "stb: $name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set expanded [netlist::expand [netlist::parse [channel_text]]]
    set flat [dict get $expanded lines]
    set aliases [dict get $expanded aliases]
    set loops {}
    set frozen [dict create]
    switch -- $kind {
        fvf - q {
            set width [follower_width $follower_file]
            set names [expr {$kind eq "fvf" ? {p n} : {q}}]
            foreach name $names {
                set cut [follower_cut $flat $aliases [dict get $cells $name] $width]
                set moved [dict get $cut moved]
                puts [format "stb: %s cut on %s at %d fingers, %.3f um of %.3f um" \
                    $name [dict get $cut net] [llength $moved] [dict get $cut width] $width]
                lassign [open_loop $flat $name [dict get $cut net] $moved driver] flat xnet ynet
                lappend loops $name $xnet $ynet
            }
            # Q sits inside the servo loop. Its own loop is measured with the
            # servo held, or the servo's low-frequency gain turns its sign.
            if {$kind eq "q"} {
                set cut [servo_cut $flat $aliases $servo]
                set moved [dict get $cut moved]
                puts [format "stb: servo cut on %s at %d load terminals" [dict get $cut net] [llength $moved]]
                lassign [open_loop $flat servo [dict get $cut net] $moved load 1] flat xnet ynet
                lappend loops servo $xnet $ynet
                dict set frozen q servo
            }
        }
        tia {
            set moved [loads_on $flat $tia_net $tia_loads]
            lassign [open_loop $flat tia $tia_net $moved load] flat xnet ynet
            lappend loops tia $xnet $ynet
        }
    }
    set deck [file join $folder stb.sp]
    write_deck $deck $flat $loops $points($kind) $frozen

    # Sizes are in um, as under signoff's own start-up file.
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $handle
    if {[catch {exec sh -c "cd '$folder' && ngspice -b stb.sp > stb.log 2>&1"} message]} {
        error "stb: ngspice failed ($message), see [file join $folder stb.log]"
    }
    set fault [files::ngspice_fault [files::slurp [file join $folder stb.log]]]
    if {$fault ne ""} {
        error "stb: ngspice reported '$fault', see [file join $folder stb.log]"
    }
    set worst [dict create]
    foreach {name xnet ynet} $loops {
        set margins [dict create]
        foreach {range pairs} $points($kind) {
            foreach {label value} $pairs {
                lassign [margin $folder $name $label] pm crossover
                puts [format "pm_%s_%s_deg = %.2f" $name $label $pm]
                puts [format "ugf_%s_%s_mhz = %.4f" $name $label [expr {$crossover / 1e6}]]
                dict set margins $label $pm
            }
        }
        set worst [dict merge $worst [range_worst $points($kind) $name $margins]]
    }
    switch -- $kind {
        fvf {
            foreach key {p n p_r1 n_r1} {
                puts [format "pm_%s_deg = %.2f" $key [dict get $worst $key]]
            }
        }
        q {
            puts [format "pm_servo_deg = %.2f" [dict get $worst servo]]
            puts [format "pm_qloop_deg = %.2f" [dict get $worst q]]
            puts [format "pm_deg = %.2f" [measure::worst min [list [dict get $worst servo] [dict get $worst q]]]]
        }
        tia {
            puts [format "pm_deg = %.2f" [dict get $worst tia]]
        }
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
