# Typical response of both ranges at the default code, and its plot
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure search plot} { source [file join $root tcl $file.tcl] }

set out [file join $root build response]
file mkdir $out
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }

# stand in for what the sign-off gives a command bench: typical models, netlists, a run folder
set header [file join $out header.spice]
bench::write_file $header ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"
set netlist [file join $out cells.spice]
set text ""
foreach cell {bdota tunestr bias} {
    set path [file join $root build netlist $cell.spice]
    if {![file exists $path]} { error "no netlist of $cell; run make netlist" }
    append text [bench::read_file $path] \n
}
bench::write_file $netlist $text
set ::env(SIGNOFF_HEADER) $header
set ::env(SIGNOFF_NETLIST) $netlist
set ::env(SIGNOFF_DIR) $out

set curves {}
foreach {range label colour target} {0 "1 MHz range" #1f4e9c 1e6 1 "500 kHz range" #c0392b 500e3} {
    search::sweep $range 16
    lassign $search::responses($range,16) freqs gains
    set ref [measure::gain_at $freqs $gains 10e3]
    set relative {}
    foreach g $gains { lappend relative [expr {$g - $ref}] }
    set fc [measure::cutoff $freqs $gains]
    set name [expr {$range ? "500k" : "1m"}]
    set channel [open [file join $out response_$name.txt] w]
    puts $channel "# frequency_hz gain_db, relative to 10 kHz; tt, 1.8 V, 27 C, code 16, schematic"
    foreach f $freqs g $relative { puts $channel [format "%.6g %.4f" $f $g] }
    close $channel
    puts [format "%-14s cutoff %.1f kHz (%+.2f %% from target), ripple %.2f dB, attenuation %.1f dB" \
        $label [expr {$fc / 1e3}] [expr {100.0 * ($fc / $target - 1.0)}] \
        [measure::ripple $freqs $gains $fc] [measure::attenuation $freqs $gains $target]]
    lappend curves [list "$label, code 16" $colour $freqs $relative]
}
plot::magnitude [file join $root doc response.png] "REELF typical response (tt, 1.8 V, 27 C, schematic)" $curves
puts "wrote doc/response.png"
