package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl settle.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# First-order rise to 1 V with time constant tau, sampled every 10 ns for 20 us
proc rise {tau {sign 1.0}} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend times $t
        lappend values [expr {$sign * (1.0 - exp(-$t / $tau))}]
    }
    return [list $times $values]
}

# Settling

test since-1 {a first-order rise enters 2 % of its end at tau ln 50} -body {
    lassign [rise 1e-6] t v
    near [settle::since $t $v 1.0 0.02 0.0 15e-6] [expr {1e-6 * log(50.0)}] 10e-9
} -result 1

test since-2 {twice the time constant takes twice as long} -body {
    lassign [rise 1e-6] t v
    lassign [rise 2e-6] t2 v2
    set ratio [expr {[settle::since $t2 $v2 1.0 0.02 0.0 15e-6] / [settle::since $t $v 1.0 0.02 0.0 15e-6]}]
    near $ratio 2.0 0.01
} -result 1

test since-3 {time counts from the given start, never below zero} -body {
    lassign [rise 1e-6] t v
    list [near [settle::since $t $v 1.0 0.02 1e-6 15e-6] [expr {1e-6 * (log(50.0) - 1.0)}] 10e-9] \
        [settle::since $t $v 1.0 0.02 10e-6 15e-6]
} -result {1 0.0}

test since-4 {a falling signal settles like a rising one} -body {
    lassign [rise 1e-6 -1.0] t v
    near [settle::since $t $v -1.0 0.02 0.0 15e-6] [expr {1e-6 * log(50.0)}] 10e-9
} -result 1

test since-5 {a late excursion counts, not the first entry} -body {
    lassign [rise 1e-6] t v
    # 50 mV kick from 8 to 9 us
    lset v 850 [expr {[lindex $v 850] + 0.05}]
    near [settle::since $t $v 1.0 0.02 0.0 15e-6] 8.5e-6 1e-12
} -result 1

test since-6 {a signal outside at the end of the window has not settled} -body {
    lassign [rise 10e-6] t v
    near [settle::since $t $v 1.0 0.02 1e-6 15e-6] 14e-6 1e-12
} -result 1

test since-7 {what happens after the window does not count} -body {
    lassign [rise 1e-6] t v
    lset v 1800 5.0
    near [settle::since $t $v 1.0 0.02 0.0 15e-6] [expr {1e-6 * log(50.0)}] 10e-9
} -result 1

test since-8 {a garbled sample fails} -body {
    settle::since {0 1e-6 2e-6} {0.0 x 1.0} 1.0 0.02 0.0 1e-6
} -returnCodes error -match glob -result {*non-number*}

test since-9 {unequal lengths fail} -body {
    settle::since {0 1e-6 2e-6} {0.0 1.0} 1.0 0.02 0.0 1e-6
} -returnCodes error -match glob -result {*against*}

test since-10 {a record shorter than the window fails} -body {
    lassign [rise 1e-6] t v
    settle::since $t $v 1.0 0.02 0.0 30e-6
} -returnCodes error -match glob -result {*ends at*}

test since-11 {an empty record fails} -body {
    settle::since {} {} 1.0 0.02 0.0 1e-6
} -returnCodes error -match glob -result {*empty*}

test since-12 {times out of order fail} -body {
    settle::since {0 2e-6 1e-6} {0.0 1.0 1.0} 1.0 0.02 0.0 1e-6
} -returnCodes error -match glob -result {*do not rise*}

# Forward bias

test forward-1 {rail minus well at its worst sample} -body {
    lassign [settle::forward {0 1 2 3} {1.0 1.5 1.5 1.5} {{0.9 1.4 1.1 1.4}}] value time column
    list [near $value 0.4 1e-12] $time $column
} -result {1 2 0}

test forward-2 {the worse of two wells, in either order} -body {
    set a {1.4 1.3 1.4}
    set b {1.4 1.2 1.4}
    set result {}
    foreach wells [list [list $a $b] [list $b $a]] {
        lassign [settle::forward {0 1 2} {1.5 1.5 1.5} $wells] value time column
        lappend result [near $value 0.3 1e-12] $time $column
    }
    set result
} -result {1 1 1 1 1 0}

test forward-3 {a well above its rail is reverse biased and reads negative} -body {
    near [lindex [settle::forward {0 1} {1.0 1.0} {{1.2 1.1}}] 0] -0.1 1e-12
} -result 1

test forward-4 {a rise of the rail counts as much as a fall of the well} -body {
    lassign [settle::forward {0 1 2} {1.0 1.6 1.0} {{1.0 1.0 1.0}}] value time
    list [near $value 0.6 1e-12] $time
} -result {1 1}

test forward-5 {a garbled well fails} -body {
    settle::forward {0 1} {1.0 1.0} {{0.9 nan}}
} -returnCodes error -match glob -result {*non-number*}

test forward-6 {a well shorter than the record fails} -body {
    settle::forward {0 1 2} {1.0 1.0 1.0} {{0.9 0.9}}
} -returnCodes error -match glob -result {*against*}

test forward-7 {no wells fail} -body {
    settle::forward {0 1} {1.0 1.0} {}
} -returnCodes error -match glob -result {*no wells*}

cleanupTests
