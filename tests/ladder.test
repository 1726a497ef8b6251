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

# Series resistors and their lead at the locked corners

test ladder-9 {kit resistances at the corners, as ngspice gives them} -body {
    set result {}
    foreach corner {tt ss_cold ff_hot} nd {478.374 473.382 471.223} poly {449.427 497.231 396.311} {
        lappend result [near [ladder::resistance nd 20 5 $corner] $nd 0.05] \
            [near [ladder::resistance high_po 6.65 5.73 $corner] $poly 0.05]
    }
    set result
} -result {1 1 1 1 1 1}

test ladder-10 {MIM at the corners, as ngspice gives it} -body {
    list [near [ladder::mim_farads 100 tt] 20.0600e-12 0.001e-12] \
        [near [ladder::mim_farads 100 ss_cold] 22.4094e-12 0.001e-12] \
        [near [ladder::mim_farads 100 ff_hot] 17.8196e-12 0.001e-12]
} -result {1 1 1}

test ladder-11 {lead of a series resistor: atan(w R C), halved by as much capacitance beside it} -body {
    list [near [ladder::series_lead nd 20 5 100 0 1e6 tt] 3.45045 1e-4] \
        [near [ladder::series_lead nd 20 5 100 20.06e-12 1e6 tt] 1.72366 1e-4] \
        [near [ladder::series_lead nd 20 5 100 0 5e5 tt] 1.7265 1e-3]
} -result {1 1 1}

test ladder-12 {an unknown corner or resistor fails} -body {
    list [catch {ladder::resistance nd 20 5 ss_hot}] [catch {ladder::resistance xhigh_po 20 5 tt}] \
        [catch {ladder::mim_farads 100 fs}]
} -result {1 1 1}

test ladder-13 {length of a series resistor for its resistance at tt} -body {
    list [ladder::length nd 478.374 5] [ladder::length high_po 449.427 5.73]
} -result {20.00 6.65}

# Lag from the integrator bench and the fit of the series resistor

set cases [file join $here cases integrator]

test ladder-14 {bench lag adds back the bench's own lead: res_high_po at tt, res_generic_nd at ss_cold} -body {
    set tt [ladder::bench_lags [file join $cases tt run.log] 155e-15]
    set ss [ladder::bench_lags [file join $cases ss_cold run.log] 155e-15]
    lassign [lindex $tt 0] corner freq lag
    lassign [lindex $ss 0] ss_corner ss_freq ss_lag
    list [llength $tt] $corner $freq [near $lag 2.74342 1e-4] $ss_corner [near $ss_lag 2.84537 1e-4] \
        [lindex $tt 3 1]
} -result {6 tt 1e6 1 ss_cold 1 5e5}

proc scratch_case {corner log deck} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ladder-test-[pid] $corner]
    file mkdir $dir
    foreach {name text} [list run.log $log run.sp $deck] {
        set fh [open [file join $dir $name] w]
        puts -nonewline $fh $text
        close $fh
    }
    return [file join $dir run.log]
}

proc case_text {corner name} {
    set fh [open [file join $::cases $corner $name]]
    set text [read $fh]
    close $fh
    return $text
}

test ladder-15 {a bench log with a missing point fails} -body {
    set log [regsub -line {^point 1 16 .*$} [case_text tt run.log] ""]
    ladder::bench_lags [scratch_case tt $log [case_text tt run.sp]] 155e-15
} -returnCodes error -match glob -result {*no point for range 1, code 16}

test ladder-16 {a garbled phase fails} -body {
    set log [string map {-0.709732 -0.70x732} [case_text tt run.log]]
    ladder::bench_lags [scratch_case tt $log [case_text tt run.sp]] 155e-15
} -returnCodes error -match glob -result {*garbled point*}

test ladder-24 {a point given twice fails} -body {
    set log "[case_text tt run.log]point 0 31 63.0 -0.7\n"
    ladder::bench_lags [scratch_case tt $log [case_text tt run.sp]] 155e-15
} -returnCodes error -match glob -result {*range 0, code 31 twice}

test ladder-17 {a bench deck without its series resistor fails} -body {
    set deck [regsub -line {^xrp .*$} [case_text tt run.sp] ""]
    ladder::bench_lags [scratch_case tt [case_text tt run.log] $deck] 155e-15
} -returnCodes error -match glob -result {*no series resistor*}

test ladder-18 {a run outside the locked corners fails} -body {
    ladder::bench_lags [scratch_case fs_hot [case_text tt run.log] [case_text tt run.sp]] 155e-15
} -returnCodes error -match glob -result {*no locked corner*}

proc synthetic {ohms offsets} {
    set length [ladder::length nd $ohms 5]
    set lags {}
    foreach point {{tt 1e6} {ss_cold 1e6} {ff_hot 5e5}} offset $offsets {
        lassign $point corner freq
        lappend lags [list $corner $freq [expr {[ladder::series_lead nd $length 5 102.26 155e-15 $freq $corner] + $offset}]]
    }
    return $lags
}

test ladder-19 {the fit finds the resistor that made the lags} -body {
    lassign [ladder::fit_series [synthetic 400 {0 0 0}] nd 5 102.26 155e-15] ohms low high
    list [near $ohms [ladder::resistance nd [ladder::length nd 400 5] 5 tt] 0.05] [near $low 0 1e-3] [near $high 0 1e-3]
} -result {1 1 1}

test ladder-20 {the fit centres unequal errors, in either order} -body {
    set lead [ladder::series_lead nd [ladder::length nd 400 5] 5 102.26 155e-15 1e6 tt]
    set result {}
    foreach lags [list [list "tt 1e6 [expr {$lead + 0.3}]" "tt 1e6 [expr {$lead - 0.1}]"] \
                       [list "tt 1e6 [expr {$lead - 0.1}]" "tt 1e6 [expr {$lead + 0.3}]"]] {
        lassign [ladder::fit_series $lags nd 5 102.26 155e-15] ohms low high
        lappend result [expr {$ohms > 400}] [near $low -0.2 1e-3] [near $high 0.2 1e-3]
    }
    set result
} -result {1 1 1 1 1 1}

test ladder-21 {lags that need less lead than any resistor fail} -body {
    ladder::fit_series {{tt 1e6 -0.5} {ss_cold 1e6 -0.4}} nd 5 102.26 155e-15
} -returnCodes error -match glob -result {*less lead*}

test ladder-22 {the sizing fits the lag from bench logs and sizes every node with it} -body {
    ladder::main [list -g 81.4u -cin 182f -cout 155f -series nd \
        -fit "[file join $cases tt run.log] [file join $cases ss_cold run.log]"]
} -match regexp -output {fit +12 points, lag 6\.93[0-9] ns with nd.*cl .*series 34[0-9] ohm \(res_generic_nd W = 5\.00 L = 1[0-9]\.[0-9][0-9] um\)}

test ladder-23 {an unknown series resistor fails} -body {
    ladder::main {-g 81.4u -series xhigh_po}
} -returnCodes error -result {unknown series resistor xhigh_po}

file delete -force [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ladder-test-[pid]]
cleanupTests
