# Devices of one bdota as the simulation has it, schematic or extracted, matched by their
# connections to the devices of the schematic
package provide reelf::unit 1.0

namespace eval unit {}

# Lines of the netlist text with continuation lines joined
proc unit::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# {name {ports} {lines}} of every subcircuit in the text
proc unit::subcircuits {text} {
    set result [dict create]
    set name ""
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $fields 0]]} {
            set name [string tolower [lindex $fields 1]]
            set ports [lrange $fields 2 end]
            set body {}
        } elseif {$name ne "" && [regexp -nocase {^\.ends} [lindex $fields 0]]} {
            if {[dict exists $result $name] && [dict get $result $name] ne [list $ports $body]} {
                error "the netlist holds two different subcircuits $name"
            }
            dict set result $name [list $ports $body]
            set name ""
        } elseif {$name ne "" && [llength $fields] > 0 && ![string match {[*$]*} [lindex $fields 0]]} {
            lappend body $fields
        }
    }
    return $result
}

# Kit devices of a subcircuit, our own subcircuits expanded as the extraction names their
# inner nets (net n of instance x1 becomes x1_n): a list of {path model nodes}
proc unit::devices {cells name {prefix ""} {map {}}} {
    if {![dict exists $cells $name]} { error "the netlist holds no subcircuit $name" }
    lassign [dict get $cells $name] ports body
    set result {}
    foreach fields $body {
        set element [string tolower [lindex $fields 0]]
        if {![string match x* $element]} continue
        set nodes {}
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            lappend nodes $field
        }
        set model [string tolower [lindex $nodes end]]
        set nodes [lrange $nodes 0 end-1]
        set nets {}
        foreach node $nodes {
            set node [string tolower $node]
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$prefix eq "" || $node in {0 vdd vss}} {
                lappend nets $node
            } else {
                lappend nets ${prefix}_$node
            }
        }
        set path [expr {$prefix eq "" ? $element : "$prefix.$element"}]
        if {[string match sky130_fd_pr__* $model]} {
            lappend result [list $path $model $nets]
        } elseif {[dict exists $cells $model]} {
            set inner [lindex [dict get $cells $model] 0]
            if {[llength $inner] != [llength $nets]} { error "$path: $model has [llength $inner] ports, not [llength $nets]" }
            set inner_map [dict create]
            foreach port $inner net $nets { dict set inner_map [string tolower $port] $net }
            set inner_prefix [expr {$prefix eq "" ? $element : "${prefix}_$element"}]
            lappend result {*}[devices $cells $model $inner_prefix $inner_map]
        } else {
            error "$path: $model is neither a kit device nor a subcircuit of the netlist"
        }
    }
    return $result
}

# A device's connections as a key: a MOSFET's drain and source in either order
proc unit::signature {model nets} {
    if {[regexp {fet_} $model]} {
        lassign $nets d g s b
        return [list $model $g $b [lsort [list $d $s]]]
    }
    return [list $model [lsort $nets]]
}

# {cell path -> schematic path} for every device of bdota in the simulated netlist. A device
# whose drain and source (or a resistor whose ends) are one net is a dummy; any other device that matches nothing fails.
proc unit::match {netlist schematic} {
    set cells [subcircuits $netlist]
    set reference [subcircuits $schematic]
    set known [dict create]
    foreach device [devices $reference bdota] {
        lassign $device path model nets
        dict set known [signature $model $nets] $path
    }
    set result [dict create]
    set unmatched {}
    foreach device [devices $cells bdota] {
        lassign $device path model nets
        set key [signature $model $nets]
        if {[dict exists $known $key]} {
            dict set result $path [dict get $known $key]
        } elseif {[lindex $nets 0] eq [lindex $nets [expr {[regexp {fet_} $model] ? 2 : 1}]]} {
            dict set result $path dummy
        } else {
            lappend unmatched "$path ($model on [join $nets { }])"
        }
    }
    if {[llength $unmatched]} {
        error "bdota devices that match no schematic device: [join [lrange $unmatched 0 4] {; }]"
    }
    if {[dict size $result] == 0} { error "bdota holds no device" }
    return $result
}
