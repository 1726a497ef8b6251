package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl netlist.tcl]
source [file join $here .. tcl unit.tcl]

set amp ".subckt amp a b y vss\nXm1 y a b vss sky130_fd_pr__nfet_01v8 L=1 W=2\n.ends\n"
set other ".subckt amp a b y vss\nXm1 y b a vss sky130_fd_pr__nfet_01v8 L=1 W=2\n.ends\n"

test subckt-one {one definition is returned whole} -body {
    llength [netlist::subckt $amp amp]
} -result 3

test subckt-identical-copies {two leaf cells bringing the same subcell read as one} -body {
    netlist::subckt "$amp* bias\n$amp" amp
} -result [netlist::subckt $amp amp]

test subckt-different-copies {two different definitions of one name fail} -body {
    netlist::subckt "$amp$other" amp
} -returnCodes error -result {the netlist holds two different subcircuits amp}

test subckt-different-copies-reversed {the same in the other order} -body {
    netlist::subckt "$other$amp" amp
} -returnCodes error -result {the netlist holds two different subcircuits amp}

test subckt-missing {a missing subcircuit fails} -body {
    netlist::subckt $amp nothing
} -returnCodes error -result {the netlist holds no subcircuit nothing}

test subckt-no-ends {an unterminated subcircuit fails} -body {
    netlist::subckt ".subckt amp a b\nXm1 a b a a sky130_fd_pr__nfet_01v8\n" amp
} -returnCodes error -result {subcircuit amp has no .ends}

test unit-subcircuits-copies {identical copies are kept once, different ones fail} -body {
    set one [dict size [unit::subcircuits "$amp$amp"]]
    list $one [catch {unit::subcircuits "$amp$other"} message] $message
} -result {1 1 {the netlist holds two different subcircuits amp}}

cleanupTests
