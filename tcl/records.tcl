# Long records on the model, outside CI (make model-records, make model-crossings)
#
#   tclsh tcl/records.tcl params NAME   the model bench at a locked corner or a crossing
#   tclsh tcl/records.tcl curve NAME    the model's cutoff at every code of both ranges
#   tclsh tcl/records.tcl report        doc/model_records.md from every record
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure model trim crossings} { source [file join $root tcl $file.tcl] }

set corners {tt ss_cold ff_hot}
set base [file join $root build records]
set targets {0 1e6 1 500e3}
set labels {0 1m 1 500k}

# The model bench's figures and parameter file for one corner or crossing
proc params {name} {
    set dir [file join $::base $name]
    file delete -force $dir
    file mkdir $dir
    if {$name in $::corners} {
        set sim [file join $dir sim]
        set status [catch {exec signoff sim signoff/reelf.toml model --corner $name --samples 0 --out $sim 2>@1} out]
        set run [file join $sim spec model $name]
        bench::write_file [file join $dir signoff.out] $out\n
        if {![file exists [file join $run command.log]]} { error "$name: the model bench left no output" }
        file copy [file join $run command.log] [file join $dir model.out]
        if {![file exists [file join $run reelf_$name.params]]} { error "$name: the model bench wrote no parameters" }
        file copy [file join $run reelf_$name.params] [file join $dir reelf.params]
    } else {
        if {![dict exists $::crossings $name]} { error "no corner or crossing '$name'" }
        set crossing_base [file join $::root build crossings]
        if {![file exists [file join $crossing_base typical.spice]]} { error "run tclsh tcl/crossings.tcl prepare first" }
        lassign [dict get $::crossings $name] process temp vdd res cap
        set header [file join $dir header.spice]
        bench::write_file $header [corner_header [bench::read_file [file join $crossing_base typical.spice]] $process $temp $vdd $res $cap]
        set run [file join $dir run]
        file mkdir $run
        set ::env(SIGNOFF_HEADER) $header
        set ::env(SIGNOFF_NETLIST) [file join $crossing_base cells.spice]
        set ::env(SIGNOFF_DIR) $run
        set ::env(SIGNOFF_CORNER) $name
        set status [catch {exec tclsh [file join $::root benches model.tcl] 2>@1} out]
        bench::write_file [file join $dir model.out] $out\n
        if {![file exists [file join $run reelf_$name.params]]} { error "$name: the model bench wrote no parameters" }
        file copy [file join $run reelf_$name.params] [file join $dir reelf.params]
    }
    bench::write_file [file join $dir status.txt] "$status\n"
}

# Cutoff and -3 dB of the model at every code, eight Icarus runs at a time; the grid follows
# each code's nominal cutoff from the code-16 figure of the model bench
proc curve {name} {
    set dir [file join $::base $name]
    set figures [figures [bench::read_file [file join $dir model.out]]]
    set vvp [file join $dir model.vvp]
    model::compile $::root $vvp model_response.sv
    set jobs {}
    foreach {range target} $::targets {
        set label [dict get $::labels $range]
        set key fc_model_${label}_pct
        set shift [expr {[dict exists $figures $key] ? 1.0 + [dict get $figures $key] / 100.0 : 1.0}]
        for {set code 0} {$code < 32} {incr code} {
            set nominal [expr {$target * $shift * 1.037 ** ($code - 16)}]
            set freqs [list 1e4]
            for {set f [expr {0.6 * $nominal}]} {$f < 1.7 * $nominal} {set f [expr {$f * 1.02}]} {
                lappend freqs [format %.6e $f]
            }
            bench::write_file [file join $dir freqs_${range}_$code.txt] "[join $freqs \n]\n"
            lappend jobs [list $range $code]
        }
    }
    set running {}
    set results [dict create]
    set here [pwd]
    cd $dir
    while {[llength $jobs] || [llength $running]} {
        while {[llength $running] < 8 && [llength $jobs]} {
            set jobs [lassign $jobs job]
            lassign $job range code
            set channel [open |[list vvp -n model.vvp +freqs=freqs_${range}_$code.txt +code=$code +rng=$range \
                +reelf_params=reelf.params >tones_${range}_$code.txt 2>@1] w]
            lappend running [list $channel $range $code]
        }
        set first [lindex $running 0]
        set running [lrange $running 1 end]
        lassign $first channel range code
        if {[catch {close $channel} message]} { error "$name: model run at range $range code $code: $message" }
    }
    cd $here
    set lines {}
    foreach {range target} $::targets {
        for {set code 0} {$code < 32} {incr code} {
            lassign [model::tones [bench::read_file [file join $dir tones_${range}_$code.txt]]] freqs gains
            # a passband that droops through -1.0 dB before its band edge has no cutoff here
            if {[catch {measure::cutoff $freqs $gains} fc]} {
                if {![string match "*droops through*" $fc]} { error $fc }
                set fc droop
            } elseif {$fc <= [lindex $freqs 1]} {
                set fc droop
            } else {
                set fc [format %.6e $fc]
            }
            lappend lines [format "%d %d %s %.6e" $range $code $fc [measure::f3db $freqs $gains]]
        }
    }
    bench::write_file [file join $dir curve.txt] "# range code cutoff_hz f3db_hz (model)\n[join $lines \n]\n"
}

# doc/model_records.md: the model against the transistors, then the trim curve and its pick
proc report {} {
    set out "# Model records\n\n"
    append out "Written by `make model-records` and `make model-crossings` (`tclsh tcl/records.tcl`), outside CI. "
    append out "Each corner or crossing first runs the model bench (benches/model.tcl), which takes the model's "
    append out "parameters from the unit, tunestr and bias there and compares the model's -3 dB frequency at code 16 "
    append out "with the transistor filter's (extracted bdota). The real-number model then runs at all 32 codes of "
    append out "both ranges, and `trim::pick` chooses the code nearest the target from the model's cutoffs, read "
    append out "1.0 dB below the gain at 10 kHz. A record that failed says so.\n\n"
    append out "| Corner or crossing | -3 dB error at code 16, 1 MHz / 500 kHz (%) | Cutoff at code 0 / 16 / 31, 1 MHz (% of target) | Pick, 1 MHz | Cutoff at code 0 / 16 / 31, 500 kHz (% of target) | Pick, 500 kHz |\n"
    append out "|---|---|---|---|---|---|\n"
    foreach name [concat $::corners [dict keys $::crossings]] {
        set dir [file join $::base $name]
        if {![file exists [file join $dir model.out]]} {
            append out "| $name | not run | | | | |\n"
            continue
        }
        set figures [figures [bench::read_file [file join $dir model.out]]]
        set row [list $name]
        if {[dict exists $figures f3db_err_1m_pct] && [dict exists $figures f3db_err_500k_pct]} {
            lappend row [format "%+.2f / %+.2f" [dict get $figures f3db_err_1m_pct] [dict get $figures f3db_err_500k_pct]]
        } else {
            lappend row "model bench failed"
        }
        if {![file exists [file join $dir curve.txt]]} {
            lappend row "curve not run" "" "" ""
            append out "| [join $row { | }] |\n"
            continue
        }
        set curve [dict create]
        foreach line [split [bench::read_file [file join $dir curve.txt]] \n] {
            if {[llength $line] != 4 || [string match #* $line]} continue
            lassign $line range code fc
            dict lappend curve $range $code $fc
        }
        foreach {range target} $::targets {
            set codes [dict keys [dict get $curve $range]]
            set fcs [dict values [dict get $curve $range]]
            set ends {}
            foreach code {0 16 31} {
                set fc [dict get $curve $range $code]
                lappend ends [expr {$fc eq "droop" ? "droop" : [format %+.1f [expr {100.0 * ($fc / $target - 1.0)}]]}]
            }
            lappend row [join $ends " / "]
            set drooping {}
            set window {}
            set window_fcs {}
            foreach code $codes fc $fcs {
                if {$fc eq "droop"} {
                    lappend drooping $code
                } else {
                    lappend window $code
                    lappend window_fcs $fc
                }
            }
            if {[catch {trim::pick $window $window_fcs $target -strict} pick]} {
                lappend row "fails: $pick"
            } else {
                set fc [dict get $curve $range $pick]
                lappend row [format "code %d, %+.2f %%" $pick [expr {100.0 * ($fc / $target - 1.0)}]]
            }
            if {[llength $drooping]} {
                lset row end "[lindex $row end] (codes [lindex $window 0] to [lindex $window end]; the passband droops through -1.0 dB at codes [join $drooping {, }])"
            }
        }
        append out "| [join $row { | }] |\n"
    }
    bench::write_file [file join $::root doc model_records.md] $out
}

cd $root
switch -- [lindex $argv 0] {
    params { params [lindex $argv 1] }
    curve { curve [lindex $argv 1] }
    report { report }
    corners { puts $corners }
    crossings { puts [dict keys $crossings] }
    default { error "usage: tclsh tcl/records.tcl params NAME | curve NAME | report | corners | crossings" }
}
