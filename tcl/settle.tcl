# Settling time and well forward bias over a transient record
package provide reelf::settle 1.0

source [file join [file dirname [info script]] measure.tcl]

namespace eval settle {
    namespace import ::measure::numbers
}

proc settle::record {times values} {
    numbers times $times
    numbers values $values
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set last [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t <= $last} { error "times do not rise at $t" }
        set last $t
    }
}

# Time from start until the signal stays within target +- tolerance, judged up to stop.
# A signal still outside at the last sample before stop has not settled, and counts the
# whole window, stop - start.
proc settle::since {times values target tolerance start stop} {
    record $times $values
    numbers limits [list $target $tolerance $start $stop]
    if {$tolerance <= 0} { error "tolerance $tolerance is not positive" }
    if {$stop <= $start} { error "window $start to $stop is empty" }
    if {[lindex $times end] < $stop} { error "the record ends at [lindex $times end], before $stop" }
    set last_out ""
    set last_seen ""
    foreach t $times v $values {
        if {$t >= $stop} break
        set last_seen $t
        if {abs($v - $target) > $tolerance} { set last_out $t }
    }
    if {$last_seen eq ""} { error "no sample before $stop" }
    if {$last_out eq ""} { return 0.0 }
    if {$last_out == $last_seen} { return [expr {double($stop - $start)}] }
    return [expr {max(0.0, $last_out - $start)}]
}

# Worst forward bias of any well, rail minus well over the whole record:
# {value time column}, the column counted from 0 in the list of wells
proc settle::forward {times rail wells} {
    record $times $rail
    if {![llength $wells]} { error "no wells" }
    set worst ""
    set column 0
    foreach well $wells {
        record $times $well
        foreach t $times r $rail w $well {
            set bias [expr {$r - $w}]
            if {$worst eq "" || $bias > [lindex $worst 0]} { set worst [list $bias $t $column] }
        }
        incr column
    }
    return $worst
}
