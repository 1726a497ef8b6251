# noise: output noise at the trimmed code of each range, 10 kHz to the target cutoff,
# against 0.5 Vpp differential (0.177 V rms), with each group's share of it
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure trim search} { source [file join $root tcl $file.tcl] }

# Device groups by the instance names that the noise totals carry
set groups {
    regamp   {*.xreg*}
    cmfb     {*.xcmfb*}
    mb       {*.xmb*}
    sink     {*.xmsink* *.xmcasc*}
    shift    {*.xmls* *.xrls*}
    bias     {*xbias.*}
    tune     {*xtune.*}
    source   {*rsp* *rsn*}
}

set figures {}
foreach {range label target} {0 1m 1e6 1 500k 500e3} {
    set code [search::trim $range $target]
    set body [bench::fixture]
    append body "
vsp sp mid dc 0 ac 0.5
vsn sn mid dc 0 ac -0.5
.control
alterparam rng = $range
alterparam code = $code
reset
noise v(outp, outn) vsp dec 40 9k [expr {1.1 * $target}] 1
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

    # shares of the integrated output noise power, from the per-device totals
    set total 0.0
    array unset share
    foreach {name pattern} $groups { set share($name) 0.0 }
    set share(other) 0.0
    foreach line [split $log \n] {
        if {![regexp {^onoise_total_(\S+) = (\S+)$} $line -> device value]} continue
        if {[regexp {_(thermal|1overf|id|rd|rs|flicker|shot)$} $device]} continue
        set power [expr {$value * $value}]
        set total [expr {$total + $power}]
        set group other
        foreach {name patterns} $groups {
            foreach pattern $patterns {
                if {[string match -nocase $pattern $device]} { set group $name; break }
            }
            if {$group ne "other"} break
        }
        set share($group) [expr {$share($group) + $power}]
    }
    if {$total <= 0} { error "range $range: the noise run printed no per-device totals" }
    foreach name [lsort [array names share]] {
        lappend figures share_${name}_${label}_pct [expr {100.0 * $share($name) / $total}]
    }
}
lappend figures cpu_s $bench::cpu

foreach {name value} $figures { bench::figure $name $value }
