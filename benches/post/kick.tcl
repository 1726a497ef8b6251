# kick: how far each bias loop is from where it was, 0.5 ms after its kick, worst case in uV
source [file join [file dirname [info script]] common.tcl]

set worst [dict create well 0.0 drain 0.0 input 0.0 vddl 0.0]
set seen 0
foreach line [split [post::text run.log] \n] {
    if {![regexp {^kick (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $line -> range code well drain input vddl]} continue
    foreach name {well drain input vddl} {
        set value [set $name]
        if {![string is double -strict $value]} { error "range $range code $code: $name is '$value'" }
        dict set worst $name [expr {max([dict get $worst $name], $value)}]
    }
    incr seen
}
if {$seen != 4} { error "the run printed $seen of the four kick cases" }
dict for {name value} $worst { post::figure drift_${name}_uv $value }
post::elapsed
