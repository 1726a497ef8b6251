package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]

proc read_pairs {name} {
    set x {}
    set y {}
    set channel [open [file join $::here cases $name]]
    foreach line [split [read $channel] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lappend x [lindex $line 0]
        lappend y [lindex $line 1]
    }
    close $channel
    return [list $x $y]
}

# First-order low-pass at fp, 40 points a decade from 1 kHz to 100 MHz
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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Cutoff

test cutoff-1 {first-order response crosses -1.0 dB where the formula says} -body {
    lassign [first_order 1e6] f g
    set ref [expr {10.0 ** (0.1) * (1.0 + (1e4 / 1e6) ** 2) - 1.0}]
    set expected [expr {1e6 * sqrt($ref)}]
    near [measure::cutoff $f $g] $expected [expr {2e-3 * $expected}]
} -result 1

test cutoff-2 {a cutoff twice as high is read twice as high} -body {
    lassign [first_order 1e6] f g
    lassign [first_order 2e6] f2 g2
    set ratio [expr {[measure::cutoff $f2 $g2] / [measure::cutoff $f $g]}]
    near $ratio 2.0 0.01
} -result 1

test cutoff-3 {the last fall through -1.0 dB counts, not the first} -body {
    set f {1e4 1e5 2e5 3e5 5e5 8e5 1e6 1.2e6 2e6}
    set g {0.0 -0.2 -1.2 -0.5 0.2 -0.5 -0.8 -1.2 -20.0}
    set fc [measure::cutoff $f $g]
    expr {$fc > 1e6 && $fc < 1.2e6}
} -result 1

test cutoff-4 {gain relative to 10 kHz, not absolute} -body {
    lassign [first_order 1e6] f g
    set shifted {}
    foreach value $g { lappend shifted [expr {$value - 6.0}] }
    near [measure::cutoff $f $shifted] [measure::cutoff $f $g] 1.0
} -result 1

test cutoff-5 {a response that never falls fails} -body {
    measure::cutoff {1e4 1e5 1e6} {0.0 0.1 0.2}
} -returnCodes error -match glob -result {*never falls*}

test cutoff-6 {a garbled gain fails} -body {
    measure::cutoff {1e4 1e5 1e6} {0.0 x -3.0}
} -returnCodes error -match glob -result {*non-number*}

test cutoff-7 {unequal lengths fail} -body {
    measure::cutoff {1e4 1e5 1e6} {0.0 -3.0}
} -returnCodes error -match glob -result {*against*}

test cutoff-8 {an empty response fails} -body {
    measure::cutoff {} {}
} -returnCodes error -match glob -result {*empty*}

test cutoff-9 {frequencies out of order fail} -body {
    measure::cutoff {1e4 1e6 1e5} {0.0 -3.0 -1.0}
} -returnCodes error -match glob -result {*rising*}

test cutoff-10 {NaN from a failed analysis fails} -body {
    measure::cutoff {1e4 1e5 1e6} {0.0 NaN -3.0}
} -returnCodes error -match glob -result {*non-number*}

test cutoff-11 {the recorded response with two stopband lobes has its cutoff just above 1 MHz} -body {
    lassign [read_pairs response_twopeaks.txt] f g
    near [measure::cutoff $f $g] [expr {1e6 * 1.1 ** (0.1 / 2.1)}] 1.0
} -result 1

# The recorded response with its passband sagging by 1.2 dB from 400 kHz up: the only fall
# through -1.0 dB is at 400 kHz, and the steep edge near 1 MHz follows a shelf
proc drooping {} {
    lassign [read_pairs response_twopeaks.txt] f g
    set sagged {}
    foreach x $f y $g { lappend sagged [expr {$x >= 4e5 ? $y - 1.2 : $y}] }
    return [list $f $sagged]
}

test cutoff-12 {a passband that droops through -1.0 dB before the band edge fails} -body {
    lassign [drooping] f g
    measure::cutoff $f $g
} -returnCodes error -match glob -result {*droops through*}

test cutoff-13 {a sag that falls through -1.0 dB near the band edge is no droop} -body {
    lassign [read_pairs response_twopeaks.txt] f g
    set sagged {}
    foreach x $f y $g { lappend sagged [expr {$x >= 4e5 ? $y - 0.5 : $y}] }
    set fc [measure::cutoff $f $sagged]
    expr {$fc > 0.7e6 && $fc < 1e6}
} -result 1

test cutoff-14 {the -3 dB frequency of the drooping response is still read} -body {
    lassign [drooping] f g
    expr {[measure::f3db $f $g] > 0.9e6}
} -result 1

# Ripple

test ripple-1 {spread between the highest and lowest gain in the band} -body {
    set f {1e4 1e5 3e5 6e5 9e5 1e6 2e6}
    set g {0.0 0.4 -0.5 0.3 -0.2 -0.9 -30.0}
    near [measure::ripple $f $g 1e6] 1.3 1e-9
} -result 1

test ripple-2 {a sign-flipped response keeps the same spread} -body {
    set f {1e4 1e5 3e5 6e5 9e5 1e6 2e6}
    set g {0.0 -0.4 0.5 -0.3 0.2 0.9 30.0}
    near [measure::ripple $f $g 1e6] 1.3 1e-9
} -result 1

test ripple-3 {points above the cutoff are left out} -body {
    set f {1e4 5e5 1e6 1.5e6}
    set g {0.0 -0.3 -0.9 5.0}
    near [measure::ripple $f $g 1e6] 0.9 1e-9
} -result 1

test ripple-4 {a cutoff outside the sweep fails} -body {
    measure::ripple {1e4 1e5 1e6} {0.0 -0.5 -0.9} 2e6
} -returnCodes error -match glob -result {*outside*}

# Attenuation

test attenuation-1 {the higher stopband lobe sets the attenuation} -body {
    lassign [read_pairs response_twopeaks.txt] f g
    near [measure::attenuation $f $g 1e6] 31.5 1e-9
} -result 1

test attenuation-2 {the same lobes in the other order give the same answer} -body {
    set f {1e4 1e6 2e6 2.5e6 3e6 4e6 6e6 1e7}
    set g {0.0 -0.9 -35.0 -31.5 -40.0 -33.0 -38.0 -45.0}
    set a [measure::attenuation $f $g 1e6]
    set g2 {0.0 -0.9 -35.0 -33.0 -40.0 -31.5 -38.0 -45.0}
    list [near $a 31.5 1e-9] [near [measure::attenuation $f $g2 1e6] 31.5 1e-9]
} -result {1 1}

test attenuation-3 {the band starts at twice the target, interpolated} -body {
    set f {1e4 1e6 1.5e6 2.5e6 1e7}
    set g {0.0 -0.9 -20.0 -40.0 -50.0}
    # at 2 MHz the gain lies between -20 and -40 dB, linear in log frequency
    set t [expr {log(2.0 / 1.5) / log(2.5 / 1.5)}]
    near [measure::attenuation $f $g 1e6] [expr {20.0 + 20.0 * $t}] 1e-9
} -result 1

test attenuation-4 {a sweep that stops short of ten times the target fails} -body {
    measure::attenuation {1e4 1e6 5e6} {0.0 -1.0 -40.0} 1e6
} -returnCodes error -match glob -result {*outside*}

# THD

proc tone {amplitudes phases periods n} {
    set samples {}
    set pi2 [expr {2.0 * acos(-1)}]
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$periods * double($i) / $n}]
        set x 0.9
        set k 1
        foreach a $amplitudes p $phases {
            set x [expr {$x + $a * sin($pi2 * $k * $t + $p)}]
            incr k
        }
        lappend samples $x
    }
    return $samples
}

test thd-1 {second and third harmonics at 1% and 0.1%} -body {
    set s [tone {0.25 0.0025 0.00025} {0 0.3 1.1} 4 2000]
    set dt [expr {4.0 / 200e3 / 2000}]
    near [measure::thd $s $dt 200e3] [expr {10.0 * log10(1e-4 + 1e-6)}] 1e-6
} -result 1

test thd-2 {a harmonic twice as large reads 6 dB higher} -body {
    set dt [expr {4.0 / 200e3 / 2000}]
    set a [measure::thd [tone {0.25 0.0025} {0 0} 4 2000] $dt 200e3]
    set b [measure::thd [tone {0.25 0.005} {0 0} 4 2000] $dt 200e3]
    near [expr {$b - $a}] [expr {20.0 * log10(2.0)}] 1e-6
} -result 1

test thd-3 {harmonics above the fifth are not counted} -body {
    set dt [expr {4.0 / 200e3 / 2000}]
    set s [tone {0.25 0 0 0 0 0.025} {0 0 0 0 0 0} 4 2000]
    expr {[measure::thd $s $dt 200e3] < -200}
} -result 1

test thd-4 {a record that is not whole periods fails} -body {
    set dt [expr {4.0 / 200e3 / 2000}]
    measure::thd [tone {0.25} {0} 3.5 1750] $dt 200e3
} -returnCodes error -match glob -result {*whole number*}

test thd-5 {a garbled sample fails} -body {
    measure::thd {0.1 0.2 bad 0.4} 1e-7 1e5
} -returnCodes error -match glob -result {*non-number*}

test amplitude-1 {two tones of 50 mV read back at their own frequencies} -body {
    set samples {}
    set pi2 [expr {2.0 * acos(-1)}]
    set dt 5e-9
    for {set i 0} {$i < 4000} {incr i} {
        set t [expr {$i * $dt}]
        lappend samples [expr {0.05 * sin($pi2 * 100e3 * $t) + 0.0005 * sin($pi2 * 4e6 * $t + 0.4)}]
    }
    list [near [measure::amplitude $samples $dt 100e3] 0.05 1e-9] [near [measure::amplitude $samples $dt 4e6] 0.0005 1e-9]
} -result {1 1}

test amplitude-2 {a record that is not whole periods of the tone fails} -body {
    measure::amplitude [tone {0.25} {0} 4 2000] 1e-8 130e3
} -returnCodes error -match glob -result {*whole number*}

# Noise and dynamic range

test noise-1 {flat 10 nV/rtHz from 10 kHz to 1 MHz} -body {
    set f {1e3 1e4 1e5 1e6 1e7}
    set d {10e-9 10e-9 10e-9 10e-9 10e-9}
    near [measure::integrate_noise $f $d 1e4 1e6] [expr {10e-9 * sqrt(990e3)}] 1e-12
} -result 1

test noise-2 {the band edges cut inside a segment} -body {
    set f {1e3 1e7}
    set d {10e-9 10e-9}
    near [measure::integrate_noise $f $d 1e4 1e6] [expr {10e-9 * sqrt(990e3)}] 1e-12
} -result 1

test noise-3 {twice the density gives twice the rms} -body {
    set f {1e3 1e4 1e5 1e6}
    set one [measure::integrate_noise $f {30e-9 20e-9 10e-9 10e-9} 1e4 1e6]
    set two [measure::integrate_noise $f {60e-9 40e-9 20e-9 20e-9} 1e4 1e6]
    near [expr {$two / $one}] 2.0 1e-9
} -result 1

test noise-4 {a band outside the sweep fails} -body {
    measure::integrate_noise {1e4 1e5} {1e-8 1e-8} 1e3 1e5
} -returnCodes error -match glob -result {*outside*}

test noise-6 {a sweep that misses the band edge by rounding still integrates} -body {
    set f {9999.9999999 1e5 1.0000000001e6}
    set d {10e-9 10e-9 10e-9}
    near [measure::integrate_noise $f $d 1e4 1e6] [expr {10e-9 * sqrt(990e3)}] 1e-12
} -result 1

test noise-5 {a negative density fails} -body {
    measure::integrate_noise {1e4 1e5 1e6} {1e-8 -1e-8 1e-8} 1e4 1e6
} -returnCodes error -match glob -result {*negative*}

test dr-1 {0.177 V rms against 177 uV rms is 60 dB} -body {
    near [measure::dynamic_range 177e-6] 60.0 1e-9
} -result 1

test dr-2 {more noise is less range} -body {
    expr {[measure::dynamic_range 500e-6] < [measure::dynamic_range 250e-6]}
} -result 1

test dr-3 {zero noise fails} -body {
    measure::dynamic_range 0
} -returnCodes error -match glob -result {*positive*}

cleanupTests
