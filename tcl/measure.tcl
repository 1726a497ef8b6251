# Filter measurements on simulated responses and waveforms
package provide reelf::measure 1.0

namespace eval measure {
    namespace export numbers cutoff f3db ripple attenuation gain_at amplitude thd integrate_noise dynamic_range
}

# Input checks

proc measure::numbers {what values} {
    if {[llength $values] == 0} { error "$what is empty" }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what holds a non-number: '$value'"
        }
    }
}

proc measure::response {freqs gains} {
    numbers frequencies $freqs
    numbers gains $gains
    if {[llength $freqs] != [llength $gains]} {
        error "[llength $freqs] frequencies against [llength $gains] gains"
    }
    if {[llength $freqs] < 2} { error "a response needs at least two points" }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} { error "frequencies must be positive and rising (at $f)" }
        set previous $f
    }
}

# Gain in dB at f, linear in log frequency between points
proc measure::gain_at {freqs gains f} {
    response $freqs $gains
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "frequency $f lies outside the sweep ([lindex $freqs 0] to [lindex $freqs end])"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f <= $f1} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set g0 [lindex $gains [expr {$i - 1}]]
            set g1 [lindex $gains $i]
            set t [expr {log($f / $f0) / log($f1 / $f0)}]
            return [expr {$g0 + $t * ($g1 - $g0)}]
        }
    }
    return [lindex $gains end]
}

# Cutoff: the last frequency where the gain, relative to the gain at ref, falls through -drop dB.
# The default is the ladder's design ripple (filter/ladder.tcl), where the ripple band ends.
proc measure::cutoff {freqs gains {ref 10e3} {drop 1.0}} {
    set g0 [gain_at $freqs $gains $ref]
    set level [expr {$g0 - $drop}]
    set found ""
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set ga [lindex $gains [expr {$i - 1}]]
        set gb [lindex $gains $i]
        if {$ga >= $level && $gb < $level} {
            set fa [lindex $freqs [expr {$i - 1}]]
            set fb [lindex $freqs $i]
            set t [expr {($ga - $level) / ($ga - $gb)}]
            set found [expr {$fa * pow(double($fb) / $fa, $t)}]
        }
    }
    if {$found eq ""} { error "the gain never falls through $drop dB below its value at $ref Hz" }
    droop $freqs $gains $found $level
    return $found
}

# A passband that sags through the level and lies on a shelf below it until a steep band edge
# would give a cutoff far inside the band, so it fails. A shelf is 2 dB more of fall taking over
# shelf times the frequency, followed by 10 dB more within edge times it.
proc measure::droop {freqs gains fc level {shelf 1.5} {edge 1.5}} {
    set f2 [fall $freqs $gains $fc [expr {$level - 2.0}]]
    if {$f2 eq "" || $f2 / $fc <= $shelf} return
    set f12 [fall $freqs $gains $f2 [expr {$level - 12.0}]]
    if {$f12 eq "" || $f12 / $f2 > $edge} return
    error [format "the passband droops through %.2f dB at %.4g Hz, %.2f times below its band edge at %.4g Hz" \
        $level $fc [expr {$f2 / $fc}] $f2]
}

# First frequency at or above from where the gain falls through level
proc measure::fall {freqs gains from level} {
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set fb [lindex $freqs $i]
        if {$fb < $from} continue
        set gb [lindex $gains $i]
        if {$gb >= $level} continue
        set fa [lindex $freqs [expr {$i - 1}]]
        set ga [lindex $gains [expr {$i - 1}]]
        if {$ga < $level} { return [expr {max($fa, $from)}] }
        set t [expr {($ga - $level) / ($ga - $gb)}]
        return [expr {max($from, $fa * pow(double($fb) / $fa, $t))}]
    }
    return ""
}

# -3 dB frequency, against the gain at ref
proc measure::f3db {freqs gains {ref 10e3}} {
    return [cutoff $freqs $gains $ref 3.0]
}

# Passband ripple: spread of the gain from ref to fc
proc measure::ripple {freqs gains fc {ref 10e3}} {
    set band [list [gain_at $freqs $gains $ref] [gain_at $freqs $gains $fc]]
    foreach f $freqs g $gains {
        if {$f > $ref && $f < $fc} { lappend band $g }
    }
    return [expr {[tcl::mathfunc::max {*}$band] - [tcl::mathfunc::min {*}$band]}]
}

# Attenuation: the least drop below the gain at ref over from*target to to*target
proc measure::attenuation {freqs gains target {ref 10e3} {from 2.0} {to 10.0}} {
    set lo [expr {$from * $target}]
    set hi [expr {$to * $target}]
    set band [list [gain_at $freqs $gains $lo] [gain_at $freqs $gains $hi]]
    foreach f $freqs g $gains {
        if {$f > $lo && $f < $hi} { lappend band $g }
    }
    return [expr {[gain_at $freqs $gains $ref] - [tcl::mathfunc::max {*}$band]}]
}

# Peak amplitude of the tone at f in a record sampled at dt, which must hold whole periods of f
proc measure::amplitude {samples dt f} {
    numbers samples $samples
    numbers "sample step" [list $dt]
    numbers frequency [list $f]
    if {$dt <= 0 || $f <= 0} { error "sample step and frequency must be positive" }
    set n [llength $samples]
    set periods [expr {$n * $dt * $f}]
    if {$periods < 1.0 - 1e-6 || abs($periods - round($periods)) > 1e-3 * $periods} {
        error "the record holds [format %.4f $periods] periods of $f Hz, not a whole number"
    }
    if {$n < 4 * round($periods)} { error "too few samples for $f Hz" }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($n)}]
    set w [expr {2.0 * acos(-1) * round($periods) / double($n)}]
    set re 0.0
    set im 0.0
    set i 0
    foreach x $samples {
        set v [expr {$x - $mean}]
        set re [expr {$re + $v * cos($w * $i)}]
        set im [expr {$im - $v * sin($w * $i)}]
        incr i
    }
    return [expr {2.0 * sqrt($re * $re + $im * $im) / $n}]
}

# THD in dB from harmonics 2 to last of f0, over a record of whole periods sampled at dt
proc measure::thd {samples dt f0 {last 5}} {
    set fundamental [amplitude $samples $dt $f0]
    if {$fundamental <= 0} { error "the record has no fundamental" }
    if {[llength $samples] < 4 * $last * round([llength $samples] * $dt * $f0)} {
        error "too few samples for harmonic $last"
    }
    set harmonics 0.0
    for {set k 2} {$k <= $last} {incr k} {
        set harmonics [expr {$harmonics + [amplitude $samples $dt [expr {$k * $f0}]] ** 2}]
    }
    if {$harmonics <= 0} { return -400.0 }
    return [expr {10.0 * log10($harmonics / $fundamental ** 2)}]
}

# RMS of a noise density (V/sqrt(Hz)) integrated from f1 to f2, trapezoids in frequency
proc measure::integrate_noise {freqs density f1 f2} {
    response $freqs $density
    if {$f1 >= $f2} { error "the band must rise (from $f1 to $f2)" }
    # a sweep that starts or stops on the band edge may miss it by rounding
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$f1 < $first * (1.0 - 1e-6) || $f2 > $last * (1.0 + 1e-6)} {
        error "band $f1 to $f2 lies outside the sweep"
    }
    set f1 [expr {max($f1, $first)}]
    set f2 [expr {min($f2, $last)}]
    foreach v $density {
        if {$v < 0} { error "a noise density is negative ($v)" }
    }
    set total 0.0
    set fa ""
    foreach f $freqs v $density {
        set psd [expr {$v * $v}]
        if {$fa ne ""} {
            set lo [expr {max($fa, $f1)}]
            set hi [expr {min($f, $f2)}]
            if {$hi > $lo} {
                # density squared is taken linear between points
                set pa [expr {$psda + ($psd - $psda) * ($lo - $fa) / ($f - $fa)}]
                set pb [expr {$psda + ($psd - $psda) * ($hi - $fa) / ($f - $fa)}]
                set total [expr {$total + 0.5 * ($pa + $pb) * ($hi - $lo)}]
            }
        }
        set fa $f
        set psda $psd
    }
    return [expr {sqrt($total)}]
}

# Dynamic range in dB of a signal rms against a noise rms
proc measure::dynamic_range {noise_rms {signal_rms 0.177}} {
    numbers "noise rms" [list $noise_rms]
    numbers "signal rms" [list $signal_rms]
    if {$noise_rms <= 0 || $signal_rms <= 0} { error "rms values must be positive" }
    return [expr {20.0 * log10($signal_rms / $noise_rms)}]
}
