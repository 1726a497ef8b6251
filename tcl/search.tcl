# Trim search on the whole filter: AC sweeps at a few codes, trim::pick on a window
package provide reelf::search 1.0

namespace eval search {
    variable responses
    array set responses {}

    # codes whose DC differential output the sweep also records, in mV
    variable dc_codes {}
    variable offsets
    array set offsets {}
}

# AC responses of the filter at the given codes, one ngspice run
proc search::sweep {range codes} {
    variable responses
    variable dc_codes
    variable offsets
    set todo {}
    foreach code $codes {
        if {![info exists responses($range,$code)]} { lappend todo $code }
    }
    if {$todo eq {}} return

    set body [bench::fixture]
    append body "
vsp sp mid dc 0 ac 0.5
vsn sn mid dc 0 ac -0.5
.control
save outp outn inp inn xdut.n1p xdut.n1n xdut.nlp xdut.nln
alterparam rng = $range
"
    foreach code $todo {
        append body "alterparam code = $code\nreset\n"
        if {$code in $dc_codes} {
            append body "op\nlet offset = 1000 * (v(outp) - v(outn))\necho \"dc_offset $range $code \$&offset\"\ndestroy all\n"
        }
        append body "ac dec 80 1k 12meg
let gain = vdb(outp, outn)
let node1 = mag(v(xdut.n1p) - v(xdut.n1n)) / mag(v(outp) - v(outn))
let nodel = mag(v(xdut.nlp) - v(xdut.nln)) / mag(v(outp) - v(outn))
let input = mag(v(inp) - v(inn)) / mag(v(outp) - v(outn))
wrdata ac_${range}_$code.txt gain node1 nodel input
destroy all
"
    }
    append body ".endc"
    set name "sweep_${range}_[join $todo _]"
    bench::deck $name "REELF trim sweep, range $range, codes $todo" $body
    set log [bench::run $name]
    foreach code $todo {
        set responses($range,$code) [bench::columns ac_${range}_$code.txt]
        if {$code ni $dc_codes} continue
        if {![regexp -line "^dc_offset $range $code (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            error "the sweep printed no DC output offset for range $range code $code"
        }
        set offsets($range,$code) $value
    }
}

proc search::cutoff {range code} {
    variable responses
    lassign $responses($range,$code) freqs gains
    return [measure::cutoff $freqs $gains]
}

# Coarse codes, a geometric guess, then neighbours until the pick is inside the window
proc search::trim {range target} {
    sweep $range {0 16 31}
    set coarse {}
    set cutoffs {}
    foreach code {0 16 31} {
        # the lowest codes may droop through the ripple band and have no cutoff
        if {[catch {cutoff $range $code} fc]} {
            if {$code != 0 || ![string match "*droops through*" $fc]} { error "range $range code $code: $fc" }
            continue
        }
        lappend coarse $code
        lappend cutoffs $fc
    }
    set guess [trim::predict $coarse $cutoffs $target]
    set lo [expr {max(0, $guess - 1)}]
    set hi [expr {min(31, $guess + 1)}]
    for {set round 0} {$round < 6} {incr round} {
        set window {}
        for {set code $lo} {$code <= $hi} {incr code} { lappend window $code }
        sweep $range $window
        set fcs {}
        foreach code $window { lappend fcs [cutoff $range $code] }
        set pick [trim::pick $window $fcs $target]
        if {$pick == $lo && $lo > 0} {
            incr lo -1
        } elseif {$pick == $hi && $hi < 31} {
            incr hi
        } else {
            return $pick
        }
    }
    error "the search did not settle on a code for range $range after 6 rounds"
}
