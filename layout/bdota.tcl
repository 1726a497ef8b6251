# bdota layout, drawn with the kit's device procedures
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bdota.tcl

# Devices of the schematic
# name model W L fingers drain gate source, W in total and L in um. Fingers keep the
# schematic's width, since the model parameters depend on it, except where matching splits a device: MB's
# halves, one for each well of the cross-quad, take two 6.25 um fingers (the schematic has
# five of 5 um), and each side of the regamp's common-centroid pair two of 5 um (one of 10).
set core_devices {
    M1a  pfet_01v8     12.5 0.5  2  xp    vgmb vddl
    M1b  pfet_01v8     12.5 0.5  2  xp    vgmb vddl
    M21a pfet_01v8     12.5 0.5  2  xn    vgmb vddl
    M21b pfet_01v8     12.5 0.5  2  xn    vgmb vddl
    M2   pfet_01v8_lvt 44   0.55 4  outp  gcp  xp
    M22  pfet_01v8_lvt 44   0.55 4  outn  gcn  xn
    M3   nfet_01v8_lvt 64   0.5  16 outp  vcn  csp
    M23  nfet_01v8_lvt 64   0.5  16 outn  vcn  csn
    M4   nfet_01v8     128  4    32 csp   ibn  vss
    M24  nfet_01v8     128  4    32 csn   ibn  vss
    M5   pfet_01v8     240  3    24 wellp vgls vdd
    M25  pfet_01v8     240  3    24 welln vgls vdd
    M6   nfet_01v8_lvt 8    0.5  2  inp   vcn  lsp
    M26  nfet_01v8_lvt 8    0.5  2  inn   vcn  lsn
    M7   nfet_01v8     16   4    4  lsp   vgln vss
    M27  nfet_01v8     16   4    4  lsn   vgln vss
}
set regamp_devices {
    M1  nfet_01v8     10  1   2 f1   inp tail
    M2  nfet_01v8     10  1   2 f2   inn tail
    M0  nfet_01v8     2   2   1 tail ib  vss
    M3  pfet_01v8     6   2   1 f1   vbp vdd
    M4  pfet_01v8     6   2   1 f2   vbp vdd
    M5  pfet_01v8     4   0.5 1 c1   vcp f1
    M6  pfet_01v8     4   0.5 1 out  vcp f2
    M7  nfet_01v8_lvt 2   0.5 1 c1   vcn m1
    M8  nfet_01v8_lvt 2   0.5 1 out  vcn m2
    M9  nfet_01v8     2   2   1 m1   c1  vss
    M10 nfet_01v8     2   2   1 m2   c1  vss
}
set cmfbamp_devices {
    M1  nfet_01v8_lvt 16  1   2  p   sp  ta
    M2  nfet_01v8_lvt 16  1   2  q   vcm ta
    M3  nfet_01v8_lvt 16  1   2  p   sn  tb
    M4  nfet_01v8_lvt 16  1   2  q   vcm tb
    M5  nfet_01v8     2   2   1  ta  ib  vss
    M6  nfet_01v8     2   2   1  tb  ib  vss
    M7  pfet_01v8_lvt 8   1   8  p   p   vdd
    M8  pfet_01v8_lvt 8   1   8  q   q   vdd
    M9  pfet_01v8_lvt 12  1   12 out p   vdd
    M10 nfet_01v8_lvt 8   0.5 1  vdd vg  out
    M11 nfet_01v8     50  1   5  out nb  vss
    M16 nfet_01v8     1   2   1  pb  ib  vss
    M17 pfet_01v8_lvt 4   1   1  pb  pb  vdd
    M18 pfet_01v8_lvt 4   1   1  nb  pb  vdd
    M19 nfet_01v8     10  1   1  nb  nb  vss
    M12 pfet_01v8_lvt 1   8   1  vg  p   vdd
    M13 pfet_01v8_lvt 1   8   1  nq  q   vdd
    M14 nfet_01v8_lvt 1   5   1  nq  nq  out
    M15 nfet_01v8_lvt 1   5   1  vg  nq  out
}

# Resistors (name, model, L, first and second terminal) and MIM capacitors (name, W, L, top, bottom)
set core_resistors {
    R1  res_high_po_0p69 77 inp wellp
    R21 res_high_po_0p69 77 inn welln
}
set core_capacitors {
    C41 6 6 inn outp
    C42 6 6 inp outn
}
set regamp_capacitors {
    C1 16 16 tail vss
}
set cmfbamp_capacitors {
    C1 16 32 vg vss
    C2 16 32 vg vdd
}

# Subcircuit instances: ports in the schematic's order, and the nets they meet
set regamp_ports  {inp inn out ib vbp vcp vcn vdd vss}
set cmfbamp_ports {sp sn vcm out vg ib vcn vdd vss}
set instances {
    x1  regamp  {vreg xp gcp ibreg vbp vcp vcn vdd vss}
    x21 regamp  {vreg xn gcn ibreg vbp vcp vcn vdd vss}
    x3  cmfbamp {outp outn vcm vgmb vgi ibcm vcn vdd vss}
}

set ports {inp inn outp outn vgmb vgi vreg vcm vgls vgln ibn vcn ibreg ibcm vbp vcp vddl vdd vss}
set labelled {wellp welln xp xn gcp gcn csp csn lsp lsn}

# Floorplan, bottom to top. A row holds groups, each in one well (or the substrate) with one
# tap strip; a group holds islands of shared diffusion, written as finger sequences. "-" is
# a dummy finger, tied to the rail. An island breaks where two fingers share no net.
set rows {
    sinks_a {
        {psub vss {- M4 M4 M24 M24 M4 M4 M24 M24 M24 M24 M4 M4 M24 M24 M4 M4 -}}
    }
    sinks_b {
        {psub vss {- M24 M24 M4 M4 M24 M24 M4 M4 M4 M4 M24 M24 M4 M4 M24 M24 -}}
    }
    sinks_c {
        {psub vss {- M24 M24 M4 M4 M24 M24 M4 M4 M4 M4 M24 M24 M4 M4 M24 M24 -}}
    }
    sinks_d {
        {psub vss {- M4 M4 M24 M24 M4 M4 M24 M24 M24 M24 M4 M4 M24 M24 M4 M4 -}}
    }
    cascodes {
        {psub vss {-} {M3 M3} {M23 M23} {M3 M3} {M23 M23} {M3 M3} {M23 M23} {M3 M3} {M23 M23}
                  {M23 M23} {M3 M3} {M23 M23} {M3 M3} {M23 M23} {M3 M3} {M23 M23} {M3 M3} {-}
                  {-} {M6} {M26 M26} {M6} {-}}
        {psub vss {- M27 M27 M7 M7 M7 M7 M27 M27 -}}
    }
    regamp_n {
        {psub vss {x1/M1 x1/M2 x1/M2 x1/M1} {x1/M0} {x1/M9 x1/M10} {x1/M7} {x1/M8}}
        {psub vss {x21/M1 x21/M2 x21/M2 x21/M1} {x21/M0} {x21/M9 x21/M10} {x21/M7} {x21/M8}}
    }
    cmfbamp_n {
        {psub vss {x3/M1 x3/M2 x3/M4 x3/M3 x3/M3 x3/M4 x3/M2 x3/M1} {x3/M5 x3/M6}
                   {x3/M11 x3/M11 x3/M11 x3/M11 x3/M11} {x3/M19} {x3/M16} {x3/M10} {x3/M14 x3/M15}}
    }
    cmfbamp_p {
        {nwell vdd {x3/M7 x3/M7 x3/M7 x3/M7 x3/M7 x3/M7 x3/M7 x3/M7}
                   {x3/M8 x3/M8 x3/M8 x3/M8 x3/M8 x3/M8 x3/M8 x3/M8}
                   {x3/M9 x3/M9 x3/M9 x3/M9 x3/M9 x3/M9 x3/M9 x3/M9 x3/M9 x3/M9 x3/M9 x3/M9}
                   {x3/M17 x3/M18} {x3/M12} {x3/M13}}
    }
    cascodes_p {
        {nwell vdd {M2 M2} {M22 M22 M22 M22} {M2 M2} {x1/M3 x1/M4} {x1/M5} {x1/M6}
                   {x21/M3 x21/M4} {x21/M5} {x21/M6}}
    }
    sources_a {
        {nwell vdd {- M5 M5 M25 M25 M5 M5 M25 M25 M5 M5 M25 M25
                   M25 M25 M5 M5 M25 M25 M5 M5 M25 M25 M5 M5 -}}
    }
    sources_b {
        {nwell vdd {- M25 M25 M5 M5 M25 M25 M5 M5 M25 M25 M5 M5
                   M5 M5 M25 M25 M5 M5 M25 M25 M5 M5 M25 M25 -}}
    }
    mb_upper {
        {nwell wellp {M1a M1a}}
        {nwell welln {M21a M21a}}
    }
    mb_lower {
        {nwell welln {M21b M21b}}
        {nwell wellp {M1b M1b}}
    }
    passives {
        {psub vss {res - R1 R21 -}}
        {none {} {mim C41} {mim C42} {mim x3/C1} {mim x3/C2} {mim x1/C1} {mim x21/C1}}
    }
}
set nmos_band {sinks_a sinks_b sinks_c sinks_d cascodes regamp_n cmfbamp_n}

# Order of the trunks from the rows outwards, and of the tracks in a channel. The well nodes
# come first, to keep them short, and quiet lines sit between the two halves of a pair.
set net_order {
    wellp vdd welln vgls inp vss inn vddl outp vcn outn vbp xp vcp xn ibn gcp vreg gcn
    csp vgln csn ibreg lsp ibcm lsn vgmb vcm vgi
}
set pair_space 1.0

# Track and trunk widths: supplies are wider
set wide_nets {vdd 0.8 vss 0.8 vddl 0.8}
set track_width 0.4
set track_space 0.5
set trunk_space 0.6

# Geometry helpers, in um

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc mcon_at {x y} {
    box [grid [expr {$x - 0.085}]]um [grid [expr {$y - 0.085}]]um \
        [grid [expr {$x + 0.085}]]um [grid [expr {$y + 0.085}]]um
    sky130::mcon_draw
}

# Tap strip along x, li only, so that metal1 crosses it freely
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

# Device table: every device of the flattened cell, with its nets

set device {}
proc add_devices {prefix table netmap} {
    global device
    foreach {name model w l fingers d g s} $table {
        set nets {}
        foreach net [list $d $g $s] {
            lappend nets [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : "$prefix$net"}]
        }
        if {$prefix ne ""} {set name $prefix$name}
        dict set device $name [dict create model $model w [expr {double($w) / $fingers}] l $l \
            fingers $fingers placed 0 nets $nets]
    }
}
proc add_capacitors {prefix table netmap} {
    global device
    foreach {name w l top bottom} $table {
        set nets {}
        foreach net [list $top $bottom] {
            lappend nets [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : "$prefix$net"}]
        }
        dict set device $prefix$name [dict create model mim w $w l $l fingers 1 placed 0 nets $nets]
    }
}

set identity {}
foreach net [concat $ports $labelled] {dict set identity $net $net}
add_devices "" $core_devices $identity
add_capacitors "" $core_capacitors $identity
foreach {name kind l one two} $core_resistors {
    set w [string map {p .} [string range $kind end-3 end]]
    dict set device $name [dict create model res kind $kind w $w l $l fingers 1 placed 0 \
        nets [list $one $two]]
}
foreach {instance cell nets} $instances {
    set netmap {}
    foreach port [set ${cell}_ports] net $nets {dict set netmap $port $net}
    add_devices "$instance/" [set ${cell}_devices] $netmap
    if {[info exists ${cell}_capacitors]} {
        add_capacitors "$instance/" [set ${cell}_capacitors] $netmap
    }
}

# Kit geometry of a MOS island drawn at origin x0 y0 with nf fingers
proc gate_contact_offset {model} {
    return [expr {[string match p* $model] ? 0.32 : 0.275}]
}
proc island_width {l nf} {
    return [expr {($nf - 1) * ($l + 0.29) + $l + 0.58}]
}

# Split a finger sequence into islands of shared diffusion.
# Each island: model w l strips gates, with a net for every strip and gate.
proc islands_of {sequence rail_of template} {
    global device
    set real [lsearch -all -inline -not -exact $sequence -]
    set first [expr {[llength $real] ? [lindex $real 0] : $template}]
    set islands {}
    set strips {}
    set gates {}
    set model ""
    set count [llength $sequence]
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $sequence $i]
        if {$finger eq "-"} {
            set m [dict get $device $first model]
            set rail [dict get $rail_of [string index $m 0]]
            lassign [list $rail $rail $rail] d g s
            set w [dict get $device $first w]
            set l [dict get $device $first l]
        } else {
            set m [dict get $device $finger model]
            lassign [dict get $device $finger nets] d g s
            set w [dict get $device $finger w]
            set l [dict get $device $finger l]
            dict set device $finger placed [expr {[dict get $device $finger placed] + 1}]
        }
        set left [lindex $strips end]
        if {$left ne "" && $left ne $d && $left ne $s} {
            lappend islands [list $model $iw $il $strips $gates]
            set strips {}
            set gates {}
            set left ""
        }
        if {[llength $strips] && ($m ne $model || $w != $iw || $l != $il)} {
            error "mixed devices in one island at $finger"
        }
        if {$left eq ""} {
            set next [lindex $sequence [expr {$i + 1}]]
            set after {}
            if {$next eq "-"} {
                set after [list [dict get $rail_of [string index $m 0]]]
            } elseif {$next ne ""} {
                set after [lrange [dict get $device $next nets] 0 0]
                lappend after [lindex [dict get $device $next nets] 2]
            }
            if {[lsearch -exact $after $s] >= 0 && [lsearch -exact $after $d] < 0} {
                lappend strips $d $s
            } else {
                lappend strips $s $d
            }
        } else {
            lappend strips [expr {$left eq $s ? $d : $s}]
        }
        lappend gates $g
        set model $m
        set iw $w
        set il $l
    }
    lappend islands [list $model $iw $il $strips $gates]
    return $islands
}

# The kit's procedures draw at the origin of the edit cell, so every island is its own cell,
# drawn once for each geometry and placed with its origin at x0 y0
proc place {cell x0 y0 draw parameters} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        load $cell
        box 0 0 0 0
        $draw $parameters
        load bdota
    }
    box ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $cell child 0 0 parent ${x0}um ${y0}um
}

proc cell_name {args} {
    return [string map {. p} [join [concat bdota $args] _]]
}

# Terminals gathered while drawing: net, x, y, direction (down or up), layer
set terminals {}
proc terminal {net x y direction {layer m1}} {
    global terminals
    lappend terminals [list $net $x $y $direction $layer]
}

proc draw_mos {model w l strips gates xl ydb} {
    set nf [llength $gates]
    set width [island_width $l $nf]
    set offset [expr {([gate_contact_offset $model] + 0.035) / 2.0}]
    set x0 [grid [expr {$xl + $width / 2.0}]]
    set y0 [grid [expr {$ydb + $w / 2.0 + $offset}]]
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    place [cell_name $model w$w l$l nf$nf] $x0 $y0 sky130::sky130_fd_pr__${model}_draw $parameters
    set yc [expr {$y0 - $offset}]
    set ypad [expr {$yc + $w / 2.0 + [gate_contact_offset $model]}]
    set pitch [expr {$l + 0.29}]
    set xs [expr {$x0 - $width / 2.0 + 0.145}]
    foreach net $strips {
        terminal $net $xs $yc down
        set xs [expr {$xs + $pitch}]
    }
    set xg [expr {$x0 - $width / 2.0 + 0.145 + $pitch / 2.0}]
    foreach net $gates {
        terminal $net $xg $ypad up
        set xg [expr {$xg + $pitch}]
    }
    return [list [expr {$xl + $width}] [expr {$ypad + 0.115}]]
}

proc draw_res {names xl ydb} {
    global device
    set real [lsearch -all -inline -not -exact $names -]
    set kind [dict get $device [lindex $real 0] kind]
    set w [dict get $device [lindex $real 0] w]
    set l [dict get $device [lindex $real 0] l]
    set count [llength $names]
    set pitch [expr {$w + 0.48}]
    set width [expr {($count - 1) * $pitch + $w}]
    set x0 [grid [expr {$xl + $width / 2.0}]]
    set y0 [grid [expr {$ydb + $l / 2.0 + 2.0}]]
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list l $l nx $count guard 0]]
    place [cell_name $kind l$l nx$count] $x0 $y0 sky130::sky130_fd_pr__${kind}_draw $parameters
    set x [expr {$x0 - ($count - 1) * $pitch / 2.0}]
    foreach name $names {
        if {$name eq "-"} {
            lassign {vss vss} top bottom
        } else {
            lassign [dict get $device $name nets] top bottom
            dict set device $name placed 1
        }
        terminal $top $x [expr {$y0 + $l / 2.0 + 1.0}] up
        terminal $bottom $x [expr {$y0 - $l / 2.0 - 1.0}] down
        set x [expr {$x + $pitch}]
    }
    return [list [expr {$xl + $width}] [expr {$y0 + $l / 2.0 + 2.0}]]
}

proc draw_mim {name xl ydb} {
    global device
    set w [dict get $device $name w]
    set l [dict get $device $name l]
    lassign [dict get $device $name nets] top bottom
    dict set device $name placed 1
    set x0 [grid [expr {$xl + $w / 2.0 + 0.93}]]
    set y0 [grid [expr {$ydb + $l / 2.0 + 2.2}]]
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    place [cell_name cap_mim_m3_1 w$w l$l] $x0 $y0 sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    set ybottom [expr {$y0 - $l / 2.0}]
    # top plate leaves on metal4 below the bottom plate, then drops to metal3
    set xt [expr {$x0 - $w / 2.0}]
    rect m4 [expr {$xt - 0.2}] [expr {$ybottom - 1.7}] [expr {$xt + 0.2}] [expr {$ybottom + 1.0}]
    via_at via3 $xt [expr {$ybottom - 1.5}]
    terminal $top $xt [expr {$ybottom - 1.5}] down m3
    terminal $bottom [expr {$x0 + $w / 2.0 + 0.5}] $ybottom down m3
    return [list [expr {$xl + $w + 1.86}] [expr {$y0 + $l / 2.0 + 0.2}]]
}

# Draw

load bdota
box 0 0 0 0
set rail_of {n vss p vdd}
set row_left 0.0
set ybase 0.0
set channels {}
set band_bottom ""
set band_top 0.0
set band_right 0.0
set band_taps {}

proc island_list {group} {
    global rail_of
    set result {}
    set entries [lrange $group 2 end]
    set index -1
    foreach entry $entries {
        incr index
        set kind [lindex $entry 0]
        if {$kind eq "res" || $kind eq "mim"} {
            lappend result [list $kind [lrange $entry 1 end]]
        } else {
            # a lone dummy takes its size from the nearest real finger of the group
            set template ""
            foreach other [concat [lrange $entries $index end] [lreverse [lrange $entries 0 $index]]] {
                set real [lsearch -all -inline -not -exact $other -]
                if {[llength $real]} {set template [lindex $real 0]; break}
            }
            foreach island [islands_of $entry $rail_of $template] {
                lappend result [concat mos $island]
            }
        }
    }
    return $result
}

proc bottom_nets {islands body} {
    global device
    set nets {}
    if {$body ne ""} {lappend nets $body}
    foreach island $islands {
        switch [lindex $island 0] {
            mos {set found [lindex $island 4]}
            res {
                set found {}
                foreach name [lindex $island 1] {
                    lappend found [expr {$name eq "-" ? "vss" : [lindex [dict get $device $name nets] 1]}]
                }
            }
            mim {set found [dict get $device [lindex $island 1 0] nets]}
        }
        foreach net $found {
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
    return $nets
}

proc track_width {net} {
    global wide_nets track_width
    return [expr {[dict exists $wide_nets $net] ? [dict get $wide_nets $net] : $track_width}]
}

# Lay out the tracks of one channel from y upwards; returns the channel's top
proc by_order {nets} {
    global net_order
    set ranked {}
    foreach net $nets {
        set rank [lsearch -exact $net_order $net]
        lappend ranked [list [expr {$rank < 0 ? 1000 : $rank}] $net]
    }
    return [lmap item [lsort -integer -index 0 $ranked] {lindex $item 1}]
}

proc paired {net} {
    return [expr {[lsearch -exact {wellp welln inp inn outp outn xp xn gcp gcn csp csn lsp lsn} $net] >= 0}]
}

proc place_channel {name nets y} {
    global channels track_space pair_space
    set y [expr {$y + 0.3}]
    set tracks {}
    set previous ""
    foreach net [by_order $nets] {
        if {$previous ne "" && [paired $previous] && [paired $net]} {
            set y [expr {$y + $pair_space}]
        }
        set half [expr {[track_width $net] / 2.0}]
        set y [expr {$y + $half}]
        dict set tracks $net [grid $y]
        set y [expr {$y + $half + $track_space}]
        set previous $net
    }
    dict set channels $name $tracks
    return [expr {$y - $track_space + 0.3}]
}

foreach {row groups} $rows {
    set groups_islands {}
    set down {}
    foreach group $groups {
        set islands [island_list $group]
        lappend groups_islands $islands
        foreach net [bottom_nets $islands [lindex $group 1]] {
            if {[lsearch -exact $down $net] < 0} {lappend down $net}
        }
    }

    # bottom channel, tap strip, devices
    set ytap [expr {[place_channel "$row/bottom" $down $ybase] + 0.5}]
    set ydb [expr {$ytap + 0.085 + 0.6}]
    if {[lsearch -exact $nmos_band $row] >= 0} {
        if {$band_bottom eq ""} {set band_bottom $ybase}
        lappend band_taps $ytap
    }
    set start [llength $terminals]
    set xg $row_left
    set ytop $ydb
    foreach group $groups islands $groups_islands {
        lassign $group well body
        set x [expr {$xg + 1.0}]
        set wtop $ydb
        foreach island $islands {
            switch [lindex $island 0] {
                mos {lassign [draw_mos {*}[lrange $island 1 end] $x $ydb] xend top}
                res {lassign [draw_res [lindex $island 1] $x $ydb] xend top}
                mim {lassign [draw_mim [lindex $island 1 0] $x $ydb] xend top}
            }
            set ytop [expr {max($ytop, $top)}]
            set wtop [expr {max($wtop, $top)}]
            set x [expr {$xend + ([lindex $island 0] eq "mim" ? 2.0 : 0.6)}]
        }
        set xe [expr {$x - 0.1}]
        if {$well ne "none"} {
            tap_strip $well $xg $xe $ytap
            mcon_at [expr {$xg + 0.35}] $ytap
            terminal $body [expr {$xg + 0.35}] $ytap down
            # a tall group gets a second strip above the gates, since every diffusion must
            # lie within 15 um of a tap (LU.3)
            if {$wtop - $ydb > 12.0 && [lindex $islands 0 0] eq "mos"} {
                set wtop [expr {$wtop + 0.6}]
                tap_strip $well $xg $xe $wtop
                mcon_at [expr {$xg + 0.35}] $wtop
                rect m1 [expr {$xg + 0.22}] $ytap [expr {$xg + 0.48}] $wtop
                set wtop [expr {$wtop + 0.2}]
                set ytop [expr {max($ytop, $wtop + 0.2)}]
            }
        }
        if {$well eq "nwell"} {
            rect nwell [expr {$xg - 0.5}] [expr {$ytap - 0.5}] [expr {$xe + 0.5}] [expr {$wtop + 0.4}]
        }
        set xg [expr {$xe + ($well eq "nwell" ? 2.5 : 1.2)}]
    }
    set row_right [expr {$xg}]
    if {[lsearch -exact $nmos_band $row] >= 0} {set band_right [expr {max($band_right, $row_right)}]}

    # top channel for gates and upper resistor ends
    set upnets {}
    foreach item [lrange $terminals $start end] {
        lassign $item net x y direction
        if {$direction eq "up" && [lsearch -exact $upnets $net] < 0} {lappend upnets $net}
    }
    set ytrack [expr {$ytop + 0.3}]
    set ynext [place_channel "$row/top" $upnets $ytrack]

    # stubs from each terminal to its track
    foreach item [lrange $terminals $start end] {
        lassign $item net x y direction layer
        set channel [expr {$direction eq "down" ? "$row/bottom" : "$row/top"}]
        set yt [dict get $channels $channel $net]
        set width [expr {$layer eq "m3" ? 0.4 : 0.26}]
        set half [expr {$width / 2.0}]
        if {$direction eq "down"} {
            rect $layer [expr {$x - $half}] [expr {$yt - 0.13}] [expr {$x + $half}] $y
        } else {
            rect $layer [expr {$x - $half}] $y [expr {$x + $half}] [expr {$yt + 0.13}]
        }
        via_at [expr {$layer eq "m3" ? "via2" : "via1"}] $x $yt
        dict lappend spans $channel/$net [grid $x]
    }
    if {[lsearch -exact $nmos_band $row] >= 0} {set band_top $ynext}
    set ybase [expr {$ynext + 0.4}]
    if {$row eq [lindex $nmos_band end]} {set ybase [expr {$ybase + 1.5}]}
}

# Every device must be placed exactly as often as it has fingers
dict for {name info} $device {
    if {[dict get $info placed] != [dict get $info fingers]} {
        error "$name placed [dict get $info placed] times for [dict get $info fingers] fingers"
    }
}

# Trunks on metal3 left of the rows, for nets that meet more than one channel
set net_channels {}
dict for {channel tracks} $channels {
    dict for {net y} $tracks {dict lappend net_channels $net $channel}
}
set xtrunk [expr {$row_left - 2.0}]
set trunk_x {}
foreach net [by_order [dict keys $net_channels]] {
    set list [dict get $net_channels $net]
    if {[llength $list] < 2 && [lsearch -exact $ports $net] < 0} continue
    set width [expr {[dict exists $wide_nets $net] ? 2 * [dict get $wide_nets $net] : 0.4}]
    set xtrunk [expr {$xtrunk - $width / 2.0}]
    dict set trunk_x $net [list [grid $xtrunk] $width]
    set xtrunk [expr {$xtrunk - $width / 2.0 - $trunk_space}]
}

# Tracks on metal2, from the trunk to the last stub
dict for {channel tracks} $channels {
    dict for {net y} $tracks {
        set xs [dict get $spans $channel/$net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $trunk_x $net]} {
            lassign [dict get $trunk_x $net] xt width
            set x1 [expr {$xt - 0.2}]
            via_at via2 $xt $y
        }
        set half [expr {[track_width $net] / 2.0}]
        rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}
dict for {net place} $trunk_x {
    lassign $place xt width
    set ys {}
    foreach channel [dict get $net_channels $net] {lappend ys [dict get $channels $channel $net]}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 [expr {$xt - $width / 2.0}] $y1 [expr {$xt + $width / 2.0}] $y2
}

# Substrate guard ring around the NMOS band, joined in li to each row's tap strip
set ring_left [expr {$row_left - 0.8}]
set ring_right [expr {$band_right}]
set ring_bottom [expr {$band_bottom - 0.6}]
set ring_top [expr {$band_top + 0.6}]
tap_strip psub $ring_left $ring_right $ring_bottom
tap_strip psub $ring_left $ring_right $ring_top
tap_column psub $ring_left $ring_bottom $ring_top
tap_column psub $ring_right $ring_bottom $ring_top
foreach ytap $band_taps {
    rect li $ring_left [expr {$ytap - 0.085}] [expr {$row_left + 0.5}] [expr {$ytap + 0.085}]
}

# Port and net labels on their trunk, else on their first track
proc label_net {net} {
    global trunk_x channels net_channels spans ports
    if {[dict exists $trunk_x $net]} {
        lassign [dict get $trunk_x $net] xt width
        set channel [lindex [dict get $net_channels $net] 0]
        set y [dict get $channels $channel $net]
        box [grid [expr {$xt - 0.1}]]um [grid [expr {$y + 0.2}]]um [grid [expr {$xt + 0.1}]]um [grid [expr {$y + 0.3}]]um
        label $net c metal3
    } elseif {[lsearch -exact $ports $net] < 0} {
        # an inner net on one channel only is labelled on its track
        set channel [lindex [dict get $net_channels $net] 0]
        set y [dict get $channels $channel $net]
        set x [tcl::mathfunc::min {*}[dict get $spans $channel/$net]]
        box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $net c metal2
    } else {
        error "no trunk for $net"
    }
}
foreach net $ports {label_net $net}
foreach net $labelled {
    if {[dict exists $net_channels $net]} {label_net $net}
}

file mkdir build/layout

gds write build/layout/bdota.gds
puts "bdota: [llength $terminals] terminals, [dict size $trunk_x] trunks"
quit -noprompt
