# twins: capacitance of each p-half net against its n-half twin, and of their couplings
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl drawn.tcl]

set caps [drawn::capacitors [bench::read_file [bench::env SIGNOFF_NETLIST]]]
set geometry [drawn::geometry [bench::read_file [file join $root build layout bdota.geometry]]]
lassign [drawn::twins $caps [dict get $geometry twins] [dict get $geometry lines]] total coupling

puts "worst total: [lindex $total 1]; worst coupling: [lindex $coupling 1]"
puts "twin_total_pct = [format %.3f [lindex $total 0]]"
puts "twin_coupling_pct = [format %.3f [lindex $coupling 0]]"
