# trim: the production trim search on both ranges, then the response at the picked code
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure trim search} { source [file join $root tcl $file.tcl] }

set search::dc_codes {16}
set figures {}
set offset 0.0
foreach {range label target} {0 1m 1e6 1 500k 500e3} {
    set code [search::trim $range $target]
    lassign $search::responses($range,$code) freqs gains node1 nodel input
    set fc [measure::cutoff $freqs $gains]
    set untrimmed [search::cutoff $range 16]

    lappend figures fc_err_${label}_pct [expr {100.0 * ($fc / $target - 1.0)}]
    lappend figures fc_untrimmed_${label}_pct [expr {100.0 * ($untrimmed / $target - 1.0)}]
    lappend figures atten_${label}_db [measure::attenuation $freqs $gains $target]
    lappend figures ripple_${label}_db [measure::ripple $freqs $gains $fc]
    lappend figures gain_${label}_db [measure::gain_at $freqs $gains 10e3]
    lappend figures code_${label} $code

    # node-to-output swing of every OTA input over the passband, and where it peaks
    set worst 0.0
    set where 0.0
    foreach f $freqs a $node1 b $nodel c $input {
        if {$f < 10e3 || $f > $fc} continue
        foreach ratio [list $a $b $c] {
            if {$ratio > $worst} {
                set worst $ratio
                set where $f
            }
        }
    }
    lappend figures swing_max_${label} $worst swing_at_${label}_hz $where

    # DC output offset at the default code, what the next stage sees
    set offset [expr {max($offset, abs($search::offsets($range,16)))}]
}
lappend figures out_offset_mv $offset
lappend figures cpu_s $bench::cpu

foreach {name value} $figures { bench::figure $name $value }
