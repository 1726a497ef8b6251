# bdota, drawn as an abutting tile with the kit's device procedures
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bdota.tcl

# Sizes as drawn: model, finger width and length in um, fingers. The schematic holds the same.
# An n-side device takes the size of its p-side twin.
set sizes {
    M1         pfet_01v8      6     0.3   4
    M2         pfet_01v8_lvt  14    0.55  6
    M3         nfet_01v8_lvt  6     0.6   16
    M4         nfet_01v8      4     3.5   48
    M5         pfet_01v8      10    3     24
    M6         nfet_01v8_lvt  4     0.6   2
    M7         nfet_01v8      4     3.5   4
    R1         res_high_po_0p69 0.69 77   1
    C42        mim            6     6     1
    C5         mim            4     4     1
    regamp/M1  nfet_01v8      4     1.2   4
    regamp/M2  nfet_01v8      4     1.2   4
    regamp/M0  nfet_01v8      4     2.5   1
    regamp/M3  pfet_01v8      6     5     4
    regamp/M4  pfet_01v8      6     5     4
    regamp/M5  pfet_01v8      4     0.6   1
    regamp/M6  pfet_01v8      4     0.6   1
    regamp/M7  nfet_01v8_lvt  1.2   0.6   1
    regamp/M8  nfet_01v8_lvt  1.2   0.6   1
    regamp/M9  nfet_01v8      4     6     1
    regamp/M10 nfet_01v8      4     6     1
    regamp/C1  mim            16    16    1
    cmfbamp/M1  nfet_01v8_lvt 8     1.2   2
    cmfbamp/M2  nfet_01v8_lvt 8     1.2   2
    cmfbamp/M3  nfet_01v8_lvt 8     1.2   2
    cmfbamp/M4  nfet_01v8_lvt 8     1.2   2
    cmfbamp/M5  nfet_01v8     2     2.5   1
    cmfbamp/M6  nfet_01v8     2     2.5   1
    cmfbamp/M7  pfet_01v8_lvt 2     1.2   4
    cmfbamp/M8  pfet_01v8_lvt 2     1.2   4
    cmfbamp/M9  pfet_01v8_lvt 2     1.2   6
    cmfbamp/M10 nfet_01v8_lvt 8     0.6   1
    cmfbamp/M11 nfet_01v8     10    1.2   5
    cmfbamp/M12 pfet_01v8_lvt 0.78  7.5   1
    cmfbamp/M13 pfet_01v8_lvt 0.78  7.5   1
    cmfbamp/M14 nfet_01v8_lvt 1.2   6     1
    cmfbamp/M15 nfet_01v8_lvt 1.2   6     1
    cmfbamp/M16 nfet_01v8     1.2   2.5   1
    cmfbamp/M17 pfet_01v8_lvt 4     1.2   1
    cmfbamp/M18 pfet_01v8_lvt 4     1.2   1
    cmfbamp/M19 nfet_01v8     12    1.2   1
    cmfbamp/C1  mim           32    16    1
    cmfbamp/C2  mim           32    16    1
}

# Connections: drain gate source body, or the two ends of a resistor or capacitor (top plate first)
set core {
    M1  {xp vgmb vddl wellp}     M21 {xn vgmb vddl welln}
    M2  {outp gcp xp vdd}        M22 {outn gcn xn vdd}
    M3  {outp vcn csp vss}       M23 {outn vcn csn vss}
    M4  {csp ibn vss vss}        M24 {csn ibn vss vss}
    M5  {wellp vgls vdd vdd}     M25 {welln vgls vdd vdd}
    M6  {inp vcn lsp vss}        M26 {inn vcn lsn vss}
    M7  {lsp vgln vss vss}       M27 {lsn vgln vss vss}
    R1  {inp wellp}              R21 {inn welln}
    C42 {inp outn}               C41 {inn outp}
    C5  {gcp vddl}               C25 {gcn vddl}
}
set regamp {
    M1 {f1 inp tail vss}  M2 {f2 inn tail vss}  M0 {tail ib vss vss}
    M3 {f1 vbp vdd vdd}   M4 {f2 vbp vdd vdd}   M5 {c1 vcp f1 vdd}    M6 {out vcp f2 vdd}
    M7 {c1 vcn m1 vss}    M8 {out vcn m2 vss}   M9 {m1 c1 vss vss}    M10 {m2 c1 vss vss}
    C1 {tail vss}
}
set cmfbamp {
    M1 {p sp ta vss}      M2 {q vcm ta vss}     M3 {p sn tb vss}      M4 {q vcm tb vss}
    M5 {ta ib vss vss}    M6 {tb ib vss vss}    M7 {p p vdd vdd}      M8 {q q vdd vdd}
    M9 {out p vdd vdd}    M10 {vdd vg out vss}  M11 {out nb vss vss}  M16 {pb ib vss vss}
    M17 {pb pb vdd vdd}   M18 {nb pb vdd vdd}   M19 {nb nb vss vss}   M12 {vg p vdd vdd}
    M13 {nq q vdd vdd}    M14 {nq nq out vss}   M15 {vg nq out vss}
    C1 {vg vss}           C2 {vg vdd}
}
set instances {
    x1  regamp  {inp vreg inn xp out gcp ib ibreg}
    x21 regamp  {inp vreg inn xn out gcn ib ibreg}
    x3  cmfbamp {sp outp sn outn out vgmb vg vgi ib ibcm}
}
set ports {inp inn outp outn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss}
set globals {vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss}
set supplies {vdd 2.0 vss 2.0 vddl 2.0}
set labelled {wellp welln xp xn gcp gcn csp csn lsp lsn}

# The n half is the mirror image of the p half: its devices and nets
set twins {M1 M21 M2 M22 M3 M23 M4 M24 M5 M25 M6 M26 M7 M27 R1 R21 C42 C41 C5 C25 x1 x21
    x3/M1 x3/M3 x3/M2 x3/M4 x3/M5 x3/M6 x3/C1 x3/C2 x3/M12 x3/M13 x3/M17 x3/M18
    wellp welln xp xn gcp gcn csp csn lsp lsn inp inn outp outn x3/ta x3/tb}

# Floorplan, bottom up. Each row lists groups of the p half from the centre line outwards,
# and the groups that straddle the centre line. A group is {well gates taps islands}: the
# well (psub, or an n-well with its net), the side of its gate contacts and of its tap strip,
# and its islands of shared diffusion as finger lists, left to right, "-" for a dummy. Strips
# leave on the side opposite the gates. "tap inner" or "tap outer" puts a single tap column
# at that end of the group, and "bus NET SIDE" joins NET's strips over the islands and takes
# it to the channel on SIDE.
proc fingers {device count} {lrepeat $count $device}
set rows [list \
    mim {} {} \
    sinks_a [list [list psub top bottom [list - {*}[fingers M4 16] -]]] {} \
    sinks_b [list [list psub top bottom [list - {*}[fingers M4 16] -]]] {} \
    sinks_c [list [list psub top bottom [list - {*}[fingers M4 16] -]]] {} \
    cascodes [list \
        [list psub top bottom {- x3/M5 -} {- x3/M1 -} {- x3/M2 -} {- x3/M2 -} {- x3/M1 -}] \
        [list psub top bottom {- M6 M6 -} [list - {*}[fingers M7 4] -] [list - {*}[fingers M3 16] -]]] {} \
    regamp_n [list \
        [list psub top bottom {- x1/M1 x1/M1 -} {- x1/M2 x1/M2 -} {- x1/M2 x1/M2 -} {- x1/M1 x1/M1 -} \
            {x1/M0} {x1/M7} {x1/M8} {x1/M9} {x1/M10}]] \
        [list [list psub top bottom {x3/M14} {x3/M16} {*}[lrepeat 5 {x3/M11}] {x3/M10} {x3/M19} {x3/M15}]] \
    pmos_fold [list \
        [list {nwell vdd} top bottom {x1/M3 x1/M3} {x1/M4 x1/M4} {x1/M4 x1/M4} {x1/M3 x1/M3}]] {} \
    pmos [list \
        [list {nwell vdd} top bottom {x1/M5} {x1/M6} {x3/M12} {x3/M17} \
            {*}[lrepeat 3 {- x3/M9 -}] {- x3/M7 -} {- x3/M8 -} {- x3/M8 -} {- x3/M7 -}]] {} \
    quad_low [list \
        [list {nwell welln} top top {M21 M21} tap inner] \
        [list {nwell vdd} bottom top [list - {*}[fingers M5 12] -] bus wellp up] \
        [list {nwell vdd} top bottom [fingers M2 6]]] {} \
    levelshift {{res R1}} {} \
    quad_high [list \
        [list {nwell wellp} bottom bottom {M1 M1} tap outer] \
        [list {nwell vdd} top top [list - {*}[fingers M5 12] -] bus wellp down]] {} \
]
set nmos_band {sinks_a sinks_b sinks_c cascodes regamp_n}
set quad {quad_low levelshift quad_high}

# MIM row from the centre line outwards, p half
set mims {C42 x3/C1 x1/C1 C5}

# Spacing: between groups, islands and MIMs, the gap on the centre line, tracks and risers
set group_space 1.4
set well_space 3.5
set island_space 0.6
set centre_gap 3.5
set track_width 0.4
set track_space 0.3
set riser_width 0.42
set riser_pitch 1.0

# Nets stacked first in their channel. Where the outputs cross to their feedthrough capacitors,
# each runs beside its own side's input, so the crossing is the same seen from either half. The
# MB drains cross below the quad; stacked above M5's vdd track there, one drain ran beside it
# and the other a slot away, and they differed by 4.4 %.
set track_order {outp inp outn xp xn}

# Geometry helpers, in um

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 mcon 0.085} $kind]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# Tap strip along x, in li only, so that metal1 crosses it freely
proc tap_strip {kind x1 x2 y} {
    set contact [dict get {psub psc nwell nsc} $kind]
    set implant [dict get {psub psd nwell nsd} $kind]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $implant [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
}
proc tap_column {kind x y1 y2} {
    set contact [dict get {psub psc nwell nsc} $kind]
    set implant [dict get {psub psd nwell nsd} $kind]
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect $implant [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
}

# Device table: every device of the flattened cell, with its size and nets

proc twin {name} {
    global twin_of
    if {[info exists twin_of($name)]} { return $twin_of($name) }
    if {[regexp {^(x1|x21)/(.*)$} $name -> instance rest]} { return "$twin_of($instance)/$rest" }
    return $name
}
foreach {a b} $twins {
    set twin_of($a) $b
    set twin_of($b) $a
}

set device {}
proc add_device {name key nets} {
    global device sizes
    set size [lsearch -inline -index 0 -exact [lmap {k m w l n} $sizes {list $k $m $w $l $n}] $key]
    if {$size eq ""} { error "no size for $key" }
    lassign $size - model w l nf
    dict set device $name [dict create model $model w $w l $l nf $nf nets $nets placed 0]
}
set sized [lmap {key model w l nf} $sizes {set key}]
foreach {name nets} $core {
    add_device $name [expr {$name in $sized ? $name : [twin $name]}] $nets
}
foreach {instance cell map} $instances {
    foreach {name nets} [set $cell] {
        set flat {}
        foreach net $nets {
            lappend flat [expr {[dict exists $map $net] ? [dict get $map $net] :
                [lsearch -exact {vdd vss vbp vcp vcn vcm} $net] >= 0 ? $net : "$instance/$net"}]
        }
        set key [expr {$cell eq "regamp" ? "regamp/$name" : "cmfbamp/$name"}]
        add_device $instance/$name $key $flat
    }
}

# Islands

proc mark {name} {
    global device
    dict set device $name placed [expr {[dict get $device $name placed] + 1}]
}
proc net_of {name role} {
    global device
    lindex [dict get $device $name nets] [dict get {d 0 g 1 s 2 b 3} $role]
}

# Orientation of each finger: its device and the roles (d or s) of its left and right strips
proc orient {fingers} {
    set real [lsearch -all -not -exact $fingers -]
    if {![llength $real]} { error "island of dummies only: $fingers" }
    set first [lindex $real 0]
    set last [lindex $real end]
    if {$last - $first + 1 != [llength $real]} { error "dummy inside an island: $fingers" }
    set result {}
    set right ""
    foreach index $real {
        set name [lindex $fingers $index]
        set d [net_of $name d]
        set s [net_of $name s]
        if {$right eq ""} {
            set roles {s d}
            set next [lindex $fingers [expr {$index + 1}]]
            if {$next ni {- ""} && $d ni [list [net_of $next d] [net_of $next s]]} { set roles {d s} }
        } elseif {$right eq $s} {
            set roles {s d}
        } elseif {$right eq $d} {
            set roles {d s}
        } else {
            error "$name shares no strip with its neighbour in $fingers"
        }
        lappend result [list $name {*}$roles]
        set right [net_of $name [lindex $roles 1]]
    }
    return $result
}

# Strip and gate nets of an oriented island, with its dummies on both ends. A dummy ties all
# its terminals to the strip it shares, since LVS drops only a device on one net.
proc island_nets {oriented before after} {
    set strips {}
    set gates {}
    lassign [lindex $oriented 0] name left
    set edge [net_of $name $left]
    for {set i 0} {$i < $before} {incr i} {
        lappend strips $edge
        lappend gates $edge
    }
    foreach finger $oriented {
        lassign $finger name left right
        lappend strips [net_of $name $left]
        lappend gates [net_of $name g]
    }
    lappend strips [net_of $name $right]
    for {set i 0} {$i < $after} {incr i} {
        lappend gates [lindex $strips end]
        lappend strips [lindex $strips end]
    }
    return [list $strips $gates]
}

# The mirror image of an island: the fingers in reverse order, each the twin device turned round
proc mirror_island {oriented} {
    lreverse [lmap finger $oriented {
        lassign $finger name left right
        list [twin $name] $right $left
    }]
}

proc pitch {l} { expr {$l + 0.29} }
proc island_width {l nf} { expr {($nf - 1) * ($l + 0.29) + $l + 0.58} }
proc gate_offset {model} { expr {[string match p* $model] ? 0.32 : 0.275} }

# Groups: islands side by side over one tap strip, laid out in local coordinates. Gates on
# top align the islands' diffusion bottoms on y = 0, gates below align their tops on y = 0.
proc parse_group {group} {
    lassign $group well gates taps
    set islands {}
    set bus {}
    set rest [lrange $group 3 end]
    for {set i 0} {$i < [llength $rest]} {incr i} {
        set item [lindex $rest $i]
        if {$item eq "tap"} {
            set taps [list $taps [lindex $rest [incr i]]]
        } elseif {$item eq "bus"} {
            set bus [lrange $rest [expr {$i + 1}] [incr i 2]]
        } else {
            lappend islands $item
        }
    }
    return [list $well $gates $taps $islands $bus]
}

proc layout_group {group} {
    global device island_space
    lassign [parse_group $group] well gates taps islands bus
    set x 0.0
    set bottom 0.0
    set top 0.0
    set placed {}
    foreach fingers $islands {
        set oriented [orient $fingers]
        set before [lsearch -not -exact $fingers -]
        set after [expr {[llength $fingers] - 1 - [lindex [lsearch -all -not -exact $fingers -] end]}]
        set name [lindex $oriented 0 0]
        foreach key {model w l} { set $key [dict get $device $name $key] }
        foreach finger $oriented {
            set other [lindex $finger 0]
            if {[dict get $device $other model] ne $model || [dict get $device $other w] != $w
                    || [dict get $device $other l] != $l} {
                error "$other differs from $name in one island"
            }
        }
        set nf [llength $fingers]
        set width [island_width $l $nf]
        set pad [expr {[gate_offset $model] + 0.185}]
        # the kit's n-well reaches 0.31 um past a pfet's diffusion
        set past [expr {[string match p* $model] ? 0.31 : 0.13}]
        if {$gates eq "top"} {
            set ydb 0.0
            set top [expr {max($top, $w + $pad)}]
            set bottom [expr {min($bottom, -$past)}]
        } else {
            set ydb [expr {-$w}]
            set top [expr {max($top, $past)}]
            set bottom [expr {min($bottom, -$w - $pad)}]
        }
        lappend placed [dict create oriented $oriented before $before after $after model $model \
            w $w l $l nf $nf x $x ydb $ydb width $width]
        set x [expr {$x + $width + $island_space}]
    }
    set width [expr {$x - $island_space}]

    # the tap strip clears the gate contacts by more than it clears diffusion; a tap contacted
    # at one end stands beside the islands instead, which keeps an MB well small
    set tapside [lindex $taps 0]
    set clear [expr {$tapside eq $gates ? 0.385 : 0.47}]
    if {[lindex $taps 1] ne ""} {
        set ytap [expr {$gates eq "top" ? 0.0 : -[dict get [lindex $placed 0] w]}]
    } elseif {$tapside eq "bottom"} {
        set ytap [expr {$bottom - $clear - 0.085}]
        set bottom [expr {$ytap - 0.3}]
    } else {
        set ytap [expr {$top + $clear + 0.085}]
        set top [expr {$ytap + 0.3}]
    }
    return [dict create well $well gates $gates taps $taps bus $bus \
        islands $placed width $width bottom $bottom top $top ytap $ytap]
}

# Placing a group: its islands, tap strip and well with the row's base on y = 0, and the
# terminals that its stubs carry to the channels. The n half takes the mirror image.

proc flat {net} { string map {/ _} $net }

proc place_group {layout x0 mirror} {
    global device stress
    dict with layout {}
    set base [expr {-$bottom}]
    set wellnet [expr {$well eq "psub" ? "vss" : [lindex $well 1]}]
    if {$mirror} { set wellnet [twin $wellnet] }
    set items {}
    set terminals {}
    set busx {}
    foreach island $islands {
        set oriented [dict get $island oriented]
        lassign [list [dict get $island before] [dict get $island after]] left right
        if {$mirror} {
            set oriented [mirror_island $oriented]
            lassign [list $right $left] left right
        }
        lassign [island_nets $oriented $left $right] strips gatenets
        foreach key {model w l nf ydb} { set $key [dict get $island $key] }
        set iw [dict get $island width]
        set xl [expr {$x0 + [dict get $island x]}]
        if {$mirror} { set xl [expr {-$xl - $iw}] }
        set step [pitch $l]
        set y1 [expr {$base + $ydb}]
        set y2 [expr {$y1 + $w}]
        set cover [expr {[llength $bus] ? 5 : 100}]
        lappend items [list island $model $w $l $nf [expr {$gates eq "top"}] $xl $y1 $cover]

        # a bused net is contacted in the middle of its strips and joined over the island on
        # metal2, so that no strip-long metal runs beside the gates
        set strip_dir [expr {$gates eq "top" ? "down" : "up"}]
        set ymid [expr {($y1 + $y2) / 2.0}]
        set k 0
        foreach net $strips {
            set x [expr {$xl + 0.145 + $k * $step}]
            incr k
            if {[llength $bus] && $net in [list [lindex $bus 0] [twin [lindex $bus 0]]]} {
                lappend busx $x
                continue
            }
            set y [expr {$cover < 100 ? $ymid : $strip_dir eq "down" ? $y1 : $y2}]
            lappend terminals [list $net $x $y $strip_dir m1]
        }
        set gy [expr {$gates eq "top" ? $y2 + [gate_offset $model] : $y1 - [gate_offset $model]}]
        set gate_dir [expr {$gates eq "top" ? "up" : "down"}]
        set k 0
        foreach net $gatenets {
            set xg [expr {$xl + 0.145 + ($k + 0.5) * $step}]
            if {$k < $left || $k >= $nf - $right} {
                # a dummy's gate ties to its outer strip
                set xs [expr {$k < $left ? $xg - $step / 2.0 : $xg + $step / 2.0}]
                lappend items [list tie $xs [expr {$cover < 100 ? $ymid : $gates eq "top" ? $y2 - 0.2 : $y1 + 0.2}] $xg $gy]
            } else {
                lappend terminals [list $net $xg $gy $gate_dir m1]
            }
            incr k
        }

        # every finger: its body against the well, and its place in the island for the stress terms
        set k $left
        foreach finger $oriented {
            lassign $finger name
            if {[net_of $name b] ne $wellnet} { error "$name sits in the well of $wellnet" }
            mark $name
            set sa [expr {0.29 + $k * $step}]
            lappend stress [list sky130_fd_pr__$model $w $l {*}[lmap role {d g s b} {flat [net_of $name $role]}] \
                [format %.3f $sa] [format %.3f [expr {$iw - $sa - $l}]]]
            incr k
        }
        for {set k 0} {$k < $nf} {incr k} {
            if {$k >= $left && $k < $nf - $right} continue
            set sa [expr {0.29 + $k * $step}]
            set net [lindex $strips $k]
            lappend stress [list sky130_fd_pr__$model $w $l [flat $net] [flat [lindex $gatenets $k]] [flat $net] \
                [flat $wellnet] [format %.3f $sa] [format %.3f [expr {$iw - $sa - $l}]]]
        }
    }

    if {[llength $bus]} {
        set xend [expr {($mirror ? -1 : 1) * ($x0 + $width + 2.0)}]
        set xs [concat $busx $xend]
        lappend items [list bus [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ymid {*}$busx]
        lappend terminals [list [expr {$mirror ? [twin [lindex $bus 0]] : [lindex $bus 0]}] $xend $ymid [lindex $bus 1] bus]
    }

    # tap strip across the group, contacted at its ends or at one named end
    set kind [expr {$well eq "psub" ? "psub" : "nwell"}]
    set tapend [lindex $taps 1]
    if {$tapend eq ""} {
        set xa [expr {$x0 - 0.75}]
        set xb [expr {$x0 + $width + 0.75}]
        if {$mirror} { lassign [list [expr {-$xb}] [expr {-$xa}]] xa xb }
        set y [expr {$base + $ytap}]
        lappend items [list tap $kind $xa $xb $y]
        set ends [list [expr {$xa + 0.3}] [expr {$xb - 0.3}]]
        set span [list $y $y]
    } else {
        # a tap column beside the islands at the named end, contacted where it meets the tap side
        set column [expr {$tapend eq "inner" ? $x0 + $width + 0.45 : $x0 - 0.45}]
        set xa [expr {min($x0 - 0.25, $column - 0.4) + 0.32}]
        set xb [expr {max($x0 + $width + 0.25, $column + 0.4) - 0.32}]
        if {$mirror} { lassign [list [expr {-$column}] [expr {-$xb}] [expr {-$xa}]] column xa xb }
        set low [expr {$base + $ytap}]
        set high [expr {$low + [dict get [lindex $islands 0] w]}]
        lappend items [list column $kind $column $low $high]
        set ends [list $column]
        set y [expr {[lindex $taps 0] eq "top" ? $high : $low}]
    }
    foreach x $ends {
        lappend terminals [list $wellnet $x $y [expr {[lindex $taps 0] eq "top" ? "up" : "down"}] tap]
    }
    if {$well ne "psub"} {
        lappend items [list nwell $wellnet [expr {$xa - 0.32}] [expr {$base + $bottom}] \
            [expr {$xb + 0.32}] [expr {$base + $top}]]
    }
    return [list $items $terminals]
}

# Rows: groups placed in x from the centre line outwards and mirrored, every group drawn
# toward the side of its tap strip

proc spacing {a b} {
    global group_space well_space
    foreach layout [list $a $b] {
        if {$layout ne "" && [dict get $layout well] ne "psub"} { return $well_space }
    }
    return $group_space
}

proc place_row {left centre} {
    global centre_gap
    set layouts [lmap group $centre {layout_group $group}]
    set total [expr {max(0, ([llength $layouts] - 1)) * 1.4}]
    foreach layout $layouts { set total [expr {$total + [dict get $layout width]}] }
    set height 0.0
    foreach layout [concat $layouts [lmap group $left {layout_group $group}]] {
        set height [expr {max($height, [dict get $layout top] - [dict get $layout bottom])}]
    }
    set placements {}
    set x [expr {-$total / 2.0}]
    foreach layout $layouts {
        lappend placements [list $layout $x 0]
        set x [expr {$x + [dict get $layout width] + 1.4}]
    }
    set edge [expr {[llength $layouts] ? -$total / 2.0 : -$centre_gap / 2.0}]
    set previous [lindex $layouts 0]
    foreach group $left {
        set layout [layout_group $group]
        set edge [expr {$edge - [expr {$previous eq "" ? 0 : [spacing $previous $layout]}]}]
        set x0 [expr {$edge - [dict get $layout width]}]
        lappend placements [list $layout $x0 0] [list $layout $x0 1]
        set edge $x0
        set previous $layout
    }
    set items {}
    set terminals {}
    foreach placement $placements {
        lassign $placement layout x0 mirror
        # a group whose tap is on top hangs from the row's top
        set lift [expr {[lindex [dict get $layout taps] 0] eq "top" ?
            $height - ([dict get $layout top] - [dict get $layout bottom]) : 0.0}]
        lassign [place_group $layout $x0 $mirror] more found
        foreach item $more { lappend items [list $lift {*}$item] }
        foreach terminal $found { lappend terminals [lreplace $terminal 2 2 [expr {[lindex $terminal 2] + $lift}]] }
    }
    return [dict create height $height items $items terminals $terminals edge $edge]
}

# The level-shift row: RLS of each side as one straight strip between two dummy strips, its
# well end next to the MB quad. The dummies tie to the substrate in li, at the well end to the
# quad's tap ring and at the input end to a tap of their own, to keep the row low.
proc place_res {name right ring} {
    global device
    set length [expr {[dict get $device $name l] + 4.16}]
    set items {}
    set terminals {}
    foreach mirror {0 1} {
        set resistor [expr {$mirror ? [twin $name] : $name}]
        lassign [dict get $device $resistor nets] outer inner
        set x1 [expr {$right - $length}]
        set sign [expr {$mirror ? -1 : 1}]
        lappend items [list 0 res $resistor [expr {$sign * ($x1 + $length / 2.0)}] 1.815]
        mark $resistor
        foreach {net x dir} [list $inner [expr {$right + 0.6}] down $outer [expr {$x1 - 0.6}] up] {
            lappend items [list 0 bridge [expr {$sign * $x}] [expr {$sign * ($x < $right ? $x1 + 1.0 : $right - 1.0)}] 1.815]
            lappend terminals [list $net [expr {$sign * $x}] 1.815 $dir m1]
        }
        foreach y {0.645 2.985} {
            lappend items [list 0 li [expr {$sign * ($right - 1.08)}] [expr {$sign * $ring}] $y]
            lappend items [list 0 li [expr {$sign * ($x1 + 1.08)}] [expr {$sign * ($x1 - 1.0)}] $y]
        }
        lappend items [list 0 column psub [expr {$sign * ($x1 - 1.0)}] 0.645 2.985]
    }
    return [dict create height 3.63 items $items terminals $terminals edge [expr {$right - $length - 1.2}]]
}

# The MIM row: p-half capacitors from the centre line outwards, the n half mirrored. Each
# plate reaches the channel above on metal3; the CMFB integral plates also join on metal4
# below the row, where vgi leaves the cell.
proc place_mims {names} {
    global device
    set items {}
    set terminals {}
    set height 0.0
    set x -0.9
    foreach name $names {
        set w [dict get $device $name w]
        set l [dict get $device $name l]
        set half_w [expr {($w + 1.86) / 2.0}]
        set half_l [expr {($l + 0.4) / 2.0}]
        set xc [expr {$x - $half_w}]
        set yc [expr {1.6 + $half_l}]
        set height [expr {max($height, 2.0 * $half_l + 3.6)}]
        foreach mirror {0 1} {
            set capacitor [expr {$mirror ? [twin $name] : $name}]
            set sign [expr {$mirror ? -1 : 1}]
            lassign [dict get $device $capacitor nets] top bottom
            mark $capacitor
            lappend items [list 0 mim $capacitor [expr {$sign * $xc}] $yc $mirror]
            # unrelated metal3 keeps 1.2 um from a bottom plate and 1.34 um from the capacitor
            set xt [expr {$sign * ($xc - $half_w + 0.8)}]
            set ytop [expr {$yc + $half_l}]
            lappend items [list 0 m4 $xt [expr {$ytop - 0.5}] [expr {$ytop + 1.76}] $top]
            lappend terminals [list $top $xt [expr {$ytop + 1.6}] up m3via]
            lappend terminals [list $bottom [expr {$sign * ($xc + $half_w - 1.2)}] $ytop up m3]
            if {$top eq "vgi"} {
                lappend items [list 0 m4 $xt 0.4 [expr {$yc - $half_l + 0.6}] $top]
            }
        }
        set x [expr {$xc - $half_w - 1.5}]
    }
    return [dict create height $height items $items terminals $terminals edge $x]
}

# Build the rows in x

set built {}
foreach {name left centre} $rows {
    switch $name {
        mim { set row [place_mims $mims] }
        levelshift { set row [place_res R1 $res_right $ring_x] }
        default { set row [place_row $left $centre] }
    }
    if {$name eq [lindex $quad 0]} {
        set mb [layout_group [lindex $left 0]]
        set ring_x [expr {-$centre_gap / 2.0 - [dict get $mb width] - 1.07 - 0.6}]
        set res_right [expr {$ring_x - 1.2}]
    }
    lappend built $name $row
}
set row_names [dict keys $built]
set last_row [expr {[llength $row_names] - 1}]

# Every device placed exactly as often as it has fingers
dict for {name info} $device {
    if {[dict get $info placed] != [dict get $info nf]} {
        error "$name placed [dict get $info placed] times for [dict get $info nf] fingers"
    }
}

# Channels: channel i runs above row i, so a row sends its upward terminals to its own
# channel and its downward ones to the channel below
set channel_terms [lrepeat [llength $row_names] {}]
set index 0
foreach {name row} $built {
    foreach terminal [dict get $row terminals] {
        lassign $terminal net x y dir layer
        set channel [expr {$dir eq "up" ? $index : $index - 1}]
        if {$channel < 0} { error "$name sends $net below the cell" }
        lset channel_terms $channel [concat [lindex $channel_terms $channel] \
            [list [list $net $x $y $dir $layer $index]]]
    }
    incr index
}

# The tile's half width: the widest row, with room for the guard ring
set half_width 0.0
foreach {name row} $built { set half_width [expr {max($half_width, -[dict get $row edge])}] }
set half_width [expr {ceil($half_width + 1.6)}]

# Risers on metal3 join a net's tracks in different channels, a global line's tracks to its
# line, and a port to the top edge. A p-half net rises near the middle of its terminals and its
# twin at the mirror place; a shared net takes a mirrored pair where its terminals are mirrored.
# Risers keep off the MB quad, whose wells are the signal inputs, except vgmb on the centre line.
set top_ports {inp inn outp outn vgmb}
foreach channel_list $channel_terms {
    foreach terminal $channel_list { lappend all_terms $terminal }
}
set net_chans {}
set index 0
foreach channel_list $channel_terms {
    foreach terminal $channel_list { dict lappend net_chans [lindex $terminal 0] $index }
    incr index
}
dict for {net list} $net_chans { dict set net_chans $net [lsort -integer -unique $list] }

# each global line runs in the channel that holds most of its terminals
set home {}
foreach net $globals {
    set count {}
    foreach terminal $all_terms { if {[lindex $terminal 0] eq $net} { dict incr count [lindex $terminal 5] } }
    set best ""
    set index 0
    foreach channel_list $channel_terms {
        set n [llength [lsearch -all -index 0 -exact $channel_list $net]]
        if {$n > 0 && ($best eq "" || $n > [lindex $best 1])} { set best [list $index $n] }
        incr index
    }
    if {$best eq ""} { error "global $net has no terminal" }
    dict set home $net [lindex $best 0]
}

set quad_rows [lmap name $quad {lsearch -exact $row_names $name}]
set quad_lo [expr {[lindex $quad_rows 0] - 1}]
set quad_hi [lindex $quad_rows end]
set risers {}
proc riser_free {net x lo hi} {
    global risers riser_pitch half_width ring_x quad_lo quad_hi
    if {abs($x) > $half_width - 1.0} { return 0 }
    if {$net ni {vgmb wellp welln} && $hi > $quad_lo && $lo < $quad_hi && abs($x) < -$ring_x + 0.8} { return 0 }
    foreach riser $risers {
        lassign $riser other ox olo ohi
        # a net's own risers may coincide, but not stand closer than the pitch
        set gap [expr {abs($ox - $x)}]
        if {($other ne $net || $gap > 1e-6) && $gap < $riser_pitch && $lo <= $ohi && $olo <= $hi} { return 0 }
    }
    return 1
}
proc add_riser {net x lo hi {pair 0}} {
    global risers riser_pitch
    for {set step 0} {$step < 400} {incr step} {
        set try [expr {$x + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $riser_pitch}]
        if {$try > -$riser_pitch / 2.0 && $pair} continue
        if {[riser_free $net $try $lo $hi] && (!$pair || [riser_free [twin $net] [expr {-$try}] $lo $hi])} {
            lappend risers [list $net $try $lo $hi]
            if {$pair} { lappend risers [list [twin $net] [expr {-$try}] $lo $hi] }
            return
        }
    }
    error "no room for a riser of $net near $x"
}

# capacitor plates already stand on metal3 in the lowest channel
foreach terminal [lindex $channel_terms 0] {
    lassign $terminal net x y dir layer
    if {[string match m3* $layer]} { lappend risers [list $net $x 0 0] }
}

proc is_p {net} {
    global twins
    if {[string match x1/* $net]} { return 1 }
    expr {[lsearch -exact $twins $net] % 2 == 0}
}
proc p_half {net} {
    global all_terms
    lmap terminal $all_terms {
        if {[lindex $terminal 0] ne $net || [lindex $terminal 1] > 0} continue
        lindex $terminal 1
    }
}
proc median {values} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {[llength $sorted] / 2}]
}
# a global line rises to its line from each other channel near its terminals there, a pair
# where it has terminals on both sides
set done $globals
foreach net $globals {
    foreach channel [dict get $net_chans $net] {
        if {$channel == [dict get $home $net]} continue
        set lo [expr {min($channel, [dict get $home $net])}]
        set hi [expr {max($channel, [dict get $home $net])}]
        set xs [lmap terminal [lindex $channel_terms $channel] {
            if {[lindex $terminal 0] eq $net} {lindex $terminal 1} else continue
        }]
        set left [lmap x $xs {if {$x < -1.0} {set x} else continue}]
        set right [lmap x $xs {if {$x > 1.0} {set x} else continue}]
        if {[llength $left] && [llength $right]} {
            add_riser $net [median $left] $lo $hi 1
        } else {
            add_riser $net [median $xs] $lo $hi
        }
    }
}

foreach net [concat vgmb [lsort [dict keys $net_chans]]] {
    if {$net in $done} continue
    set chans [dict get $net_chans $net]
    if {[dict exists $home $net]} { set chans [lsort -integer -unique [concat $chans [dict get $home $net]]] }
    set lo [lindex $chans 0]
    set hi [expr {$net in $top_ports ? $last_row + 1 : [lindex $chans end]}]
    set twin_net [twin $net]
    lappend done $net $twin_net
    if {$lo == $hi} continue
    if {$twin_net ne $net && ![is_p $net]} { lassign [list $twin_net $net] net twin_net }
    set xs [p_half $net]
    if {$net eq "vgmb"} {
        add_riser $net 0.0 $lo $hi
    } elseif {$twin_net ne $net} {
        if {![llength $xs]} { error "$net has no terminal in the p half" }
        add_riser $net [median $xs] $lo $hi 1
    } else {
        # a shared net: a mirrored pair if it has terminals on both sides, else one riser
        set mirrored [expr {[llength [lmap x $xs {if {$x < -1.0} {set x} else continue}]] > 0}]
        foreach terminal $all_terms {
            lassign $terminal other x
            if {$other eq $net && $x > 1.0} { incr mirrored }
        }
        set mirrored [expr {$mirrored > 1}]
        if {$mirrored && [llength $xs]} {
            add_riser $net [median $xs] $lo $hi 1
        } else {
            add_riser $net [median [lmap terminal $all_terms {
                if {[lindex $terminal 0] eq $net} {lindex $terminal 1} else continue}]] $lo $hi
        }
    }
}

# Tracks: each channel stacks its nets in slots of metal2, nets from the row below at the
# bottom, from the row above at the top. A twin pair takes one slot, mirrored.
proc track_width {net channel} {
    global supplies home track_width
    if {[dict exists $supplies $net] && [dict get $home $net] == $channel} { return [dict get $supplies $net] }
    return $track_width
}

# whether two lists of intervals {a b} come closer than a via's room
proc overlap {one two} {
    foreach a $one {
        foreach b $two {
            if {[lindex $a 0] < [lindex $b 1] + 1.2 && [lindex $b 0] < [lindex $a 1] + 1.2} { return 1 }
        }
    }
    return 0
}

set tracks {}
set channel_height {}
set index 0
foreach channel_list $channel_terms {
    set span {}
    set zone {}
    foreach terminal $channel_list {
        lassign $terminal net x y dir
        dict lappend span $net $x
        dict set zone $net [expr {![dict exists $zone $net] || [dict get $zone $net] eq $dir ? $dir : "both"}]
    }
    set rising {}
    foreach riser $risers {
        lassign $riser net x lo hi
        if {$lo <= $index && $index <= $hi && [dict exists $span $net]} {
            dict lappend span $net $x
            dict lappend rising $net $x
        }
    }
    dict for {net channel} $home {
        if {$channel == $index} {
            dict lappend span $net [expr {-$half_width}] $half_width
            if {![dict exists $zone $net]} { dict set zone $net both }
        }
    }

    # each net's track segments: one, or one on each side for a global line that rises on both
    # sides to its line and has nothing near the centre line, so that no such track crosses
    # the MB quad; vgi, whose plates join on metal4 below the MIM row, splits above that row too
    set segments {}
    dict for {net xs} $span {
        set sides [list [lmap x $xs {if {$x < 0} {set x} else continue}] [lmap x $xs {if {$x > 0} {set x} else continue}]]
        set ups [expr {[dict exists $rising $net] ? [dict get $rising $net] : {}}]
        set apart [expr {([dict exists $home $net] && [dict get $home $net] != $index
                || $net eq "vgi" && $index == 0)
            && [tcl::mathfunc::min {*}[lmap x $xs {expr {abs($x)}}]] > 1.0
            && [llength [lmap x $ups {if {$x < 0} {set x} else continue}]]
            && [llength [lmap x $ups {if {$x > 0} {set x} else continue}]]}]
        if {$apart} {
            dict set segments $net [lmap side $sides {list [tcl::mathfunc::min {*}$side] [tcl::mathfunc::max {*}$side]}]
        } else {
            dict set segments $net [list [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]
        }
    }

    # units: a twin pair or a shared net, packed lowest zone first, then leftmost
    set units {}
    set taken {}
    dict for {net xs} $span {
        set other [twin $net]
        if {$net in $taken} continue
        lappend taken $net $other
        set members [expr {$other ne $net && [dict exists $span $other] ? [list $net $other] : [list $net]}]
        # twins whose tracks would overlap, where they cross the centre line, go apart
        if {[llength $members] == 2 && [overlap [dict get $segments $net] [dict get $segments $other]]} {
            set members [list [list $net] [list $other]]
        } else {
            set members [list $members]
        }
        foreach unit $members {
            set rank 1
            set zones [lsort -unique [lmap m $unit {dict get $zone $m}]]
            if {$zones eq "up"} { set rank 0 }
            if {$zones eq "down"} { set rank 2 }
            set start [tcl::mathfunc::min {*}[concat {*}[lmap m $unit {dict get $span $m}]]]
            set first [lsearch -exact $track_order [lindex $unit 0]]
            if {$first >= 0} { set start [expr {-1e6 + $first}] }
            lappend units [list $rank $start $unit]
        }
    }
    set slots {}
    foreach unit [lsort -index 1 -real [lsort -index 0 -integer $units]] {
        lassign $unit rank start members
        for {set s 0} {$s < [llength $slots]} {incr s} {
            lassign [lindex $slots $s] srank used
            if {$srank != $rank} continue
            set fits 1
            foreach m $members {
                if {[overlap [dict get $segments $m] $used]} { set fits 0 }
            }
            if {$fits} break
        }
        if {$s == [llength $slots]} { lappend slots [list $rank {} {}] }
        lassign [lindex $slots $s] srank used nets
        foreach m $members {
            lappend used {*}[dict get $segments $m]
            lappend nets $m
        }
        lset slots $s [list $rank $used $nets]
    }
    # slots bottom up by zone, then y within the channel
    set y 0.5
    foreach slot [lsort -index 0 -integer $slots] {
        set width 0.0
        foreach net [lindex $slot 2] { set width [expr {max($width, [track_width $net $index])}] }
        set y [expr {$y + $width / 2.0}]
        foreach net [lindex $slot 2] {
            dict set tracks $index $net [list $y [track_width $net $index] [dict get $segments $net]]
        }
        set y [expr {$y + $width / 2.0 + $track_space}]
    }
    lappend channel_height [expr {$y + 0.1}]
    incr index
}

# Heights: rows and channels bottom up
set y 0.0
set row_y {}
set chan_y {}
set index 0
foreach {name row} $built {
    lappend row_y $y
    set y [expr {$y + [dict get $row height]}]
    lappend chan_y $y
    set y [expr {$y + [lindex $channel_height $index]}]
    incr index
}
set cell_top [expr {ceil($y)}]
proc track_y {channel net} {
    global tracks chan_y
    expr {[lindex $chan_y $channel] + [lindex [dict get $tracks $channel $net] 0]}
}

# Drawing

load bdota
box 0 0 0 0

# The kit's procedures draw at the origin of the edit cell, so each geometry is drawn once in
# its own cell and placed
proc place {cell x y orient draw parameters} {
    if {$cell ni [cellname list allcells]} {
        load $cell
        box 0 0 0 0
        $draw $parameters
        load bdota
    }
    set x [format %.4f [expr {round($x / 0.0025) * 0.0025}]]
    set y [format %.4f [expr {round($y / 0.0025) * 0.0025}]]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}
proc cell_name {args} { string map {. p} [join [concat bdota $args] _] }

set wells {}
set index 0
foreach {name row} $built {
    set base [lindex $row_y $index]
    foreach item [dict get $row items] {
        set item [lassign $item lift kind]
        set b [expr {$base + $lift}]
        switch $kind {
            island {
                lassign $item model w l nf topc xl y1 cover
                set offset [expr {([gate_offset $model] + 0.035) / 2.0}]
                set width [island_width $l $nf]
                set yc [expr {$b + $y1 + $w / 2.0 + ($topc ? $offset : -$offset)}]
                set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
                    [list w $w l $l nf $nf guard 0 topc $topc botc [expr {!$topc}] \
                    diffcov $cover viadrn $cover viasrc $cover]]
                place [cell_name $model w$w l$l nf$nf [expr {$topc ? "t" : "b"}] c$cover] [expr {$xl + $width / 2.0}] $yc 0 \
                    sky130::sky130_fd_pr__${model}_draw $parameters
            }
            tap {
                lassign $item well xa xb y
                tap_strip $well $xa $xb [expr {$b + $y}]
            }
            nwell {
                lassign $item net x1 y1 x2 y2
                rect nwell $x1 [expr {$b + $y1}] $x2 [expr {$b + $y2}]
                if {$net in {wellp welln}} {
                    lappend wells [list $net [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {2 * ($x2 - $x1 + $y2 - $y1)}]]
                }
            }
            res {
                lassign $item resistor xc yc
                set kind [dict get $device $resistor model]
                set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
                    [list l [dict get $device $resistor l] nx 3 guard 0]]
                place [cell_name $kind l[dict get $device $resistor l] nx3] $xc [expr {$b + $yc}] 90 \
                    sky130::sky130_fd_pr__${kind}_draw $parameters
            }
            bus {
                set xs [lassign $item x1 x2 y]
                rect m2 [expr {$x1 - 0.3}] [expr {$b + $y - 0.18}] [expr {$x2 + 0.3}] [expr {$b + $y + 0.18}]
                foreach x $xs { via_at via1 $x [expr {$b + $y}] }
            }
            tie {
                lassign $item xs ys xg yg
                rect m1 [expr {$xs - 0.13}] [expr {$b + $ys}] [expr {$xs + 0.13}] [expr {$b + $yg}]
                rect m1 $xs [expr {$b + $yg - 0.12}] [expr {$xg + ($xg > $xs ? 0.2 : -0.2)}] [expr {$b + $yg + 0.12}]
            }
            bridge {
                lassign $item x1 x2 y
                rect m1 $x1 [expr {$b + $y - 0.13}] $x2 [expr {$b + $y + 0.13}]
            }
            li {
                lassign $item x1 x2 y
                rect li $x1 [expr {$b + $y - 0.15}] $x2 [expr {$b + $y + 0.15}]
            }
            column {
                lassign $item kind x y1 y2
                tap_column $kind $x [expr {$b + $y1}] [expr {$b + $y2}]
            }
            mim {
                lassign $item capacitor xc yc mirror
                set w [dict get $device $capacitor w]
                set l [dict get $device $capacitor l]
                set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
                place [cell_name cap_mim_m3_1 w$w l$l] $xc [expr {$b + $yc}] [expr {$mirror ? "h" : 0}] \
                    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
            }
            m4 {
                lassign $item x y1 y2
                rect m4 [expr {$x - 0.25}] [expr {$b + $y1}] [expr {$x + 0.25}] [expr {$b + $y2}]
            }
        }
    }
    incr index
}

# Stubs from each terminal to its track, checked against each other in every channel
set index 0
foreach channel_list $channel_terms {
    set stubs {}
    foreach terminal $channel_list {
        lassign $terminal net x y dir layer row
        set y [expr {[lindex $row_y $row] + $y}]
        set yt [track_y $index $net]
        switch $layer {
            m1 - tap - bus {
                if {$layer eq "tap"} { via_at mcon $x $y }
                if {$layer eq "bus"} { via_at via1 $x $y }
                set inside [expr {$layer in {tap bus} ? 0 : $dir eq "up" ? -0.1 : 0.1}]
                rect m1 [expr {$x - 0.13}] [expr {$y + $inside}] [expr {$x + 0.13}] [expr {$yt + ($dir eq "up" ? 0.13 : -0.13)}]
                via_at via1 $x $yt
                foreach stub $stubs {
                    lassign $stub other ox oy1 oy2
                    if {$other ne $net && abs($ox - $x) < 0.45 && min($y, $yt) < $oy2 && $oy1 < max($y, $yt)} {
                        error "stubs of $net and $other meet at x = $x in channel $index"
                    }
                }
                lappend stubs [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
            }
            m3 - m3via {
                if {$layer eq "m3via"} { via_at via3 $x $y }
                rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$yt + 0.14}]
                via_at via2 $x $yt
            }
        }
    }
    incr index
}

# Tracks on metal2; a global line runs from edge to edge
dict for {channel nets} $tracks {
    dict for {net track} $nets {
        lassign $track y width segments
        set y [expr {[lindex $chan_y $channel] + $y}]
        if {[dict exists $home $net] && [dict get $home $net] == $channel} {
            rect m2 [expr {-$half_width}] [expr {$y - $width / 2.0}] $half_width [expr {$y + $width / 2.0}]
        } else {
            foreach segment $segments {
                lassign $segment a b
                rect m2 [expr {$a - 0.4}] [expr {$y - $width / 2.0}] [expr {$b + 0.4}] [expr {$y + $width / 2.0}]
            }
        }
    }
}

# Risers, with a via onto every track of their net that they cross
foreach riser $risers {
    lassign $riser net x lo hi
    if {$lo == $hi && $lo == 0 && ![dict exists $net_chans $net]} continue
    set ys {}
    for {set channel $lo} {$channel <= min($hi, $last_row)} {incr channel} {
        if {[dict exists $tracks $channel $net]} { lappend ys [track_y $channel $net] }
    }
    if {$lo == $hi} continue
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {$hi > $last_row ? $cell_top : [tcl::mathfunc::max {*}$ys]}]
    rect m3 [expr {$x - $riser_width / 2.0}] [expr {$y1 - 0.2}] [expr {$x + $riser_width / 2.0}] [expr {$y2 + ($hi > $last_row ? 0 : 0.2)}]
    foreach y $ys { via_at via2 $x $y }
    if {$hi > $last_row} {
        box [grid [expr {$x - 0.1}]]um [grid [expr {$cell_top - 0.3}]]um [grid [expr {$x + 0.1}]]um ${cell_top}um
        label $net n metal3
    }
}

# The CMFB integral plates join on metal4 below the MIM row, where vgi leaves the cell
set vgi_x [lmap terminal [lindex $channel_terms 0] {
    if {[lindex $terminal 0] eq "vgi" && [lindex $terminal 4] eq "m3via"} {lindex $terminal 1} else continue
}]
rect m4 [expr {[tcl::mathfunc::min {*}$vgi_x] - 0.25}] 0.4 [expr {[tcl::mathfunc::max {*}$vgi_x] + 0.25}] 0.9
rect m4 -0.25 0 0.25 0.9
box -0.1um 0um 0.1um 0.2um
label vgi s metal4

# Guard ring of substrate taps around the NMOS band, joined to every row's tap strip
set band [lmap name $nmos_band {lsearch -exact $row_names $name}]
set ring_bottom [expr {[lindex $row_y [lindex $band 0]] + 0.3}]
set ring_top [expr {[lindex $chan_y [lindex $band end]] + 0.45}]
set ring_side [expr {$half_width - 0.6}]
foreach index $band { tap_strip psub [expr {-$ring_side}] $ring_side [expr {[lindex $row_y $index] + 0.3}] }
tap_strip psub [expr {-$ring_side}] $ring_side $ring_top
tap_column psub [expr {-$ring_side}] $ring_bottom $ring_top
tap_column psub $ring_side $ring_bottom $ring_top

# Ring of substrate taps around the MB quad
set low [lindex $quad_rows 0]
set high [lindex $quad_rows end]
set mb_low [layout_group [lindex $rows [expr {[lsearch -exact $rows [lindex $quad 0]] + 1}] 0]]
set mb_high [layout_group [lindex $rows [expr {[lsearch -exact $rows [lindex $quad end]] + 1}] 0]]
set quad_bottom [expr {[lindex $chan_y $low] - ([dict get $mb_low top] - [dict get $mb_low bottom]) - 0.6}]
set quad_top [expr {[lindex $row_y $high] + [dict get $mb_high top] - [dict get $mb_high bottom] + 0.6}]
tap_strip psub $ring_x [expr {-$ring_x}] $quad_bottom
tap_strip psub $ring_x [expr {-$ring_x}] $quad_top
tap_column psub $ring_x $quad_bottom $quad_top
tap_column psub [expr {-$ring_x}] $quad_bottom $quad_top

# Labels: global lines at the left edge, inner nets on a track
foreach net $globals {
    set y [track_y [dict get $home $net] $net]
    box [grid [expr {-$half_width}]]um [grid [expr {$y - 0.1}]]um [grid [expr {-$half_width + 0.2}]]um [grid [expr {$y + 0.1}]]um
    label $net w metal2
}
foreach net $labelled {
    dict for {channel nets} $tracks {
        if {![dict exists $nets $net]} continue
        lassign [dict get $nets $net] y width segments
        set a [lindex $segments 0 0]
        set y [expr {[lindex $chan_y $channel] + $y}]
        box [grid [expr {$a - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$a + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $net c metal2
        break
    }
}

# Geometry for the benches and the finger merge: the MB wells, every finger's diffusion
# ends for the stress terms, the twin nets and the global lines
file mkdir build/layout
set channel [open build/layout/bdota.geometry w]
puts $channel "# bdota as drawn by layout/bdota.tcl: wells (net, um2, um), fingers (model w l d g s b sa sb), twins, lines"
foreach well $wells { puts $channel "well [lindex $well 0] [format %.4f [lindex $well 1]] [format %.4f [lindex $well 2]]" }
foreach finger $stress { puts $channel "finger $finger" }
dict for {name info} $device {
    foreach net [dict get $info nets] {
        if {[twin $net] ne $net && ![info exists written($net)] && ![info exists written([twin $net])]} {
            puts $channel "twin [flat $net] [flat [twin $net]]"
            set written($net) 1
        }
    }
}
foreach net $globals { puts $channel "line $net" }
close $channel

gds write build/layout/bdota.gds
puts "bdota: [format %.1f [expr {2 * $half_width}]] x [format %.1f $cell_top] um, [llength $risers] risers"
quit -noprompt
