# Shared by the post-run scripts: reads what the deck wrote in $SIGNOFF_DIR
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl measure.tcl]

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

# wrdata columns: {x column1 column2 ...}
proc post::columns {name} { bench::columns $name }

# A linearized transient: {dt samples}, the last point dropped so the record spans whole steps
proc post::waveform {name} {
    lassign [columns $name] time values
    set n [llength $time]
    set dt [expr {([lindex $time end] - [lindex $time 0]) / ($n - 1)}]
    return [list $dt [lrange $values 0 end-1]]
}

proc post::figure {name value} { bench::figure $name $value }

# Wall seconds of the deck's single-threaded ngspice run, from the times at which its deck
# and its log were last written (ngspice's own rusage counters restart at each reset)
proc post::elapsed {} {
    set seconds [expr {[file mtime [path run.log]] - [file mtime [path run.sp]]}]
    if {$seconds < 0} { error "the run's log is older than its deck" }
    figure wall_s $seconds
}
