package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {bench measure model} { source [file join $root tcl $file.tcl] }
source [file join $root filter ladder.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc first_order {fp} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 40.0)}]
        lappend freqs $f
        lappend gains [expr {-10.0 * log10(1.0 + ($f / $fp) ** 2)}]
    }
    return [list $freqs $gains]
}

# -3 dB frequency

test f3db-1 {a first-order response falls through -3 dB where the formula says} -body {
    lassign [first_order 1e6] f g
    set expected [expr {1e6 * sqrt(10.0 ** 0.3 * (1.0 + (1e4 / 1e6) ** 2) - 1.0)}]
    near [measure::f3db $f $g] $expected [expr {2e-3 * $expected}]
} -result 1

test f3db-2 {a pole twice as high reads twice as high} -body {
    lassign [first_order 1e6] f g
    lassign [first_order 2e6] f2 g2
    near [expr {[measure::f3db $f2 $g2] / [measure::f3db $f $g]}] 2.0 0.005
} -result 1

test f3db-3 {gains with their sign swapped never fall, and fail} -body {
    lassign [first_order 1e6] f g
    set rising {}
    foreach value $g { lappend rising [expr {-$value}] }
    measure::f3db $f $rising
} -returnCodes error -match glob -result {the gain never falls through 3.0 dB*}

test f3db-4 {a garbled gain fails} -body {
    measure::f3db {1e4 1e5 1e6 1e7} {0.0 -0.1 nan -20.0}
} -returnCodes error -match glob -result {gains holds a non-number*}

test f3db-5 {a missing gain fails} -body {
    measure::f3db {1e4 1e5 1e6 1e7} {0.0 -0.1 -20.0}
} -returnCodes error -result {4 frequencies against 3 gains}

# Unit parameters

test unit-1 {a unit run's log gives its figures} -body {
    set unit [model::unit [read_case model_unit_tt.log]]
    list [dict get $unit g_s] [dict get $unit tau_s] [dict get $unit cwell_f] [dict get $unit gout_s]
} -result {8.12771E-05 9.28302E-09 2.50252E-13 4.18474E-08}

test unit-2 {a unit that does not invert fails} -body {
    model::unit [string map {{g_real_s = -8.11389E-05} {g_real_s = 8.11389E-05}} [read_case model_unit_tt.log]]
} -returnCodes error -match glob -result {g_real_s must be negative*}

test unit-3 {a missing figure fails} -body {
    model::unit [regsub -line {^cwell_f = .*$} [read_case model_unit_tt.log] ""]
} -returnCodes error -result {the unit run printed no cwell_f}

test unit-4 {a garbled figure fails} -body {
    model::unit [string map {{g_s = 8.12771E-05} {g_s = 8.12771E-05x}} [read_case model_unit_tt.log]]
} -returnCodes error -match glob -result {g_s is not a number*}

test unit-5 {a figure printed twice fails} -body {
    model::unit "[read_case model_unit_tt.log]\ng_s = 1e-5\n"
} -returnCodes error -result {the unit run printed g_s more than once}

# Passives

test passives-1 {the filter netlist gives each capacitor's size once for both sides} -body {
    set passives [model::passives [read_case model_filter.spice]]
    list [dict get $passives c1] [dict get $passives r3] [dict size $passives]
} -result {{sky130_fd_pr__cap_mim_m3_1 {l=106.39 w=106.39}} {sky130_fd_pr__res_generic_nd {l=15.36 w=5}} 7}

test passives-2 {sides that differ fail} -body {
    set filter [read_case model_filter.spice]
    model::passives [string map {{xc1n n1n z1n sky130_fd_pr__cap_mim_m3_1 w=106.39} {xc1n n1n z1n sky130_fd_pr__cap_mim_m3_1 w=53.2}} $filter]
} -returnCodes error -match glob -result {c1 differs between its sides*}

test passives-3 {a missing capacitor fails} -body {
    set filter [read_case model_filter.spice]
    model::passives [regsub -line {^xc3n .*$} $filter ""]
} -returnCodes error -result {the filter netlist has no xc3n}

test passives-4 {the passives run's values, per side} -body {
    set passives [model::passives [read_case model_filter.spice]]
    set values [model::passive_values $passives [read_case model_passives_tt.log]]
    list [dict get $values c1] [dict get $values rl]
} -result {2.27015E-11 457.924}

test passives-5 {a value the run did not print fails} -body {
    set passives [model::passives [read_case model_filter.spice]]
    model::passive_values $passives [regsub -line {^r3_value = .*$} [read_case model_passives_tt.log] ""]
} -returnCodes error -result {the passives run printed no r3}

# Parameter file

proc case_params {} {
    set passives [model::passives [bench::read_file [file join $::root filter reelf.spice]]]
    set values [model::passive_values $passives [read_case model_passives_tt.log]]
    set unit [model::unit [read_case model_unit_tt.log]]
    set units [dict create]
    foreach range {0 1} {
        foreach code {0 16 31} { dict set units $range,$code $unit }
    }
    list $values $units
}

test params-1 {the parameter file holds the passives and six unit lines} -body {
    lassign [case_params] values units
    set text [model::params "case" $values $units]
    list [regexp -line -inline {^c1 .*$} $text] [llength [regexp -all -line -inline {^unit } $text]] \
        [regexp -line -inline {^unit 1 31 .*$} $text]
} -result {{{c1 2.270150000e-11}} 6 {{unit 1 31 8.127710000e-05 4.184740000e-08 4.474690000e-07 1.429590000e-13 2.502520000e-13 2.539420000e-13 9.002970000e-01 9.283020000e-09}}}

test params-2 {a missing unit run fails} -body {
    lassign [case_params] values units
    model::params "case" $values [dict remove $units 1,31]
} -returnCodes error -result {no unit run for range 1, code 31}

# Parameter drift against the committed file

test drift-1 {a file against itself has no drift} -body {
    set text [bench::read_file [file join $root model reelf_tt.params]]
    model::drift $text $text
} -result 0.0

test drift-2 {one value 2 % off shows as 2 %} -body {
    set text [bench::read_file [file join $root model reelf_tt.params]]
    set line [lindex [regexp -inline -line {^unit 0 16 .*$} $text] 0]
    set changed [lreplace $line 3 3 [format %.9e [expr {1.02 * [lindex $line 3]}]]]
    set drift [model::drift [string map [list $line $changed] $text] $text]
    near $drift [expr {100.0 * 0.02 / 1.02}] 1e-6
} -result 1

test drift-3 {a missing line fails} -body {
    set text [bench::read_file [file join $root model reelf_tt.params]]
    model::drift [regsub -line {^unit 1 31 .*$} $text ""] $text
} -returnCodes error -result {13 parameter lines against 14}

test drift-4 {a garbled value fails} -body {
    set text [bench::read_file [file join $root model reelf_tt.params]]
    model::drift [regsub -line {^c2 .*$} $text "c2 x"] $text
} -returnCodes error -match glob -result {parameter is not a number*}

# Tone records

test tones-1 {a tone record reads as frequencies and gains} -body {
    model::tones "tone 1.0e4 -0.1\ntone 1.0e6 -3.5\ntones 2\n"
} -result {{1.0e4 1.0e6} {-0.1 -3.5}}

test tones-2 {a record whose count disagrees fails} -body {
    model::tones "tone 1.0e4 -0.1\ntone 1.0e6 -3.5\ntones 3\n"
} -returnCodes error -result {the tone record holds 2 tones, not 3}

test tones-3 {a garbled tone fails} -body {
    model::tones "tone 1.0e4 -0.1\ntone 1.0e6\ntones 2\n"
} -returnCodes error -match glob -result {garbled tone line*}

# The model in Icarus against the ladder it realises: with the units' parasitics that
# filter/ladder.tcl designed the capacitors for, and no node conductance, lag or series
# resistance, the model must give the prototype's response at 1 MHz.

proc prototype_f3db {} {
    set p [ladder::prototype]
    set lo 1.0
    set hi 2.0
    for {set i 0} {$i < 80} {incr i} {
        set w [expr {0.5 * ($lo + $hi)}]
        set s [ladder::s21 $w [dict get $p c1] [dict get $p l2] [dict get $p c2] [dict get $p c3]]
        if {[ladder::cabs2 $s] > 0.5} { set lo $w } else { set hi $w }
    }
    return [expr {0.5 * ($lo + $hi) * 1e6}]
}

# Ladder design of filter/reelf.spice: tclsh filter/ladder.tcl -g 81.4u -cin 182f -cout 155f -tau 9.17n
proc ladder_params {scale {g 8.14e-5} {tau 0} {series 1e-3}} {
    set lines [list "# ladder design, capacitances times $scale"]
    foreach {name value} {c1 22.700e-12 cl 20.978e-12 c3 22.010e-12 c2 3.152e-12 cload 1e-12} {
        lappend lines "$name [expr {$value * $scale}]"
    }
    foreach {name value} {r1 424 rl 459 r3 451} {
        lappend lines "$name [expr {$series * $value / $scale}]"
    }
    foreach range {0 1} {
        foreach code {0 16 31} {
            lappend lines [format "unit %d %d %g 0 0 %g %g %g 0.9 %g" $range $code $g \
                [expr {101e-15 * $scale}] [expr {81e-15 * $scale}] [expr {155e-15 * $scale}] $tau]
        }
    }
    return "[join $lines \n]\n"
}

proc run_model {params freqs} {
    set dir [file join $::scratch model_[incr ::model_runs]]
    file mkdir $dir
    bench::write_file [file join $dir case.params] $params
    bench::write_file [file join $dir freqs.txt] "[join $freqs \n]\n"
    model::compile $::root [file join $dir model.vvp] model_response.sv
    set here [pwd]
    cd $dir
    set status [catch {exec vvp -n model.vvp +freqs=freqs.txt +code=16 +rng=0 +reelf_params=case.params 2>@1} text]
    cd $here
    if {$status} {
        set reason [lindex [split $text \n] end]
        regexp -line {reelf_model: .*$} $text reason
        error "the model run failed: $reason"
    }
    return [model::tones $text]
}

proc grid {center} {
    set freqs {1e4}
    for {set k -15} {$k <= 15} {incr k} { lappend freqs [expr {$center * 1.01 ** $k}] }
    return $freqs
}
set model_runs 0
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reelf-model-test-[pid]]

test model-1 {the model realises the prototype: -3 dB and passband gain} -body {
    set expected [prototype_f3db]
    lassign [run_model [ladder_params 1.0] [grid $expected]] f g
    list [near [measure::f3db $f $g] $expected [expr {3e-3 * $expected}]] [near [lindex $g 0] 0.0 0.01]
} -result {1 1}

test model-2 {twice the capacitance halves the -3 dB frequency} -body {
    set expected [expr {0.5 * [prototype_f3db]}]
    lassign [run_model [ladder_params 2.0] [grid $expected]] f g
    near [measure::f3db $f $g] $expected [expr {3e-3 * $expected}]
} -result 1

test model-3 {the units' lag raises the -3 dB frequency and the series resistors' lead lowers it} -body {
    set expected [prototype_f3db]
    lassign [run_model [ladder_params 1.0 8.14e-5 9.17e-9] [grid [expr {1.06 * $expected}]]] f g
    set lag [expr {[measure::f3db $f $g] / $expected}]
    lassign [run_model [ladder_params 1.0 8.14e-5 0 1.0] [grid [expr {0.94 * $expected}]]] f g
    set lead [expr {[measure::f3db $f $g] / $expected}]
    list [expr {$lag > 1.03}] [expr {$lead < 0.97}]
} -result {1 1}

test model-4 {a negative transconductance is refused} -body {
    run_model [ladder_params 1.0 -8.14e-5] [grid 1e6]
} -returnCodes error -match glob -result {the model run failed*g must be a positive magnitude*}

test model-5 {a parameter file without a unit line fails} -body {
    run_model [regsub -line {^unit 1 31 .*$} [ladder_params 1.0] ""] [grid 1e6]
} -returnCodes error -match glob -result {the model run failed*no unit at range 1 code 31*}

test model-6 {a garbled value fails} -body {
    run_model [regsub -line {^c2 .*$} [ladder_params 1.0] "c2 abc"] [grid 1e6]
} -returnCodes error -match glob -result {the model run failed*}

file delete -force $scratch
cleanupTests
