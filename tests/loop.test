package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl loop.tcl]

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance} }

# Two-pole loop A0 / ((1 + s/p1)(1 + s/p2)), 40 points a decade
proc two_pole {a0 p1 p2} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 360} {incr i} {
        set f [expr {10 ** (1 + $i / 40.0)}]
        set d1 [list 1.0 [expr {$f / $p1}]]
        set d2 [list 1.0 [expr {$f / $p2}]]
        lappend freqs $f
        lappend gains [loop::div [list $a0 0.0] [loop::mul $d1 $d2]]
    }
    return [list $freqs $gains]
}

test margin-1 {a single dominant pole far below a second one gives about 90 degrees} -body {
    lassign [two_pole 1000.0 1e3 1e9] f g
    lassign [loop::margin $f $g] ugf pm
    list [near $ugf 1e6 2e4] [near $pm 90.0 0.05]
} -result {1 1}

test margin-2 {second pole at the unity-gain frequency: the analytic margin} -body {
    # p1 = 1 kHz, A0 = 1000, p2 = 1 MHz: unity where f^2 (1 + f^2/p2^2) = (A0 p1)^2
    lassign [two_pole 1000.0 1e3 1e6] f g
    set x [expr {sqrt((-1.0 + sqrt(1.0 + 4.0)) / 2.0)}]
    set ugf [expr {$x * 1e6}]
    set pm [expr {180.0 - atan($ugf / 1e3) * 180 / acos(-1) - atan($x) * 180 / acos(-1)}]
    lassign [loop::margin $f $g] got_ugf got_pm
    list [near $got_ugf $ugf [expr {0.01 * $ugf}]] [near $got_pm $pm 0.3]
} -result {1 1}

test margin-3 {a loop that is positive at low frequency is told apart} -body {
    lassign [two_pole -1000.0 1e3 1e6] f g
    lassign [loop::margin $f $g] ugf pm start
    lassign [two_pole 1000.0 1e3 1e6] f g
    lassign [loop::margin $f $g] ugf2 pm2 start2
    list [loop::negative $start] [loop::negative $start2]
} -result {0 1}

test margin-6 {an integrating loop (PI control) starts at -90 degrees and is accepted} -body {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {10 ** (2 + $i / 40.0)}]
        # k (1 + s/z) / s with k = 2 pi 1e6 and the zero at 10 MHz, then a pole at 100 MHz
        set s [list 0.0 [expr {2 * acos(-1) * $f}]]
        set num [loop::mul [list [expr {2 * acos(-1) * 1e6}] 0.0] [list 1.0 [expr {$f / 1e7}]]]
        lappend freqs $f
        lappend gains [loop::div $num [loop::mul $s [list 1.0 [expr {$f / 1e8}]]]]
    }
    lassign [loop::margin $freqs $gains] ugf pm start
    expr {$pm > 90 && $pm < 100 && $ugf > 0.9e6 && $ugf < 1.1e6 && [loop::negative $start]}
} -result 1

test margin-7 {a positive integrating loop starts at +90 degrees} -body {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {10 ** (2 + $i / 40.0)}]
        lappend freqs $f
        lappend gains [loop::div [list [expr {-2 * acos(-1) * 1e6}] 0.0] [list 0.0 [expr {2 * acos(-1) * $f}]]]
    }
    loop::negative [lindex [loop::margin $freqs $gains] 2]
} -result 0

test margin-8 {a loop with a right-half-plane pole: the margin is its distance from -180} -body {
    # A0 / (1 - s/p) crosses unity at phase +atan(f/p) near +179, that is -181: no margin
    # left of one degree; with a lag pole added it crosses at -135 + ... so test a plain case
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 240} {incr i} {
        set f [expr {10 ** (2 + $i / 40.0)}]
        # 100 / ((1 - s/p1)(1 + s/p2)): phase rises by 90 and falls by 90
        set d1 [list 1.0 [expr {-$f / 1e4}]]
        set d2 [list 1.0 [expr {$f / 1e5}]]
        lappend freqs $f
        lappend gains [loop::div {100.0 0.0} [loop::mul $d1 $d2]]
    }
    lassign [loop::margin $freqs $gains] ugf pm
    # unity near 307 kHz at +atan(30.7) - atan(3.07) = +16 degrees, that is -344: a margin of -164
    list [near $ugf 3.07e5 1e4] [expr {$pm < -150}]
} -result {1 1}

test margin-4 {a loop below unity everywhere fails} -body {
    lassign [two_pole 0.5 1e3 1e6] f g
    loop::margin $f $g
} -returnCodes error -match glob -result {*never above unity*}

test margin-5 {a loop still above unity at the end of the sweep fails} -body {
    lassign [two_pole 1e12 1e3 1e12] f g
    loop::margin $f $g
} -returnCodes error -match glob -result {*stays above unity*}

test injection-1 {double injection gives gm over the two admittances} -body {
    # driver: current -gm vl into node d with admittance yd; load admittance yl
    set gm {1e-3 0.0}
    set yd {1e-4 2e-5}
    set yl {2e-4 4e-5}
    # voltage run with a unit probe: vl - vd = 1, -gm vl - yd vd - yl vl = 0
    set vl [loop::div $yd [loop::add [loop::add $gm $yd] $yl]]
    set vl [loop::mul $vl {1.0 0.0}]
    set vd [loop::sub $vl {1.0 0.0}]
    # current run, probe shorted, unit injection: v (yd + yl + gm) = 1, probe current d->l = -(gm + yd) v
    set v [loop::div {1.0 0.0} [loop::add [loop::add $gm $yd] $yl]]
    set it [loop::neg [loop::mul [loop::add $gm $yd] $v]]
    set t [loop::gain $vd $vl $it {1.0 0.0}]
    set want [loop::div $gm [loop::add $yd $yl]]
    list [near [lindex $t 0] [lindex $want 0] 1e-9] [near [lindex $t 1] [lindex $want 1] 1e-9]
} -result {1 1}

test injection-2 {swapping the probe's sides is caught by a different answer} -body {
    set gm {1e-3 0.0}
    set yd {1e-4 0.0}
    set yl {2e-4 0.0}
    set vl [loop::div $yd [loop::add [loop::add $gm $yd] $yl]]
    set vd [loop::sub $vl {1.0 0.0}]
    set v [loop::div {1.0 0.0} [loop::add [loop::add $gm $yd] $yl]]
    set it [loop::neg [loop::mul [loop::add $gm $yd] $v]]
    set right [lindex [loop::gain $vd $vl $it {1.0 0.0}] 0]
    set wrong [lindex [loop::gain $vl $vd $it {1.0 0.0}] 0]
    expr {abs($right - 10.0 / 3.0) < 1e-9 && abs($wrong - $right) > 1.0}
} -result 1

cleanupTests
