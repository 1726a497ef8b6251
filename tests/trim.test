package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim.tcl]

proc read_sweep {name} {
    set codes {}
    set cutoffs {}
    set channel [open [file join $::here cases $name]]
    foreach line [split [read $channel] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lappend codes [lindex $line 0]
        lappend cutoffs [lindex $line 1]
    }
    close $channel
    return [list $codes $cutoffs]
}

# The designed curve: 0.6 MHz at code 0, ratio 2.8 over the 31 steps
proc curve {{f0 600e3}} {
    set r [expr {2.8 ** (1.0 / 31)}]
    set codes {}
    set cutoffs {}
    for {set k 0} {$k < 32} {incr k} {
        lappend codes $k
        lappend cutoffs [expr {$f0 * $r ** $k}]
    }
    return [list $codes $cutoffs]
}

# Known curve

test pick-1 {1 MHz on the designed curve is code 15} -body {
    # ln(1/0.6)/ln(r) = 15.39, so code 15 is nearer than 16
    lassign [curve] codes cutoffs
    trim::pick $codes $cutoffs 1e6
} -result 15

test pick-2 {a curve 20% slow needs a higher code} -body {
    lassign [curve 480e3] codes cutoffs
    trim::pick $codes $cutoffs 1e6
} -result 22

test pick-3 {a curve 20% fast needs a lower code} -body {
    lassign [curve 720e3] codes cutoffs
    trim::pick $codes $cutoffs 1e6
} -result 10

test pick-4 {the picked code is within half a step of the target} -body {
    lassign [curve 553e3] codes cutoffs
    set code [trim::pick $codes $cutoffs 1e6]
    set error [expr {[lindex $cutoffs $code] / 1e6 - 1.0}]
    expr {abs($error) < 0.5 * (2.8 ** (1.0 / 31) - 1.0) + 1e-9}
} -result 1

# Codes found from either side

test side-1 {a target just above code 20's cutoff gives 20} -body {
    lassign [curve] codes cutoffs
    trim::pick $codes $cutoffs [expr {[lindex $cutoffs 20] * 1.005}]
} -result 20

test side-2 {a target just below code 21's cutoff gives 21} -body {
    lassign [curve] codes cutoffs
    trim::pick $codes $cutoffs [expr {[lindex $cutoffs 21] * 0.995}]
} -result 21

test side-3 {the sweep given from code 31 down picks the same code} -body {
    lassign [curve] codes cutoffs
    trim::pick [lreverse $codes] [lreverse $cutoffs] 1e6
} -result 15

test side-4 {a partial sweep around the target is enough} -body {
    lassign [curve] codes cutoffs
    trim::pick [lrange $codes 14 17] [lrange $cutoffs 14 17] 1e6
} -result 15

test side-5 {a cutoff that falls with the code is still monotonic} -body {
    lassign [curve] codes cutoffs
    trim::pick $codes [lreverse $cutoffs] 1e6
} -result 16

test side-6 {a target beyond the top code gives code 31} -body {
    lassign [curve] codes cutoffs
    trim::pick $codes $cutoffs 2e6
} -result 31

test side-7 {with -strict a target beyond the sweep fails} -body {
    lassign [curve] codes cutoffs
    trim::pick $codes $cutoffs 2e6 -strict
} -returnCodes error -match glob -result {*outside the swept*}

test side-8 {with -strict a target below the sweep fails} -body {
    lassign [curve] codes cutoffs
    trim::pick $codes $cutoffs 0.5e6 -strict
} -returnCodes error -match glob -result {*outside the swept*}

# Garbled sweeps

test garbled-1 {a sweep that is not monotonic fails} -body {
    lassign [read_sweep sweep_nonmonotonic.txt] codes cutoffs
    trim::pick $codes $cutoffs 650e3
} -returnCodes error -match glob -result {*not monotonic*}

test garbled-2 {a missing code fails} -body {
    lassign [read_sweep sweep_missing_code.txt] codes cutoffs
    trim::pick $codes $cutoffs 650e3
} -returnCodes error -match glob -result {*code 3 is missing*}

test garbled-3 {a non-number fails} -body {
    lassign [read_sweep sweep_garbled.txt] codes cutoffs
    trim::pick $codes $cutoffs 1e6
} -returnCodes error -match glob -result {*code 16 is not a positive number*}

test garbled-4 {a code measured twice fails} -body {
    lassign [read_sweep sweep_duplicate.txt] codes cutoffs
    trim::pick $codes $cutoffs 1e6
} -returnCodes error -match glob -result {*appears twice*}

test garbled-5 {a code outside 0 to 31 fails} -body {
    trim::pick {31 32} {1.6e6 1.65e6} 1e6
} -returnCodes error -match glob -result {*from 0 to 31*}

test garbled-6 {a flat step is not monotonic} -body {
    trim::pick {4 5 6} {700e3 700e3 720e3} 710e3
} -returnCodes error -match glob -result {*not monotonic*}

test garbled-7 {an empty sweep fails} -body {
    trim::pick {} {} 1e6
} -returnCodes error -match glob -result {*empty*}

test garbled-8 {more codes than cutoffs fails} -body {
    trim::pick {0 1 2} {600e3 620e3} 1e6
} -returnCodes error -match glob -result {*against*}

test garbled-9 {a garbled target fails} -body {
    lassign [curve] codes cutoffs
    trim::pick $codes $cutoffs 1MHz
} -returnCodes error -match glob -result {*target*}

# First guess of the search

test predict-1 {codes 0, 16 and 31 of the designed curve predict 15} -body {
    lassign [curve] codes cutoffs
    trim::predict {0 16 31} [list [lindex $cutoffs 0] [lindex $cutoffs 16] [lindex $cutoffs 31]] 1e6
} -result 15

test predict-2 {a slow curve predicts a high code, clamped at 31} -body {
    lassign [curve 300e3] codes cutoffs
    trim::predict {0 16 31} [list [lindex $cutoffs 0] [lindex $cutoffs 16] [lindex $cutoffs 31]] 1e6
} -result 31

test predict-3 {one code is not enough} -body {
    trim::predict {16} {1e6} 1e6
} -returnCodes error -match glob -result {*two codes*}

cleanupTests
