package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. filter ladder.tcl]

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance} }

test ladder-1 {prototype elements of the 1.0 dB, 1.94 ladder} -body {
    set p [ladder::prototype]
    list [near [dict get $p c1] 1.840 0.001] [near [dict get $p l2] 0.850 0.001] \
        [near [dict get $p c2] 0.243 0.001] [near [dict get $p c3] [dict get $p c1] 1e-12]
} -result {1 1 1 1}

test ladder-2 {stopband attenuation of 33.5 dB from 1.94 times the cutoff} -body {
    near [dict get [ladder::prototype] atten_db] 33.53 0.05
} -result 1

test ladder-3 {the ladder is -1.0 dB at the cutoff and 0 dB at DC} -body {
    set p [ladder::prototype]
    dict with p {
        set edge [expr {-10.0 * log10(1.0 + [ladder::k2 1.0 $c1 $l2 $c2 $c3])}]
        set dc [expr {-10.0 * log10(1.0 + [ladder::k2 1e-4 $c1 $l2 $c2 $c3])}]
    }
    list [near $edge -1.0 1e-6] [near $dc 0.0 1e-6]
} -result {1 1}

test ladder-4 {transmission zero at the resonance of L2 and C2} -body {
    set p [ladder::prototype]
    dict with p { near [expr {1.0 / sqrt($l2 * $c2)}] $wz 1e-9 }
} -result 1

test ladder-5 {node capacitance scales with g and falls with fc} -body {
    set a [lindex [ladder::node_caps [ladder::prototype] 100e-6 1e6 0 0 0] 1]
    set b [lindex [ladder::node_caps [ladder::prototype] 200e-6 2e6 0 0 0] 1]
    set c [lindex [ladder::node_caps [ladder::prototype] 200e-6 1e6 0 0 0] 1]
    list [near $a $b 1e-18] [near $c [expr {2 * $a}] 1e-18] [near $a [expr {[dict get [ladder::prototype] c1] * 100e-6 / (2 * acos(-1) * 1e6)}] 1e-15]
} -result {1 1 1}

test ladder-6 {SPICE numbers with suffixes} -body {
    list [near [ladder::spice_number 60f] 60e-15 1e-27] [near [ladder::spice_number 1p] 1e-12 1e-24] \
        [near [ladder::spice_number 2meg] 2e6 1e-6] [near [ladder::spice_number 95u] 95e-6 1e-18]
} -result {1 1 1 1}

test ladder-7 {a garbled number fails} -body {
    ladder::spice_number 6o0f
} -returnCodes error -match glob -result {*not a number*}

test ladder-8 {units bigger than the node fail} -body {
    ladder::main {-g 95u -cout 10p}
} -returnCodes error -match glob -result {*exceed*}

cleanupTests
