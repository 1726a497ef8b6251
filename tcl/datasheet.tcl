# The datasheet's characteristics table and plots from one sign-off run and the model records
#
#   tclsh tcl/datasheet.tcl RUN_FOLDER "RUN NAME"
#
# RUN_FOLDER is a finished `signoff run signoff/reelf.toml` folder (build/signoff/reelf). The
# table replaces the part of doc/datasheet.md between its two table markers; the plots are
# doc/datasheet_*.png.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure model plot} { source [file join $root tcl $file.tcl] }
package require json
package require csv

lassign $argv run run_name
if {$run eq "" || $run_name eq ""} { error "usage: tclsh tcl/datasheet.tcl RUN_FOLDER \"RUN NAME\"" }
set spec [file join $run spec]
foreach path [list [file join $spec values.csv] [file join $run report.json]] {
    if {![file exists $path]} { error "the run holds no $path" }
}

# Values: row -> where -> value, and each row's unit
set values [dict create]
set units [dict create]
foreach line [lrange [split [string trim [bench::read_file [file join $spec values.csv]]] \n] 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} { error "values.csv: garbled line '$line'" }
    lassign $fields row where value unit
    dict set values $row $where $value
    dict set units $row $unit
}
set status [dict create]
set report [json::json2dict [bench::read_file [file join $run report.json]]]
foreach item [dict get $report checks spec items] {
    dict set status [dict get $item name] [dict get $item status]
}

proc value {row where} {
    if {![dict exists $::values $row $where]} { error "the run has no $row at $where" }
    return [dict get $::values $row $where]
}

proc number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} { return [format %.0f $value] }
    if {$magnitude >= 10} { return [format %.1f $value] }
    return [format %.2f $value]
}

proc verdict {rows} {
    # printed rows (stretch rows with no bound) are notes, not items, in the report
    set result "met"
    set printed 0
    foreach row $rows {
        if {![dict exists $::status $row]} {
            if {![dict exists $::values $row]} { error "the report has no row $row" }
            incr printed
            continue
        }
        set state [dict get $::status $row]
        if {$state ne "pass"} { set result "unmet ($state)" }
    }
    if {$printed == [llength $rows]} { return "printed" }
    return $result
}

# Parameter, limit, corner row, mismatch row, bench
set table {
    {"Passband gain at 10 kHz, code 16, 1 MHz range" "0 dB nominal" passband_gain_1m "" model}
    {"Passband gain at 10 kHz, code 16, 500 kHz range" "0 dB nominal" passband_gain_500k "" model}
    {"Stopband tone rejection, 4 MHz against 100 kHz" "at least 30 dB" function "" func}
    {"Cutoff error after trim, 1 MHz range" "within 3 %" cutoff_1m "" trim}
    {"Cutoff error after trim, 500 kHz range" "within 3 %" cutoff_500k "" trim}
    {"Cutoff error at code 16, 1 MHz range" "printed" cutoff_untrimmed_1m "" trim}
    {"Cutoff error at code 16, 500 kHz range" "printed" cutoff_untrimmed_500k "" trim}
    {"Attenuation from twice the target, 1 MHz range" "at least 30 dB" atten_1m atten_1m_mismatch trim}
    {"Attenuation from twice the target, 500 kHz range" "at least 30 dB" atten_500k atten_500k_mismatch trim}
    {"Passband ripple, 1 MHz range" "at most 1.5 dB" ripple_1m ripple_1m_mismatch trim}
    {"Passband ripple, 500 kHz range" "at most 1.5 dB" ripple_500k ripple_500k_mismatch trim}
    {"THD, 0.5 Vpp differential at 200 kHz, 1 MHz range" "at most -40 dB" thd "" thd}
    {"THD, 0.5 Vpp differential at 100 kHz, 500 kHz range" "at most -40 dB" thd_500k "" thd500k}
    {"Passband gain at 10 kHz, trimmed code, 1 MHz range" "within 0.5 dB" passband_gain_trimmed_1m "" trim}
    {"Passband gain at 10 kHz, trimmed code, 500 kHz range" "within 0.5 dB" passband_gain_trimmed_500k "" trim}
    {"Attenuation from twice the target, 1 MHz range, seeds at ff_hot" "at least 30 dB" "" atten_1m_mismatch_hot trim}
    {"Attenuation from twice the target, 500 kHz range, seeds at ff_hot" "at least 30 dB" "" atten_500k_mismatch_hot trim}
    {"Worst well forward bias, full-scale tone at the cutoff, ff_hot" "at most 0.3 V" vfwd_hot vfwd_hot_mismatch wells}
    {"Output common mode from mid-supply, every code and range" "within 20 mV" output_cm output_cm_mismatch cm}
    {"Output noise, 10 kHz to 1 MHz, trimmed" "printed" noise_1m "" noise}
    {"Output noise, 10 kHz to 500 kHz, trimmed" "printed" noise_500k "" noise}
    {"Dynamic range, 1 MHz range" "at least 48 dB" dr_1m "" noise}
    {"Dynamic range, 500 kHz range" "at least 48 dB" dr_500k "" noise}
    {"Supply power at 1.8 V" "at most 4.8 mW" power "" power}
    {"CMFB loop phase margin, worst node, code and range" "at least 45 degrees" pm_cmfb "" stab}
    {"Regulate loop phase margin" "at least 45 degrees" pm_regulate "" stab}
    {"Start-up after a 1 us supply ramp, register in the loop" "at most 50 us" startup "" startup}
    {"Worst well forward bias from the supply ramp through code and range loads" "at most 0.3 V" startup_forward "" startup}
    {"Unit offset, 1 MHz range, one sigma" "at most 5 mV" "" unit_offset_1m offset}
    {"Unit offset, 500 kHz range, one sigma" "at most 5 mV" "" unit_offset_500k offset}
    {"Model -3 dB frequency against the transistors, code 16" "within 5 %" model_f3db "" model}
}

set lines {}
lappend lines "<!-- table: written by tcl/datasheet.tcl from $run_name -->"
lappend lines ""
lappend lines "| Parameter | Limit | Min | Typ | Max | Mismatch, ten seeds | Unit | Bench, view | Status |"
lappend lines "|---|---|---|---|---|---|---|---|---|"
foreach entry $table {
    lassign $entry label limit row mismatch bench
    set cells [list $label $limit]
    set checked {}
    set unit ""
    if {$row ne ""} {
        lappend checked $row
        set unit [dict get $units $row]
        set corner_values {}
        foreach where {tt ss_cold ff_hot} {
            if {[dict exists $values $row $where]} { lappend corner_values $where [value $row $where] }
        }
        set numbers [dict values $corner_values]
        if {[dict size $corner_values] == 1} {
            lappend cells "" "[number [lindex $numbers 0]] ([lindex $corner_values 0])" ""
        } else {
            set low [tcl::mathfunc::min {*}$numbers]
            set high [tcl::mathfunc::max {*}$numbers]
            set low_at [lindex $corner_values [expr {[lsearch -exact $numbers $low] * 2}]]
            set high_at [lindex $corner_values [expr {[lsearch -exact $numbers $high] * 2}]]
            lappend cells "[number $low] ($low_at)" [number [value $row tt]] "[number $high] ($high_at)"
        }
    } else {
        lappend cells "" "" ""
    }
    if {$mismatch ne ""} {
        lappend checked $mismatch
        set unit [dict get $units $mismatch]
        set samples [dict values [dict get $values $mismatch]]
        if {[string match *offset* $mismatch]} {
            lappend cells "[number [lindex $samples 0]] at one sigma"
        } else {
            lappend cells "[number [tcl::mathfunc::min {*}$samples]] to [number [tcl::mathfunc::max {*}$samples]]"
        }
    } else {
        lappend cells ""
    }
    set view [expr {$row eq "model_f3db" ? "model against extracted" : "extracted"}]
    lappend cells $unit "$bench, $view" [verdict $checked]
    lappend lines "| [join $cells { | }] |"
}
lappend lines ""
lappend lines "<!-- end of table -->"

set path [file join $root doc datasheet.md]
set text [bench::read_file $path]
if {![regexp -indices {<!-- table:[^\n]*-->} $text start] || ![regexp -indices {<!-- end of table -->} $text end]} {
    error "doc/datasheet.md has no table markers"
}
set text "[string range $text 0 [expr {[lindex $start 0] - 1}]][join $lines \n][string range $text [expr {[lindex $end 1] + 1}] end]"
bench::write_file $path $text
puts "wrote the table of doc/datasheet.md"

# Response at the trimmed code, both ranges, three corners
set colours {tt #1f4e9c ss_cold #2e8b57 ff_hot #c0392b}
set curves {}
foreach {range label} {0 1m 1 500k} {
    foreach corner {tt ss_cold ff_hot} {
        set code [expr {round([value trim_code_$label $corner])}]
        set path [file join $spec trim $corner ac_${range}_$code.txt]
        lassign [bench::columns_of $path] freqs gains
        set ref [measure::gain_at $freqs $gains 10e3]
        set relative {}
        foreach g $gains { lappend relative [expr {$g - $ref}] }
        set name [expr {$range ? "500 kHz" : "1 MHz"}]
        lappend curves [list "$name, $corner, code $code" [dict get $colours $corner] $freqs $relative]
    }
}
plot::magnitude [file join $root doc datasheet_response.png] "Trimmed response, three corners (extracted)" $curves 10e3 10e6 -60.0 5.0
puts "wrote doc/datasheet_response.png"

# Output noise density at tt, both ranges
set curves {}
foreach {range name colour} {0 "1 MHz range" #1f4e9c 1 "500 kHz range" #c0392b} {
    lassign [bench::columns_of [file join $spec noise tt noise_$range.txt]] freqs density
    set nv {}
    foreach v $density { lappend nv [expr {1e9 * $v}] }
    lappend curves [list $name $colour $freqs $nv]
}
plot::lines [file join $root doc datasheet_noise.png] "Output noise density, trimmed, tt (extracted)" \
    $curves log "frequency (Hz)" "nV/sqrt(Hz)"
puts "wrote doc/datasheet_noise.png"

# Trim curve of the model, three corners, from make model-records
set curves {}
foreach corner {tt ss_cold ff_hot} {
    set path [file join $root build records $corner curve.txt]
    if {![file exists $path]} { error "no model record for $corner; run make model-records" }
    foreach {range name target} {0 "1 MHz" 1e6 1 "500 kHz" 500e3} {
        set codes {}
        set cutoffs {}
        foreach line [split [bench::read_file $path] \n] {
            # codes whose passband droops through -1.0 dB have no cutoff to plot
            if {[llength $line] != 4 || [string match #* $line] || [lindex $line 0] != $range} continue
            if {[lindex $line 2] eq "droop"} continue
            lappend codes [lindex $line 1]
            lappend cutoffs [expr {100.0 * [lindex $line 2] / $target}]
        }
        set colour [dict get $colours $corner]
        lappend curves [list "$name, $corner" $colour $codes $cutoffs [expr {$range ? "dash" : ""}]]
    }
}
plot::lines [file join $root doc datasheet_trim.png] "Cutoff against code, model" $curves linear "code" "cutoff (% of target)"
puts "wrote doc/datasheet_trim.png"
