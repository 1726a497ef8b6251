# Production trim: pick the cutoff code from a measured sweep
package provide reelf::trim 1.0

namespace eval trim {
    namespace export pick predict
}

# Sweep as a dict code -> cutoff, checked: integer codes 0..31 without gaps, numbers,
# and a cutoff that moves the same way at every step.
proc trim::sweep {codes cutoffs} {
    if {[llength $codes] == 0} { error "the sweep is empty" }
    if {[llength $codes] != [llength $cutoffs]} {
        error "[llength $codes] codes against [llength $cutoffs] cutoffs"
    }
    set sweep [dict create]
    foreach code $codes fc $cutoffs {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "code '$code' is not an integer from 0 to 31"
        }
        if {![string is double -strict $fc] || [regexp -nocase {nan|inf} $fc] || $fc <= 0} {
            error "the cutoff of code $code is not a positive number: '$fc'"
        }
        if {[dict exists $sweep $code]} { error "code $code appears twice" }
        dict set sweep $code $fc
    }
    set sorted [lsort -integer [dict keys $sweep]]
    set first [lindex $sorted 0]
    set last [lindex $sorted end]
    for {set code $first} {$code <= $last} {incr code} {
        if {![dict exists $sweep $code]} { error "code $code is missing from the sweep $first to $last" }
    }
    if {[llength $sorted] >= 2} {
        set direction 0
        for {set code [expr {$first + 1}]} {$code <= $last} {incr code} {
            set step [expr {[dict get $sweep $code] - [dict get $sweep [expr {$code - 1}]]}]
            set sign [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
            if {$sign == 0 || ($direction != 0 && $sign != $direction)} {
                error "the cutoff is not monotonic in the code at code $code"
            }
            set direction $sign
        }
    }
    return $sweep
}

# The code whose cutoff lies nearest the target, by relative error. A target beyond either
# end of the sweep gives that end code; -strict makes that an error instead.
proc trim::pick {codes cutoffs target args} {
    set strict [expr {"-strict" in $args}]
    if {![string is double -strict $target] || $target <= 0} { error "target '$target' is not a positive number" }
    set sweep [sweep $codes $cutoffs]
    set best ""
    set best_error ""
    foreach code [lsort -integer [dict keys $sweep]] {
        set error [expr {abs([dict get $sweep $code] / $target - 1.0)}]
        if {$best eq "" || $error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    if {$strict} {
        set values [dict values $sweep]
        set lo [tcl::mathfunc::min {*}$values]
        set hi [tcl::mathfunc::max {*}$values]
        if {$target < $lo || $target > $hi} {
            error "target $target lies outside the swept cutoffs $lo to $hi"
        }
    }
    return $best
}

# First guess for a search: geometric interpolation between the two measured codes that
# bracket the target (or the nearest pair at either end), clamped to 0..31
proc trim::predict {codes cutoffs target} {
    if {![string is double -strict $target] || $target <= 0} { error "target '$target' is not a positive number" }
    set sweep [dict create]
    foreach code $codes fc $cutoffs {
        if {![string is integer -strict $code] || ![string is double -strict $fc] || $fc <= 0} {
            error "bad point: code '$code', cutoff '$fc'"
        }
        dict set sweep $code $fc
    }
    set sorted [lsort -integer [dict keys $sweep]]
    if {[llength $sorted] < 2} { error "a prediction needs two codes" }
    set pair [lrange $sorted 0 1]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set pair [lrange $sorted [expr {$i - 1}] $i]
        lassign $pair ka kb
        set fa [dict get $sweep $ka]
        set fb [dict get $sweep $kb]
        if {($target - $fa) * ($target - $fb) <= 0} break
    }
    lassign $pair k0 k1
    set f0 [dict get $sweep $k0]
    set f1 [dict get $sweep $k1]
    if {$f1 == $f0} { error "the cutoff does not move between codes $k0 and $k1" }
    set code [expr {$k0 + ($k1 - $k0) * log($target / $f0) / log($f1 / $f0)}]
    return [expr {max(0, min(31, round($code)))}]
}
