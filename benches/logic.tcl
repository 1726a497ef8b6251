# logic: the trim register around the model, with the model's parameters from this run's units
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure model} { source [file join $root tcl $file.tcl] }

set dir [bench::dir]
set corner [bench::env SIGNOFF_CORNER]

set names [model::decks $root]
set logs [bench::run_together $names]
set params [file join $dir reelf_$corner.params]
model::collect $root $names $logs "REELF model parameters, corner $corner, from benches/logic.tcl" $params

# The committed typical parameters must be the ones this run makes
set drift [model::drift [bench::read_file $params] [bench::read_file [file join $root model reelf_tt.params]]]

set here [pwd]
cd $dir
set status [catch {
    model::compile $root logic.vvp logic_tb.sv [file join $root rtl reelf_trim.sv]
    exec vvp -n logic.vvp +reelf_params=[file tail $params] >logic.log 2>@1
} message]
cd $here
if {$status} { error "the logic bench failed to run: [lindex [split $message \n] 0]" }

set text [bench::read_file [file join $dir logic.log]]
foreach line [regexp -all -inline -line {^FAIL .*$} $text] { puts $line }
foreach name {checks reset_failures load_failures hold_failures cutoff_failures failures} {
    bench::figure $name [bench::echoed $text $name]
}
bench::figure params_drift_pct $drift
bench::figure cpu_s $bench::cpu
