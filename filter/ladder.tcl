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

    # Locked corners: process, temperature, and the resistor and MIM corner (1 high, -1 low)
    variable corners {
        tt      {process tt temp 27 rescap 0}
        ss_cold {process ss temp -40 rescap 1}
        ff_hot  {process ff temp 85 rescap -1}
    }

    # Integrator bench: range 0 is read at 1 MHz, range 1 at 500 kHz
    variable bench_freqs {0 1e6 1 5e5}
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
    set opts [dict create -g "" -fc 1e6 -cin 0 -cout 0 -cload 1e-12 -tau 0 -series nd -width "" -fit ""]
    foreach {key value} $argv {
        if {![dict exists $opts $key]} { error "unknown option $key" }
        if {$key in {-series -fit}} {
            dict set opts $key $value
        } else {
            dict set opts $key [spice_number $value]
        }
    }
    set type [dict get $opts -series]
    set names {high_po res_high_po_5p73 nd res_generic_nd}
    if {![dict exists $names $type]} { error "unknown series resistor $type" }
    set width [dict get $opts -width]
    if {$width eq ""} { set width [dict get {high_po 5.73 nd 5.0} $type] }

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

    # Lag from integrator bench runs: the bench holds one unit on node L's MIM and resistor
    if {[dict get $opts -fit] ne ""} {
        set lags {}
        foreach log [dict get $opts -fit] { lappend lags {*}[bench_lags $log $cout] }
        foreach {name total own} $nodes { if {$name eq "cl"} break }
        set mim [expr {$total - $own}]
        lassign [fit_series $lags $type $width [mim $mim] $cout] ohms low high
        set tau [expr {$ohms * $mim * $mim / $total}]
        puts [format "fit        %d points, lag %.3f ns with %s, phase error left %+.3f to %+.3f degree" \
            [llength $lags] [expr {$tau * 1e9}] $type $low $high]
    }

    foreach {name total own} $nodes {
        set mim [expr {$total - $own}]
        if {$mim <= 0} { error "node $name: the units alone exceed its capacitance" }
        set line [format "%-4s total %7.3f pF per side, units %6.3f pF, MIM %7.3f pF, W = L = %s um" \
            $name [expr {$total * 1e12}] [expr {$own * 1e12}] [expr {$mim * 1e12}] [mim $mim]]

        # A resistor R in series with the MIM leads by w R Cmim^2 / Ctotal, which cancels a lag w tau
        if {$tau > 0 && $name ne "c2"} {
            set r [expr {$tau * $total / ($mim * $mim)}]
            append line [format ", series %.0f ohm (%s W = %s L = %s um)" $r [dict get $names $type] \
                [format %.2f $width] [length $type $r $width]]
        }
        puts $line
    }
}

# Resistance of a kit resistor at a corner, as the combined ngspice models give it.
# res_high_po: one head of 345.83 ohm um (no temperature coefficient, +-12.5 %) and a body of
# 325 ohm/sq (370 high, 277 low) over a width that moves with the poly CD, tnom 30 C.
# res_generic_nd: 120 ohm/sq (+-10 %) over a width that grows by the active CD on each side,
# from 27 C, since ngspice ignores the model's tref. Its temperature coefficient cancels most of
# its corner, which is why the series resistors use it.
proc ladder::resistance {type length width corner} {
    variable corners
    if {![dict exists $corners $corner]} { error "unknown corner $corner" }
    dict with corners $corner {}
    set shift [dict get {tt 0.0 ss 1.0 ff -1.0} $process]
    switch -- $type {
        high_po {
            set weff [expr {$width - 0.001 + 0.011 * $shift - 0.0672 * max(0.69 - $width, 0)}]
            set sheet [expr {$rescap > 0 ? 370.0 : ($rescap < 0 ? 277.0 : 325.0)}]
            set dt [expr {$temp - 30.0}]
            set body [expr {$sheet * ($length + 0.247) / $weff * (1 + 0.514e-3 * $dt + 1.22e-6 * $dt * $dt)}]
            set head [expr {345.8312 * (1 + 0.125 * $rescap) / ($weff + 0.1558)}]
            return [expr {$head + $body}]
        }
        nd {
            set weff [expr {$width + 2 * (0.0225 * $shift + 0.0085)}]
            set dt [expr {$temp - 27.0}]
            return [expr {120.0 * (1 + 0.1 * $rescap) * $length / $weff * (1 + 1.422e-3 * $dt + 6.569e-7 * $dt * $dt)}]
        }
        default { error "unknown series resistor $type" }
    }
}

# Length of a series resistor for a resistance at tt; both kinds are straight lines in L
proc ladder::length {type ohms width} {
    set r0 [resistance $type 0.0 $width tt]
    set slope [expr {[resistance $type 1.0 $width tt] - $r0}]
    set length [expr {($ohms - $r0) / $slope}]
    if {$length < 0.5} { error "$ohms ohm is too short for $type [format %.2f $width] um wide" }
    return [format %.2f $length]
}

# cap_mim_m3_1 of a drawn side at a corner: 2.0 fF/um2 (2.23 high, 1.78 low), width bias
# 0.15 +-0.095 um
proc ladder::mim_farads {side corner} {
    variable corners
    if {![dict exists $corners $corner]} { error "unknown corner $corner" }
    set shift [dict get $corners $corner rescap]
    set edge [expr {$side + 0.15 + 0.095 * $shift}]
    set area [dict get {1 2.23e-15 0 2.0e-15 -1 1.78e-15} $shift]
    expr {$area * $edge * $edge}
}

# Phase lead in degrees of a node whose MIM sits on a series resistor, with cother beside it
proc ladder::series_lead {type length width side cother freq corner} {
    set w [expr {2 * acos(-1) * $freq}]
    set r [resistance $type $length $width $corner]
    set c [mim_farads $side $corner]
    set x [expr {$w * $r * $c}]
    set re [expr {$w * $x * $c / (1 + $x * $x)}]
    set im [expr {$w * $c / (1 + $x * $x) + $w * $cother}]
    expr {atan($re / $im) * 180 / acos(-1)}
}

# Unit lag without the series lead from one integrator bench run: each point's phase error plus
# the lead of the bench's own MIM and resistor at that corner, as {corner freq lag} triples
proc ladder::bench_lags {log cother} {
    variable corners
    variable bench_freqs
    set folder [file dirname $log]
    set corner [file tail $folder]
    if {![dict exists $corners $corner]} { error "$log: no locked corner in its folder name" }

    set fh [open [file join $folder run.sp]]
    set deck [read $fh]
    close $fh
    if {![regexp -line {^xcp\s+outp\s+zp\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$} $deck -> side other]
        || $side != $other} {
        error "$log: no square node MIM in the bench deck"
    }
    if {[regexp -line {^xrp\s+zp\s+0\s+0\s+sky130_fd_pr__res_high_po_([0-9]+)p([0-9]+)\s+l=([0-9.]+)\s*$} $deck -> whole frac length]} {
        set type high_po
        set width [expr {"$whole.$frac" + 0.0}]
    } elseif {[regexp -line {^xrp\s+zp\s+0\s+0\s+sky130_fd_pr__res_generic_nd\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$} $deck -> width length]} {
        set type nd
    } else {
        error "$log: no series resistor in the bench deck"
    }

    set fh [open $log]
    set text [read $fh]
    close $fh
    set points [dict create]
    foreach line [split $text \n] {
        if {![regexp {^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> range code gain lag]} continue
        if {![dict exists $bench_freqs $range] || ![string is double -strict $lag]} { error "$log: garbled point '$line'" }
        if {[dict exists $points $range,$code]} { error "$log: range $range, code $code twice" }
        dict set points $range,$code $lag
    }
    set lags {}
    foreach range {0 1} {
        set freq [dict get $bench_freqs $range]
        foreach code {0 16 31} {
            if {![dict exists $points $range,$code]} { error "$log: no point for range $range, code $code" }
            set lead [series_lead $type $length $width $side $cother $freq $corner]
            lappend lags [list $corner $freq [expr {[dict get $points $range,$code] + $lead}]]
        }
    }
    return $lags
}

# Least and largest phase error left over the lags by a series resistor of ohms at tt
proc ladder::residual {lags type width side cother ohms} {
    set r0 [resistance $type 0.0 $width tt]
    set length [expr {($ohms - $r0) / ([resistance $type 1.0 $width tt] - $r0)}]
    set high -1e9
    set low 1e9
    foreach point $lags {
        lassign $point corner freq lag
        set left [expr {$lag - [series_lead $type $length $width $side $cother $freq $corner]}]
        set high [expr {max($high, $left)}]
        set low [expr {min($low, $left)}]
    }
    list $low $high
}

# Series resistance at tt that centres the lead on the measured lags, so that the largest lag
# left equals the largest lead left; the lead follows the resistor's and the MIM's own corners
proc ladder::fit_series {lags type width side cother} {
    if {[llength $lags] == 0} { error "no lags to fit" }
    set lo [resistance $type 0.5 $width tt]
    set hi 20000.0
    lassign [residual $lags $type $width $side $cother $lo] low high
    if {$high + $low < 0} { error "the lags need less lead than the shortest $type gives" }
    lassign [residual $lags $type $width $side $cother $hi] low high
    if {$high + $low > 0} { error "the lags need more lead than $hi ohm of $type gives" }
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        lassign [residual $lags $type $width $side $cother $mid] low high
        if {$high + $low > 0} { set lo $mid } else { set hi $mid }
    }
    set ohms [expr {0.5 * ($lo + $hi)}]
    return [list $ohms {*}[residual $lags $type $width $side $cother $ohms]]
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
