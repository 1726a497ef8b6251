# Shared by the post-run scripts: reads what the deck wrote in $SIGNOFF_DIR
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trim.tcl]

namespace eval post {}

proc post::path {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set path [file join $::env(SIGNOFF_DIR) $name]
    if {![file exists $path]} { error "the deck wrote no $name" }
    return $path
}

proc post::text {name} {
    set channel [open [path $name]]
    set text [read $channel]
    close $channel
    return $text
}

# wrdata columns: x y [x y ...]; returns {x column1 column2 ...}
proc post::columns {name} {
    set channel [open [path $name]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] < 2} { error "$name holds fewer than two rows" }
    set width [llength [lindex $rows 0]]
    if {$width < 2 || $width % 2} { error "$name has $width columns, not pairs" }
    set count [expr {$width / 2}]
    set x {}
    for {set j 1} {$j <= $count} {incr j} { set y($j) {} }
    foreach row $rows {
        if {[llength $row] != $width} { error "$name has a row of [llength $row] fields, not $width" }
        lappend x [lindex $row 0]
        for {set j 1} {$j <= $count} {incr j} { lappend y($j) [lindex $row [expr {2 * $j - 1}]] }
    }
    set columns [list $x]
    for {set j 1} {$j <= $count} {incr j} { lappend columns $y($j) }
    return $columns
}

# A linearized transient: {dt samples}, the last point dropped so the record spans whole steps
proc post::waveform {name} {
    lassign [columns $name] time values
    set n [llength $time]
    set dt [expr {([lindex $time end] - [lindex $time 0]) / ($n - 1)}]
    return [list $dt [lrange $values 0 end-1]]
}

proc post::figure {name value} {
    if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
    puts [format "%s = %.6g" $name $value]
}

# Elapsed seconds of the deck's single-threaded ngspice run, from its closing rusage line
proc post::elapsed {} {
    if {![regexp -line {^Total elapsed time \(seconds\) = ([0-9.eE+-]+)} [text run.log] -> seconds]} {
        error "the run printed no elapsed time"
    }
    figure run_s $seconds
}

