# noise: dynamic range and noise shares at the trimmed code of each range
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure trim search unit} { source [file join $root tcl $file.tcl] }

# Each device of a unit, as the simulation names it, with the schematic device it stands for
set matched [unit::match [bench::read_file [bench::env SIGNOFF_NETLIST]] \
    [bench::read_file [file join $root build netlist bdota.spice]]]

# Group of a device by the schematic device it stands for; a unit device that matches no
# schematic device has already failed in unit::match
proc group {device} {
    regsub {^[a-z]\.} $device {} path
    if {[regexp {^xdut\.(x[a-z0-9]+)\.(.*)$} $path -> unit rest] && $unit in $bench::units} {
        # the extraction's wires and ties are plain resistors of a milliohm or so
        if {[regexp {^r(w|tie|label|float|substrate)[0-9]*$} $rest]} { return wiring }
        # a kit device is a subcircuit, so its generators sit one or more levels below it
        set parts [split $rest .]
        while {[llength $parts] > 1 && ![dict exists $::matched [join $parts .]]} {
            set parts [lrange $parts 0 end-1]
        }
        if {![dict exists $::matched [join $parts .]]} { error "noise entry $device is no device of bdota" }
        set rest [dict get $::matched [join $parts .]]
        foreach {name pattern} {
            regamp {^x(1|21)\.} cmfb {^x3\.} mb {^xm(1|21)$} cascode {^xm(2|22)$}
            core_sink {^xm(3|4|23|24)$} shift_source {^xm(5|25)$} shift_sink {^xm(6|7|26|27)$}
            rls {^xr(1|21)$} neutralization {^xc(41|42)$} dummy {^dummy$}
        } {
            if {[regexp $pattern $rest]} { return $name }
        }
        error "noise entry $device ($rest) is in no group"
    }
    if {[string match xdut.xbias.* $path]} { return bias }
    if {[string match xdut.xtune.* $path]} { return tune }
    if {[string match xdut.* $path]} { return capacitor_r }
    return source
}

set figures {}
foreach {range label target} {0 1m 1e6 1 500k 500e3} {
    set code [search::trim $range $target]

    # A decade sweep stops at its last point below the stop frequency, so it runs on to 1.06
    # times the target; the integral stops at the target, ngspice's own totals (and so the
    # shares) take the whole sweep.
    set body [bench::fixture]
    append body "
vsp sp mid dc 0 ac 0.5
vsn sn mid dc 0 ac -0.5
* ngspice has no noise analysis under KLU, which the sign-off's options select
.option sparse
.control
alterparam rng = $range
alterparam code = $code
reset
noise v(outp, outn) vsp dec 40 10k [expr {1.06 * $target}] 1
setplot noise1
wrdata noise_$range.txt onoise_spectrum
setplot noise2
print all
.endc"
    bench::deck noise_$range "REELF noise, range $range, code $code" $body
    set log [bench::run noise_$range]

    lassign [bench::columns noise_$range.txt] freqs density
    set rms [measure::integrate_noise $freqs $density 10e3 $target]
    lappend figures dr_${label}_db [measure::dynamic_range $rms] noise_${label}_uv [expr {$rms * 1e6}]
    lappend figures noise_total_${label}_uv [expr {[bench::echoed $log onoise_total] * 1e6}]

    # shares of the integrated output noise power, from the per-device totals; an entry
    # whose name less its last part is another entry is one of that device's generators
    set totals [dict create]
    foreach line [split $log \n] {
        if {[regexp {^onoise_total[._](\S+) = (\S+)$} $line -> device value]} {
            dict set totals $device $value
        }
    }
    set power [dict create]
    set sum 0.0
    dict for {device value} $totals {
        if {[regexp {^(.*)[._][^._]+$} $device -> parent] && [dict exists $totals $parent]} continue
        set name [group $device]
        if {![dict exists $power $name]} { dict set power $name 0.0 }
        dict set power $name [expr {[dict get $power $name] + $value * $value}]
        set sum [expr {$sum + $value * $value}]
    }
    if {$sum <= 0} { error "range $range: the noise run printed no per-device totals" }
    set total [bench::echoed $log onoise_total]
    if {abs(sqrt($sum) / $total - 1.0) > 0.01} {
        error "range $range: the device totals add up to [expr {sqrt($sum)}] V, not $total V"
    }
    foreach name [lsort [dict keys $power]] {
        lappend figures share_${name}_${label}_pct [expr {100.0 * [dict get $power $name] / $sum}]
    }
}
lappend figures cpu_s $bench::cpu

foreach {name value} $figures { bench::figure $name $value }
