# Reading SPICE netlists by connection, for benches that must find devices in the
# hierarchical schematic and in a flat extracted cell alike
package provide reelf::netlist 1.0

namespace eval netlist {}

# Logical lines: continuations joined, comments and blank lines dropped
proc netlist::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} { error "netlist starts with a continuation line" }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Lines of one subcircuit, from its .subckt line to its .ends line
proc netlist::subckt {text name} {
    set lines [lines $text]
    set found {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        if {![string equal -nocase [lindex $fields 0] .subckt] || [lindex $fields 1] ne $name} continue
        set body ""
        for {set j $i} {$j < [llength $lines]} {incr j} {
            if {[regexp -nocase {^\.ends\y} [lindex $lines $j]]} {
                set body [lrange $lines $i $j]
                break
            }
        }
        if {$body eq ""} { error "subcircuit $name has no .ends" }
        lappend found $body
    }
    if {![llength $found]} { error "the netlist holds no subcircuit $name" }
    # Two leaf cells that use one subcell (bias and bdota both hold regamp) each bring
    # its definition; copies must be identical
    foreach body [lrange $found 1 end] {
        if {$body ne [lindex $found 0]} { error "the netlist holds two different subcircuits $name" }
    }
    return [lindex $found 0]
}

# A MOSFET of the kit: {name drain gate source body model}, or {} for any other line
proc netlist::mosfet {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]} { return {} }
    set model [string tolower [lindex $fields 5]]
    if {![regexp {^sky130_fd_pr__[np]fet_\w+$} $model]} { return {} }
    return [list [lindex $fields 0] {*}[lrange $fields 1 4] $model]
}

# Every MOSFET under a cell, with the instance path above it and its nets named as seen
# from the cell: {path model drain gate source body}. A net inside a subcircuit instance
# x1 is x1.n, as ngspice names it; a flat cell gives its own names unchanged.
proc netlist::devices {text cell} {
    set body [subckt $text $cell]
    set ports [lrange [regexp -all -inline {\S+} [lindex $body 0]] 2 end]
    set map {}
    foreach port $ports {
        if {[string match *=* $port]} break
        dict set map $port $port
    }
    return [expand $text $body $map ""]
}

proc netlist::expand {text body map prefix} {
    set result {}
    foreach line [lrange $body 1 end-1] {
        set fields [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $fields 0]]
        set mos [mosfet $line]
        if {[llength $mos]} {
            set nets {}
            foreach net [lrange $mos 1 4] { lappend nets [resolve $map $prefix $net] }
            lappend result [list $prefix$name [lindex $mos 5] {*}$nets]
            continue
        }
        if {![string match x* $name]} continue
        # an instance of one of our own subcircuits: nodes up to the first parameter
        set nodes {}
        foreach field [lrange $fields 1 end] {
            if {[string match *=* $field]} break
            lappend nodes $field
        }
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[string match -nocase sky130_fd_pr__* $cell]} continue
        set inner [subckt $text $cell]
        set ports [lrange [regexp -all -inline {\S+} [lindex $inner 0]] 2 end]
        if {[llength $ports] != [llength $nodes]} {
            error "$prefix$name gives [llength $nodes] nodes to $cell, which has [llength $ports] ports"
        }
        set inner_map {}
        foreach port $ports node $nodes { dict set inner_map $port [resolve $map $prefix $node] }
        lappend result {*}[expand $text $inner $inner_map $prefix$name.]
    }
    return $result
}

proc netlist::resolve {map prefix net} {
    if {[dict exists $map $net]} { return [dict get $map $net] }
    if {$net in {0 gnd}} { return 0 }
    return $prefix[string tolower $net]
}

# The one device that matches: model glob, drain and source (either way round, as an
# extractor may swap them), and optionally gate and body; "*" matches any net
proc netlist::find {devices what model drain source {gate *} {body *}} {
    set found {}
    foreach device $devices {
        lassign $device path m d g s b
        if {![string match $model $m] || ![string match $gate $g] || ![string match $body $b]} continue
        if {[string match $drain $d] && [string match $source $s]} {
            lappend found [list $path $m $d $g $s $b]
        } elseif {[string match $drain $s] && [string match $source $d]} {
            lappend found [list $path $m $s $g $d $b]
        }
    }
    # fingers drawn as separate devices are in parallel: any one of them will do
    set nets [lsort -unique [lmap device $found { lrange $device 2 end }]]
    if {[llength $found] < 1 || [llength $nets] != 1} {
        error "$what: [llength $found] devices match $model with drain $drain, source $source,\
            gate $gate and body $body, where one device (or its parallel fingers) should"
    }
    return [lindex $found 0]
}
