# startup: settling after the supply ramp, against the DC operating point
source [file join [file dirname [info script]] common.tcl]

set dc [dict create]
foreach line [split [post::text run.log] \n] {
    if {[regexp {^dc_vsd\s+(\S+)\s+(\S+)\s*$} $line -> range value]} { dict set dc $range $value }
}

# settled once VSD stays within 2 % of its DC value and the output common mode within 20 mV
set worst 0.0
foreach {range label} {0 1m 1 500k} {
    if {![dict exists $dc $range]} { error "no DC operating point for range $range" }
    set target [dict get $dc $range]
    if {![string is double -strict $target] || $target <= 0} { error "range $range: DC VSD is '$target'" }
    lassign [post::columns startup_$range.txt] time vsd cm
    set last ""
    set last_vsd 0.0
    set last_cm 0.0
    foreach t $time v $vsd c $cm {
        if {abs($v - $target) > 0.02 * $target} { set last_vsd $t }
        if {abs($c) > 0.020} { set last_cm $t }
        if {abs($v - $target) > 0.02 * $target || abs($c) > 0.020} { set last $t }
    }
    # the two conditions apart, to tell a slow common mode from a slow VSD
    post::figure settle_vsd_${label}_us [expr {max(0.0, ($last_vsd - 1e-6) * 1e6)}]
    post::figure settle_cm_${label}_us [expr {max(0.0, ($last_cm - 1e-6) * 1e6)}]
    if {$last eq ""} { error "range $range: settled before the ramp ended, so the run shows no start-up" }
    if {$last >= [lindex $time end-1]} { error "range $range: not settled within [lindex $time end] s" }
    set settle [expr {max(0.0, ($last - 1e-6) * 1e6)}]
    post::figure settle_${label}_us $settle
    set worst [expr {max($worst, $settle)}]
}
post::figure settle_us $worst
post::elapsed
