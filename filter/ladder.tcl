#!/usr/bin/env tclsh
# Third-order elliptic ladder of REELF: prototype elements and the gm-C capacitors
#
# The ladder is Rs, shunt C1, series L2 with C2 across it, shunt C3, RL, with Rs = RL = 1.
# The characteristic function is the third-order elliptic one,
#   K(w) = eps R(w),  R(w) = c w (w^2 - z^2) / (w^2 - (ws/z)^2),
# whose zero z is chosen so that R swings to -1 inside the passband (equiripple), and
# R(1) = 1. The elements follow from |K|^2 = 1/|S21|^2 - 1 matched at two frequencies with
# L2 C2 placed on the transmission zero ws/z.

namespace eval ladder {
    variable ripple_db 1.0
    variable ws 1.94
}

# Elliptic characteristic function
proc ladder::rfun {w z ws} {
    set p2 [expr {($ws / $z) ** 2}]
    set c [expr {(1.0 - $p2) / (1.0 - $z * $z)}]
    return [expr {$c * $w * ($w * $w - $z * $z) / ($w * $w - $p2)}]
}

# Interior extremum of R inside (0, z)
proc ladder::extremum {z ws} {
    set p2 [expr {($ws / $z) ** 2}]
    set b [expr {$z * $z - 3.0 * $p2}]
    set disc [expr {$b * $b - 4.0 * $z * $z * $p2}]
    set u [expr {(-$b - sqrt($disc)) / 2.0}]
    return [expr {sqrt($u)}]
}

# Zero z that makes the ripple equal: R(extremum) = -1
proc ladder::zero {ws} {
    set lo 0.05
    set hi 0.999
    for {set i 0} {$i < 200} {incr i} {
        set z [expr {0.5 * ($lo + $hi)}]
        set r [rfun [extremum $z $ws] $z $ws]
        if {$r < -1.0} { set hi $z } else { set lo $z }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Complex helpers on {re im} pairs
proc ladder::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ladder::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ladder::cinv {a} {
    lassign $a ar ai
    set m [expr {$ar * $ar + $ai * $ai}]
    list [expr {$ar / $m}] [expr {-$ai / $m}]
}
proc ladder::cabs2 {a} { expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2} }

# S21 of the doubly terminated ladder at w
proc ladder::s21 {w c1 l2 c2 c3} {
    set y3 [list 1.0 [expr {$w * $c3}]]
    set y2 [list 0.0 [expr {$w * $c2 - 1.0 / ($w * $l2)}]]
    set zright [cadd [cinv $y2] [cinv $y3]]
    set y1 [cadd [list 0.0 [expr {$w * $c1}]] [cinv $zright]]
    set v1 [cinv [cadd [list 1.0 0.0] $y1]]
    set v3 [cmul $v1 [cinv [cmul $y3 $zright]]]
    return [cmul [list 2.0 0.0] $v3]
}

proc ladder::k2 {w c1 l2 c2 c3} { expr {1.0 / [cabs2 [s21 $w $c1 $l2 $c2 $c3]] - 1.0} }

# Symmetric ladder (C3 = C1) that realises eps R(w)
proc ladder::prototype {} {
    variable ripple_db
    variable ws
    set eps2 [expr {10.0 ** ($ripple_db / 10.0) - 1.0}]
    set z [zero $ws]
    set wz [expr {$ws / $z}]
    set points {1.0 0.5}
    foreach w $points { lappend target [expr {$eps2 * [rfun $w $z $ws] ** 2}] }

    # Newton on (C1, L2), C2 from the transmission zero
    set x [list 1.7 0.9]
    for {set iter 0} {$iter < 60} {incr iter} {
        lassign $x c1 l2
        set residual {}
        foreach w $points t $target {
            lappend residual [expr {log([k2 $w $c1 $l2 [expr {1.0 / ($wz * $wz * $l2)}] $c1]) - log($t)}]
        }
        set jac {}
        foreach k {0 1} {
            set xp $x
            lset xp $k [expr {[lindex $x $k] * 1.000001}]
            lassign $xp pc1 pl2
            set column {}
            foreach w $points t $target r $residual {
                set rp [expr {log([k2 $w $pc1 $pl2 [expr {1.0 / ($wz * $wz * $pl2)}] $pc1]) - log($t)}]
                lappend column [expr {($rp - $r) / ([lindex $x $k] * 1e-6)}]
            }
            lappend jac $column
        }
        lassign [lindex $jac 0] a c
        lassign [lindex $jac 1] b d
        lassign $residual r0 r1
        set det [expr {$a * $d - $b * $c}]
        set dx0 [expr {($d * $r0 - $b * $r1) / $det}]
        set dx1 [expr {($a * $r1 - $c * $r0) / $det}]
        set x [list [expr {$c1 - $dx0}] [expr {$l2 - $dx1}]]
        if {abs($dx0) + abs($dx1) < 1e-12} break
    }
    lassign $x c1 l2
    set c2 [expr {1.0 / ($wz * $wz * $l2)}]

    # Check against the characteristic function away from the matched points
    set worst 0.0
    foreach w {0.2 0.7 0.9 1.5 2.5 4.0} {
        set want [expr {10.0 * log10(1.0 + $eps2 * [rfun $w $z $ws] ** 2)}]
        set got [expr {10.0 * log10(1.0 + [k2 $w $c1 $l2 $c2 $c1])}]
        set worst [expr {max($worst, abs($want - $got))}]
    }
    if {$worst > 1e-6} { error "ladder does not realise the elliptic response (off by $worst dB)" }

    set lmin [expr {abs([rfun $ws $z $ws])}]
    set atten [expr {10.0 * log10(1.0 + $eps2 * $lmin * $lmin)}]
    return [dict create c1 $c1 l2 $l2 c2 $c2 c3 $c1 zero $z wz $wz atten_db $atten eps2 $eps2]
}

# cap_mim_m3_1 drawn size for a capacitance: square, with the model's width bias
proc ladder::mim {farads} {
    set area_um2 [expr {$farads / 2e-15}]
    set side [expr {sqrt($area_um2) - 0.15}]
    return [format %.2f $side]
}

# Per-side capacitance of each node in the half circuit, and what the units add to it.
# Node 1: outputs of gin (2), gs, two readers of node L; inputs of gs and the L writer.
# Node 3: outputs of gl and two readers; inputs of gl and the L writer; the load.
# Node L: outputs of the two writers; inputs of the four readers; CL doubled.
# C2 is floating between nodes 1 and 3 and carries no unit capacitance.
proc ladder::node_caps {p g fc cin cout cload} {
    set wc [expr {2.0 * acos(-1) * $fc}]
    list \
        c1 [expr {[dict get $p c1] * $g / $wc}] [expr {5 * $cout + 2 * $cin}] \
        c3 [expr {[dict get $p c3] * $g / $wc}] [expr {3 * $cout + 2 * $cin + $cload}] \
        cl [expr {2.0 * [dict get $p l2] * $g / $wc}] [expr {2 * $cout + 4 * $cin}] \
        c2 [expr {[dict get $p c2] * $g / $wc}] 0.0
}

proc ladder::main {argv} {
    set opts [dict create -g "" -fc 1e6 -cin 0 -cout 0 -cload 1e-12 -tau 0]
    foreach {key value} $argv {
        if {![dict exists $opts $key]} { error "unknown option $key" }
        dict set opts $key [spice_number $value]
    }
    set p [prototype]
    puts [format "prototype  C1 = %.4f  L2 = %.4f  C2 = %.4f  C3 = %.4f  (1 ohm, 1 rad/s)" \
        [dict get $p c1] [dict get $p l2] [dict get $p c2] [dict get $p c3]]
    puts [format "zero       reflection zero %.4f, transmission zero %.4f, stopband %.3f dB from %.2f" \
        [dict get $p zero] [dict get $p wz] [dict get $p atten_db] $ladder::ws]
    if {[dict get $opts -g] eq ""} return

    set g [dict get $opts -g]
    set cin [dict get $opts -cin]
    set cout [dict get $opts -cout]
    set cload [dict get $opts -cload]
    set tau [dict get $opts -tau]

    set nodes [node_caps $p $g [dict get $opts -fc] $cin $cout $cload]
    puts [format "scaling    g = %.3g S, fc = %.4g Hz, cin = %.3g F, cout = %.3g F, load %.3g F" \
        $g [dict get $opts -fc] $cin $cout $cload]
    foreach {name total own} $nodes {
        set mim [expr {$total - $own}]
        if {$mim <= 0} { error "node $name: the units alone exceed its capacitance" }
        set line [format "%-4s total %7.3f pF per side, units %6.3f pF, MIM %7.3f pF, W = L = %s um" \
            $name [expr {$total * 1e12}] [expr {$own * 1e12}] [expr {$mim * 1e12}] [mim $mim]]

        # A resistor R in series with the MIM leads by w R Cmim^2 / Ctotal, which cancels a lag w tau
        if {$tau > 0 && $name ne "c2"} {
            set r [expr {$tau * $total / ($mim * $mim)}]
            append line [format ", series %.0f ohm (res_high_po_5p73 L = %s um)" $r [high_po_length $r 5.73]]
        }
        puts $line
    }
}

# res_high_po length for a resistance at tt: two heads of 345.83 ohm um over the effective
# width plus 325 ohm per square of body, whose length runs 0.247 um long
proc ladder::high_po_length {ohms width} {
    set weff [expr {$width - 0.001}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set length [expr {($ohms - $head) * $weff / 325.0 - 0.247}]
    if {$length < 0.5} { error "$ohms ohm is too short for res_high_po [format %.2f $width] um wide" }
    return [format %.2f $length]
}

# SPICE-style number: 60f, 1p, 95u, 1e6
proc ladder::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {ladder::main $argv} message]} {
        puts stderr "ladder: $message"
        exit 1
    }
}
