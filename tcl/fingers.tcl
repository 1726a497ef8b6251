# Finger merge of a flat extraction: Magic writes one MOSFET per finger, so each set of
# fingers on the same gate, bulk, model and length, whose source and drain join the same two
# nets, becomes one device with the summed width, junction areas and perimeters and nf set to
# the finger count. Every other line (capacitors, resistors, the subcircuit lines) is kept.
#
#   tclsh tcl/fingers.tcl IN OUT
package provide reelf::fingers 1.0

source [file join [file dirname [file normalize [info script]]] unit.tcl]

namespace eval fingers {}

proc fingers::is_mos {fields} {
    expr {[llength $fields] >= 6 && [regexp -nocase {^x} [lindex $fields 0]]
        && [regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]}
}

proc fingers::params {fields where} {
    set result [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
            error "$where: cannot read '$field'"
        }
        set key [string tolower $key]
        if {![string is double -strict $value]} { error "$where: $key is '$value', not a number" }
        dict set result $key $value
    }
    foreach key {w l} {
        if {![dict exists $result $key]} { error "$where: no $key" }
    }
    foreach key {m mult nf} {
        if {[dict exists $result $key] && [dict get $result $key] != 1} {
            error "$where: $key=[dict get $result $key], but a finger of an extraction is one device"
        }
        dict unset result $key
    }
    return $result
}

proc fingers::merge {text} {
    set out {}
    set order {}
    array set merged {}
    set count 0
    foreach line [unit::lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {![is_mos $fields]} {
            lappend out [list line $line]
            continue
        }
        incr count
        lassign $fields name drain gate source bulk model
        set values [params $fields $name]
        set key [list [string tolower $model] [dict get $values l] $gate $bulk [lsort [list $drain $source]]]
        if {![info exists merged($key)]} {
            set merged($key) [list $name $drain $gate $source $bulk $model $values 1]
            lappend out [list device $key]
            continue
        }
        lassign $merged($key) first d g s b m sums fingers
        # a finger turned the other way has its drain on our source
        if {$drain ne $d} {
            foreach {a b2} {ad as pd ps} {
                set swap($a) $b2
                set swap($b2) $a
            }
        } else {
            array unset swap
        }
        dict for {k v} $values {
            if {$k eq "l"} continue
            set target [expr {[info exists swap($k)] ? $swap($k) : $k}]
            if {$k in {w ad as pd ps}} {
                dict set sums $target [expr {[dict exists $sums $target] ? [dict get $sums $target] + $v : $v}]
            } elseif {![dict exists $sums $k] || [dict get $sums $k] != $v} {
                error "$name: $k=$v differs from $first, which it would merge with"
            }
        }
        set merged($key) [list $first $d $g $s $b $m $sums [expr {$fingers + 1}]]
    }
    if {$count == 0} { error "the netlist holds no MOSFET" }

    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        lassign $merged($value) name d g s b model sums fingers
        set text "$name $d $g $s $b $model"
        dict for {k v} $sums { append text " $k=[format %.6g $v]" }
        append text " nf=$fingers"
        lappend lines $text
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "fingers.tcl"} {
    if {[llength $argv] != 2} { error "usage: tclsh tcl/fingers.tcl IN OUT" }
    lassign $argv in out
    set channel [open $in]
    set text [read $channel]
    close $channel
    set result [fingers::merge $text]
    set channel [open $out w]
    puts -nonewline $channel $result
    close $channel
}
