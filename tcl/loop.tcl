# Loop gain by double injection (Middlebrook, in the form Tian gives it) and its margins
package provide reelf::loop 1.0

namespace eval loop {}

# Complex numbers as {re im}
proc loop::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc loop::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    if {$m == 0} { error "division by zero in the loop gain" }
    list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]
}
proc loop::neg {a} { list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}] }

# One frequency. Voltage run: vd, vl are the driver-side and load-side voltages of the probe
# source (load side positive). Current run: it is the current through the probe from driver
# to load, and inj the current injected into the load side.
proc loop::gain {vd vl it inj} {
    set tv [neg [div $vd $vl]]
    set ti [neg [div $it [add $it $inj]]]
    div [sub [mul $tv $ti] {1.0 0.0}] [add [add $tv $ti] {2.0 0.0}]
}

# Unity-gain frequency, phase margin and the phase at the lowest frequency of a loop gain
# sampled at rising frequencies. The loop must cross unity going down. A negative loop
# starts near 0 degrees, or near -90 with an integrator in it; loop::negative tells.
proc loop::margin {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        error "a loop gain needs matching frequencies and values"
    }
    set phase {}
    set previous ""
    foreach t $gains {
        lassign $t re im
        set p [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$p - $previous > 180.0} { set p [expr {$p - 360.0}] }
            while {$p - $previous < -180.0} { set p [expr {$p + 360.0}] }
        }
        lappend phase $p
        set previous $p
    }
    set magnitude {}
    foreach t $gains { lappend magnitude [expr {hypot([lindex $t 0], [lindex $t 1])}] }
    if {[lindex $magnitude 0] <= 1.0} {
        error "the loop gain is [format %.3g [lindex $magnitude 0]] at [lindex $freqs 0] Hz, never above unity"
    }
    set start [lindex $phase 0]
    set crossing ""
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set ma [lindex $magnitude [expr {$i - 1}]]
        set mb [lindex $magnitude $i]
        if {$ma >= 1.0 && $mb < 1.0} {
            set t [expr {log($ma) / (log($ma) - log($mb))}]
            set fa [lindex $freqs [expr {$i - 1}]]
            set fb [lindex $freqs $i]
            set pa [lindex $phase [expr {$i - 1}]]
            set pb [lindex $phase $i]
            # the phase at the crossing, taken in (-360, 0], so that a loop whose phase rises
            # (an open-loop pole in the right half plane) is judged by its distance from -180
            set at [expr {$pa + $t * ($pb - $pa)}]
            while {$at > 0.0} { set at [expr {$at - 360.0}] }
            while {$at <= -360.0} { set at [expr {$at + 360.0}] }
            set crossing [list [expr {$fa * pow($fb / $fa, $t)}] [expr {180.0 + $at}]]
        }
    }
    if {$crossing eq ""} { error "the loop gain stays above unity up to [lindex $freqs end] Hz" }
    return [concat $crossing [list $start]]
}

proc loop::negative {start} {
    expr {$start <= 45.0 && $start >= -135.0}
}
