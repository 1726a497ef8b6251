package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl drawn.tcl]

set geometry {# drawn
well wellp 40 25
well wellp 40 25
well welln 40 25
finger sky130_fd_pr__nfet_01v8 5 1 x1_f1 vreg x1_tail vss 1.58 1.58
finger sky130_fd_pr__nfet_01v8 5 1 x1_f1 vreg x1_tail vss 2.87 0.29
finger sky130_fd_pr__nfet_01v8 5 1 x1_tail x1_tail x1_tail vss 0.29 2.87
twin wellp welln
twin outp outn
}

set extraction {* cell
.subckt cell a b
X0 x1_tail vreg x1_f1 vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1
X1 x1_f1 vreg x1_tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1
X2 x1_tail x1_tail x1_tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0 ps=0 w=5 l=1
Cw0 vss wellp 2e-14
Cw1 vss welln 1.6e-14
Cw2 outn wellp 1e-15
Cw3 outp welln 5e-16
Cw4 wellp welln 3e-16
Cw5 outp vss 1e-14
Cw6 outn vss 1e-14
.ends cell}

test drawn-1 {the geometry file reads as wells, fingers and twins} -body {
    set g [drawn::geometry $geometry]
    list [dict get $g wells] [llength [dict get $g fingers]] [dict get $g twins]
} -result {{wellp {{40 25} {40 25}} welln {{40 25}}} 3 {{wellp welln} {outp outn}}}

test drawn-2 {a well with a garbled area fails} -body {
    drawn::geometry [string map {"well welln 40 25" "well welln forty 25"} $geometry]
} -returnCodes error -match glob -result {*cannot read*}

test drawn-3 {a geometry file without fingers fails} -body {
    drawn::geometry "well wellp 40 25\ntwin wellp welln"
} -returnCodes error -result {the geometry file lacks wells, fingers or twins}

test drawn-4 {capacitors sum per net and per pair} -body {
    set caps [drawn::capacitors $extraction]
    list [format %.3g [dict get $caps totals wellp]] [format %.3g [dict get $caps pairs {vss wellp}]]
} -result {2.13e-14 2e-14}

test drawn-5 {a capacitor without a value fails} -body {
    drawn::capacitors "Cw0 a b\nCw1 a c 1e-15"
} -returnCodes error -match glob -result {cannot read the capacitor*}

test drawn-6 {well wiring: all capacitance less the area term of both wells} -body {
    set caps [drawn::capacitors $extraction]
    set wells [dict get [drawn::geometry $geometry] wells]
    lmap {net value} [drawn::well_wiring $caps $wells 1.2e-16] { list $net [format %.2f $value] }
} -result {{wellp 11.70} {welln 12.00}}

test drawn-7 {a well node missing from the extraction fails} -body {
    drawn::well_wiring [drawn::capacitors "Cw0 vss x 1e-15"] {wellp {{40 25}}} 1.2e-16
} -returnCodes error -result {the extraction holds no capacitor on wellp}

test drawn-8 {twins: worst total and worst coupling, whichever twin is larger} -body {
    set caps [drawn::capacitors $extraction]
    lassign [drawn::twins $caps {{wellp welln} {outp outn}}] total coupling
    list [format %.2f [lindex $total 0]] [lindex $total 1] [format %.2f [lindex $coupling 0]] [lindex $coupling 1]
} -result {21.13 {wellp welln} 18.78 {wellp-vss welln-vss}}

test drawn-9 {twins: the same worst with the pairs turned round} -body {
    set caps [drawn::capacitors $extraction]
    lassign [drawn::twins $caps {{welln wellp} {outn outp}}] total coupling
    list [format %.2f [lindex $total 0]] [format %.2f [lindex $coupling 0]]
} -result {21.13 18.78}

test drawn-10 {twins absent from the extraction fail} -body {
    drawn::twins [drawn::capacitors "Cw0 a b 1e-15"] {{wellp welln}}
} -returnCodes error -result {no twin net is in the extraction}

test drawn-11 {every finger takes a drawn place of its own kind} -body {
    set fingers [dict get [drawn::geometry $geometry] fingers]
    set lines [split [drawn::with_stress $extraction $fingers] \n]
    list [lrange [lindex $lines 2] end-1 end] [lrange [lindex $lines 4] end-1 end] \
        [lsort [list [lindex $lines 2 end-1] [lindex $lines 3 end-1]]]
} -result {{sa=1.58 sb=1.58} {sa=0.29 sb=2.87} {sa=1.58 sa=2.87}}

test drawn-12 {an extracted finger with no drawn place fails} -body {
    drawn::with_stress [string map {"w=5 l=1\nX2" "w=5 l=2\nX2"} $extraction] \
        [dict get [drawn::geometry $geometry] fingers]
} -returnCodes error -match glob -result {X1 *has no drawn finger}

test drawn-13 {a drawn finger missing from the extraction fails} -body {
    drawn::with_stress [join [lsearch -all -inline -not [split $extraction \n] X2*] \n] \
        [dict get [drawn::geometry $geometry] fingers]
} -returnCodes error -match glob -result {1 drawn fingers of * are not in the extraction}

test drawn-14 {Magic's n-well area capacitance from its tech file} -body {
    drawn::nwell_areacap "style x\ndefaultareacap     nwell well dnwell dwell 120\n"
} -result 1.2e-16

test drawn-15 {a tech file without it fails} -body {
    drawn::nwell_areacap "defaultareacap pwell well 120"
} -returnCodes error -result {the tech file gives no n-well area capacitance}

cleanupTests
