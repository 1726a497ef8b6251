# model: the real-number model from this corner's unit runs, against the transistor filter
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure model} { source [file join $root tcl $file.tcl] }

set dir [bench::dir]
set corner [bench::env SIGNOFF_CORNER]
set targets {0 1e6 1 500e3}
set labels {0 1m 1 500k}

# Parameter runs of the unit, tunestr and bias at this corner
set names [model::decks $root]

# The transistor filter at the default code: a point at 10 kHz, then 3 % steps from 0.3 to 3
# times the target, the grid the model's tones take too. The span holds the cutoff of every
# code at every corner, and of a range whose current is off by its own ratio.
foreach {range target} $targets {
    set low [expr {0.3 * $target}]
    set high [expr {3.0 * $target}]
    set body [bench::fixture]
    append body "
vsp sp mid dc 0 ac 0.5
vsn sn mid dc 0 ac -0.5
.control
save outp outn inp inn
alterparam rng = $range
alterparam code = 16
reset
ac lin 1 1e4 1e4
let gain = db(v(outp, outn) / v(inp, inn))
echo \"ref_gain = \$&gain\"
destroy all
ac dec 78 $low $high
let gain = db(v(outp, outn) / v(inp, inn))
wrdata spice_band_$range.txt gain
destroy all
.endc"
    bench::deck spice_$range "REELF model comparison, transistors, range $range, code 16" $body
    lappend names spice_$range
}

set logs [bench::run_together $names]

set params [file join $dir reelf_$corner.params]
set units [model::collect $root $names $logs "REELF model parameters, corner $corner, written by benches/model.tcl (make model-params copies the tt file to model/)" $params]

# Transistor responses, and the same grid for the model's tones
foreach {range target} $targets {
    set ref_gain [bench::echoed [lindex $logs [lsearch $names spice_$range]] ref_gain]
    lassign [bench::columns spice_band_$range.txt] band_freqs band_gains
    set spice($range) [list [concat 1e4 $band_freqs] [concat $ref_gain $band_gains]]
    set channel [open [file join $dir freqs_$range.txt] w]
    foreach f [lindex $spice($range) 0] { puts $channel [format %.9e $f] }
    close $channel
}

# The model in Icarus, both ranges side by side
set here [pwd]
cd $dir
model::compile $root model.vvp model_response.sv
set channels {}
foreach {range target} $targets {
    lappend channels [open |[list /usr/bin/time -f "cpu_seconds %U %S" vvp -n model.vvp +freqs=freqs_$range.txt \
        +code=16 +rng=$range +reelf_params=[file tail $params] >model_$range.log 2>model_$range.err] w]
}
set failures {}
foreach channel $channels {range target} $targets {
    if {[catch {close $channel} message]} { lappend failures "range $range: [lindex [split $message \n] 0]" }
}
cd $here
if {[llength $failures]} { error "the model run failed: [join $failures {; }]" }

# -3 dB of each, and the cutoff where the ripple band ends
set worst 0.0
foreach {range target} $targets {
    set label [dict get $labels $range]
    set text [bench::read_file [file join $dir model_$range.log]]
    if {[regexp -line {(?i)^.*(error|fatal).*$} $text line]} { error "the model reported: $line" }
    lassign [model::tones $text] model_freqs model_gains
    lassign $spice($range) spice_freqs spice_gains
    if {[llength $model_freqs] != [llength $spice_freqs]} { error "range $range: the model ran [llength $model_freqs] tones" }
    foreach a $model_freqs b $spice_freqs {
        if {abs($a / $b - 1.0) > 1e-6} { error "range $range: model tone at $a Hz against $b Hz" }
    }
    bench::figure cpu_model_${label}_s [lindex [regexp -inline -line {^cpu_seconds (\S+)} [bench::read_file [file join $dir model_$range.err]]] 1]

    set model_f3db [measure::f3db $model_freqs $model_gains]
    set spice_f3db [measure::f3db $spice_freqs $spice_gains]
    set error [expr {100.0 * ($model_f3db / $spice_f3db - 1.0)}]
    if {abs($error) >= abs($worst)} { set worst $error }
    bench::figure f3db_model_${label}_hz $model_f3db
    bench::figure f3db_spice_${label}_hz $spice_f3db
    bench::figure f3db_err_${label}_pct $error

    set model_fc [measure::cutoff $model_freqs $model_gains]
    set spice_fc [measure::cutoff $spice_freqs $spice_gains]
    bench::figure fc_model_${label}_pct [expr {100.0 * ($model_fc / $target - 1.0)}]
    bench::figure fc_err_${label}_pct [expr {100.0 * ($model_fc / $spice_fc - 1.0)}]
    bench::figure gain_model_${label}_db [lindex $model_gains 0]
    bench::figure gain_spice_${label}_db [lindex $spice_gains 0]

    set unit [dict get $units $range,16]
    bench::figure g16_${label}_us [expr {1e6 * [dict get $unit g_s]}]
    bench::figure tau16_${label}_ns [expr {1e9 * [dict get $unit tau_s]}]
}
bench::figure f3db_err_pct $worst
bench::figure cpu_s $bench::cpu
