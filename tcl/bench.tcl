# ngspice runs of the command benches
package provide reelf::bench 1.0

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cpu 0.0

    # the ten units of filter/reelf.spice
    variable units {xgin1 xgin2 xgs xwrite1 xwrite3 xread1a xread1b xread3a xread3b xgl}
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc bench::dir {} {
    set dir [env SIGNOFF_DIR]
    if {![file isdirectory $dir]} { error "SIGNOFF_DIR $dir is not a folder" }
    return $dir
}

proc bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Fixture text with its includes made absolute
proc bench::fixture {{filter ""}} {
    variable root
    if {$filter eq ""} { set filter [file join $root filter reelf.spice] }
    set text [read_file [file join $root benches fixture.spice]]
    set pins [file join $root benches pins.spice]
    if {![regsub -line {^\.include benches/pins\.spice$} $text ".include $pins" text]} {
        error "the fixture no longer includes benches/pins.spice"
    }
    if {![regsub -line {^\.include filter/reelf\.spice$} $text ".include $filter" text]} {
        error "the fixture no longer includes filter/reelf.spice"
    }
    return $text
}

# Fixture text with benches/pins.spice inlined less its code and range sources, so that a
# register can drive those pins
proc bench::fixture_free_pins {{filter ""}} {
    variable root
    set path [file join $root benches pins.spice]
    set kept {}
    set dropped 0
    foreach line [split [read_file $path] \n] {
        if {[regexp {^v(code[0-4]|rng)\s} $line]} {
            incr dropped
            continue
        }
        if {[regexp {^\* code pins} $line]} continue
        lappend kept $line
    }
    if {$dropped != 6} { error "benches/pins.spice drives $dropped code and range pins, not 6" }
    set text [fixture $filter]
    set include ".include $path\n"
    if {[string first $include $text] < 0} { error "the fixture no longer includes benches/pins.spice" }
    return [string map [list $include [join $kept \n]\n] $text]
}

# Deck NAME.sp in the run folder: title, corner header, cells, then the body
proc bench::deck {name title body} {
    set dir [dir]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    write_file [file join $dir .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    } \n]\n
    set text "* $title\n.include $header\n.include $netlist\n$body\n.end\n"
    write_file [file join $dir $name.sp] $text
    return [file join $dir $name.sp]
}

# Runs a deck under /usr/bin/time, its output in NAME.log and its notes and warnings in
# NAME.err (kept apart so that notes cannot split a printed line); any ngspice error or a
# non-zero exit fails
proc bench::run {name} {
    return [lindex [run_together [list $name]] 0]
}

# Runs several decks at once, one single-threaded ngspice each, and returns their logs in order
proc bench::run_together {names} {
    set dir [dir]
    set here [pwd]
    cd $dir
    # Each pipeline is opened for writing, since Tcl will not read one whose output goes to a
    # file; closing it waits for the run and reports its exit
    set channels {}
    foreach name $names {
        lappend channels [open |[list /usr/bin/time -f "cpu_seconds %U %S" ngspice -b $name.sp >$name.log 2>$name.err] w]
    }
    set outcomes {}
    foreach channel $channels {
        lappend outcomes [list [catch {close $channel} message] $message]
    }
    cd $here
    set texts {}
    foreach name $names outcome $outcomes {
        lappend texts [check $name {*}$outcome]
    }
    return $texts
}

proc bench::check {name status message} {
    variable cpu
    set dir [dir]
    set log [file join $dir $name.log]
    set err [file join $dir $name.err]
    set text [read_file $log]
    set notes [read_file $err]
    if {$status} { error "ngspice failed on $name (see $log and $err): [lindex [split $message \n] 0]" }
    foreach pattern {
        {(?i)^\s*error\y.*$} {(?i)^.*timestep too small.*$} {(?i)^.*no convergence.*$}
        {(?i)^.*could not find.*$} {(?i)^.*unknown subckt.*$} {(?i)^.*simulation interrupted.*$}
    } {
        foreach source [list $text $notes] {
            if {[regexp -line $pattern $source line]} { error "ngspice reported on $name: [string trim $line] (see $log)" }
        }
    }
    if {![regexp -line {^cpu_seconds ([0-9.]+) ([0-9.]+)$} $notes -> user system]} {
        error "no CPU time for $name in $err"
    }
    set cpu [expr {$cpu + $user + $system}]
    return $text
}

# wrdata file: {x column1 column2 ...}
proc bench::columns {name} {
    set path [file join [dir] $name]
    if {![file exists $path]} { error "the run wrote no $name" }
    return [columns_of $path]
}

proc bench::columns_of {path} {
    set name [file tail $path]
    if {![file exists $path]} { error "there is no $path" }
    set rows [split [string trim [read_file $path]] \n]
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

# Values that the deck echoed as "key = number"
proc bench::echoed {text key} {
    if {![regexp -line "^$key = (\[-+0-9.eE\]+)\\s*$" $text -> value]} {
        error "the run printed no $key"
    }
    return $value
}

proc bench::figure {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}
