package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl fingers.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

proc param {line key} {
    foreach field [lrange $line 6 end] {
        if {[regexp "^$key=(\\S+)$" $field -> value]} { return $value }
    }
    return ""
}

test fingers-1 {three fingers become one device with the summed width and nf 3} -body {
    set line [device [fingers::merge [case fingers_three.spice]] X0]
    list [lrange $line 0 5] [param $line w] [param $line l] [param $line nf]
} -result {{X0 d g s b sky130_fd_pr__pfet_01v8} 15 0.5 3}

test fingers-2 {a turned finger adds its source area to the drain} -body {
    set line [device [fingers::merge [case fingers_three.spice]] X0]
    list [param $line ad] [param $line as] [param $line pd] [param $line ps]
} -result {4.35 2.1 31.74 15.87}

test fingers-3 {another length or another net stays its own device} -body {
    set text [fingers::merge [case fingers_three.spice]]
    list [param [device $text X5] nf] [lrange [device $text X3] 0 5] [device $text X1] [device $text X4]
} -result {1 {X3 s g 0 0 sky130_fd_pr__nfet_01v8} {} {}}

test fingers-4 {the nfet pair merges although its drain and source are turned} -body {
    set line [device [fingers::merge [case fingers_three.spice]] X3]
    list [param $line w] [param $line nf]
} -result {4 2}

test fingers-5 {capacitors and the subcircuit lines are kept} -body {
    set text [fingers::merge [case fingers_three.spice]]
    list [device $text Cw0] [device $text Cw1] [llength [regexp -all -inline -line {^\.} $text]]
} -result {{Cw0 d 0 1.5e-15} {Cw1 g s 2e-16} 2}

test fingers-6 {a width that is not a number fails} -body {
    fingers::merge "X0 d g s b sky130_fd_pr__pfet_01v8 w=5u l=0.5"
} -returnCodes error -match glob -result {*w is '5u'*}

test fingers-7 {a netlist with no MOSFET fails} -body {
    fingers::merge "Cw0 a b 1e-15"
} -returnCodes error -result {the netlist holds no MOSFET}

test fingers-8 {fingers that disagree on another parameter fail} -body {
    fingers::merge "X0 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.5 sa=0\nX1 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.5 sa=1"
} -returnCodes error -match glob -result {*sa=1 differs*}

cleanupTests
