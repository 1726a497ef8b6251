# well_wiring: capacitance of each MB well node in the extraction beyond its wells' area term
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl drawn.tcl]

set caps [drawn::capacitors [bench::read_file [bench::env SIGNOFF_NETLIST]]]
set geometry [drawn::geometry [bench::read_file [file join $root build layout bdota.geometry]]]
set tech [bench::read_file [file join [bench::env PDK_ROOT] sky130A libs.tech magic sky130A.tech]]

foreach {net femtofarads} [drawn::well_wiring $caps [dict get $geometry wells] [drawn::nwell_areacap $tech]] {
    puts "$net: [format %.2f $femtofarads] fF"
    puts "well_wiring_ff = [format %.3f $femtofarads]"
}
