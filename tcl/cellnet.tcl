# Transistor-level netlist of a synthesised module from Yosys's JSON and the kit's cell subcircuits
#
#   tclsh tcl/cellnet.tcl JSON TOP KIT_SPICE OUT
package provide reelf::cellnet 1.0
package require json

namespace eval cellnet {
    # rails of every sky130_fd_sc_hd cell
    variable rails {VPWR vdd VPB vdd VGND vss VNB vss}
}

proc cellnet::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Pin order of every .subckt in a kit netlist, continuation lines joined
proc cellnet::subckts {text} {
    set joined [regsub -all {\n\+} $text " "]
    set cells [dict create]
    foreach line [split $joined \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} continue
        set pins {}
        foreach field [regexp -all -inline {\S+} $rest] {
            if {[string first = $field] >= 0} break
            lappend pins $field
        }
        if {[dict exists $cells $name]} { error "the kit defines $name twice" }
        dict set cells $name $pins
    }
    if {![dict size $cells]} { error "the kit netlist holds no .subckt" }
    return $cells
}

# Yosys numbers nets from 2 and writes constants as the strings "0", "1", "x" and "z", which
# json2dict turns into 0 and 1 for the first two, so a bit below 2 is a constant too
proc cellnet::is_net {bit} {
    expr {[string is integer -strict $bit] && $bit >= 2}
}

proc cellnet::identifier {name what} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "$what '$name' is not a SPICE name" }
    return $name
}

# Net names of every bit: ports bit by bit (code_in4 for code_in[4]), other named nets by name
# (Yosys's enumerated _12_ becomes n12), and n<bit> for anything else
proc cellnet::nets {module} {
    set names [dict create]
    set taken [dict create]
    set order {}
    dict for {port info} [dict get $module ports] {
        identifier $port port
        if {[dict exists $info upto] && [dict get $info upto]} { error "port $port has an ascending range" }
        set offset [expr {[dict exists $info offset] ? [dict get $info offset] : 0}]
        set bits [dict get $info bits]
        set width [llength $bits]
        set members {}
        for {set i 0} {$i < $width} {incr i} {
            set bit [lindex $bits $i]
            set net [expr {$width == 1 && $offset == 0 ? $port : "$port[expr {$offset + $i}]"}]
            if {![is_net $bit]} { error "port bit $net is tied to '$bit'" }
            if {[dict exists $names $bit]} { error "ports $net and [dict get $names $bit] are one net" }
            if {[dict exists $taken $net]} { error "two ports give the net name $net" }
            dict set names $bit $net
            dict set taken $net 1
            lappend members $net
        }
        lappend order {*}[lreverse $members]
    }
    foreach rail {vdd vss} {
        if {[dict exists $taken $rail]} { error "the module has a port named $rail" }
        dict set taken $rail 1
    }
    if {[dict exists $module netnames]} {
        dict for {netname info} [dict get $module netnames] {
            set bits [dict get $info bits]
            if {[llength $bits] != 1} continue
            set bit [lindex $bits 0]
            if {![is_net $bit] || [dict exists $names $bit]} continue
            if {[regexp {^_([0-9]+)_$} $netname -> number]} {
                set net n$number
            } elseif {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $netname]} {
                set net $netname
            } else {
                continue
            }
            if {[dict exists $taken $net]} continue
            dict set names $bit $net
            dict set taken $net 1
        }
    }
    return [list $names $order $taken]
}

# One instance line a cell, pins in the kit's order
proc cellnet::write {json_text top kit} {
    variable rails
    set design [json::json2dict $json_text]
    if {![dict exists $design modules $top]} { error "the JSON netlist has no module $top" }
    set module [dict get $design modules $top]
    lassign [nets $module] names order taken

    set lines {}
    set cells [expr {[dict exists $module cells] ? [dict get $module cells] : {}}]
    if {![dict size $cells]} { error "module $top has no cells" }
    set instances [dict create]
    foreach name [lsort -dictionary [dict keys $cells]] {
        set cell [dict get $cells $name]
        set type [dict get $cell type]
        set instance x[expr {[regexp {^_([0-9]+)_$} $name -> number] ? $number : [regsub -all {[^A-Za-z0-9_]} $name _]}]
        if {[dict exists $instances $instance]} { error "cells $name and [dict get $instances $instance] are both $instance" }
        dict set instances $instance $name
        if {![dict exists $kit $type]} { error "cell $name: the kit has no $type" }
        set pins [dict get $kit $type]
        set connections [dict get $cell connections]

        foreach {rail net} $rails {
            if {$rail ni $pins} { error "cell $name: $type has no $rail pin" }
            if {[dict exists $connections $rail]} { error "cell $name: $rail is connected in the netlist, but the rails come from vdd and vss" }
        }
        set wanted [expr {[llength $pins] - [llength $rails] / 2}]
        if {[dict size $connections] != $wanted} {
            set missing {}
            foreach pin $pins {
                if {![dict exists $connections $pin] && ![dict exists $rails $pin]} { lappend missing $pin }
            }
            set extra {}
            foreach pin [dict keys $connections] {
                if {$pin ni $pins} { lappend extra $pin }
            }
            error "cell $name: $type has [llength $pins] pins and the netlist connects [dict size $connections] and the four rails\
                (unconnected: [expr {$missing eq {} ? {none} : $missing}], not in the kit: [expr {$extra eq {} ? {none} : $extra}])"
        }

        set fields [list $instance]
        foreach pin $pins {
            if {[dict exists $rails $pin]} {
                lappend fields [dict get $rails $pin]
                continue
            }
            if {![dict exists $connections $pin]} { error "cell $name: pin $pin of $type is unconnected" }
            set bits [dict get $connections $pin]
            if {[llength $bits] != 1} { error "cell $name: pin $pin carries [llength $bits] bits" }
            set bit [lindex $bits 0]
            if {![is_net $bit]} { error "cell $name: pin $pin is tied to '$bit', not a net" }
            if {![dict exists $names $bit]} {
                set net n$bit
                while {[dict exists $taken $net]} { append net _ }
                dict set names $bit $net
                dict set taken $net 1
            }
            lappend fields [dict get $names $bit]
        }
        lappend fields $type
        lappend lines [join $fields " "]
    }

    set text "* $top in standard cells, written by tcl/cellnet.tcl from the Yosys JSON netlist\n"
    append text ".subckt $top [join [concat $order vdd vss] { }]\n"
    append text [join $lines \n]\n
    append text ".ends $top\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tcl/cellnet.tcl JSON TOP KIT_SPICE OUT"
        exit 2
    }
    lassign $argv json top kit out
    set text [cellnet::write [cellnet::read_file $json] $top [cellnet::subckts [cellnet::read_file $kit]]]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "$top: [regexp -all -line {^x} $text] cells in $out"
}
