# power: idle supply power from a transient, and each branch's current
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench unit} { source [file join $root tcl $file.tcl] }

# Each device of a unit, as the simulation names it, under the schematic device it stands for
set matched [unit::match [bench::read_file [bench::env SIGNOFF_NETLIST]] \
    [bench::read_file [file join $root build netlist bdota.spice]]]
set models [dict create]
foreach device [unit::devices [unit::subcircuits [bench::read_file [bench::env SIGNOFF_NETLIST]]] bdota] {
    lassign $device path model
    dict set models $path $model
}
set standing [dict create]
dict for {path reference} $matched { dict lappend standing $reference $path }

# schematic devices that carry each branch's current from vdd or vddl
set branch_devices {
    core {xm1 xm21}
    shift {xm5 xm25}
    regamp {x1.xm3 x1.xm4 x21.xm3 x21.xm4}
    cmfb {x3.xm7 x3.xm8 x3.xm9 x3.xm10 x3.xm12 x3.xm13 x3.xm17 x3.xm18}
}

# current probes of each branch of unit u, every finger of every device
proc branches {u} {
    set result [dict create]
    dict for {branch devices} $::branch_devices {
        set probes {}
        foreach device $devices {
            if {![dict exists $::standing $device]} { error "the simulated bdota has no device for $device" }
            foreach path [dict get $::standing $device] {
                lappend probes "m.xdut.$u.$path.m[dict get $::models $path]"
            }
        }
        dict set result $branch $probes
    }
    return $result
}

set body [bench::fixture]
append body "
vsp sp mid 0
vsn sn mid 0
.control
save vdd#branch
tran 10n 20u
meas tran supply_avg avg vdd#branch from=10u to=20u
let supply_ua = -supply_avg * 1e6
echo \"supply_ua = \$&supply_ua\"
destroy all
op
let total_ua = -i(vdd) * 1e6
echo \"total_ua = \$&total_ua\"
"
foreach unit $bench::units {
    dict for {branch devices} [branches $unit] {
        set terms {}
        foreach device $devices { lappend terms "abs(@$device\[id\])" }
        append body "let i = 1e6 * ([join $terms { + }])\necho \"branch $unit $branch \$&i\"\n"
    }
}
append body ".endc"
bench::deck power "REELF power" $body
set log [bench::run power]

set supply [bench::echoed $log supply_ua]
set total [bench::echoed $log total_ua]
set sums [dict create core 0.0 shift 0.0 regamp 0.0 cmfb 0.0]
set count 0
foreach line [split $log \n] {
    if {![regexp {^branch (\S+) (\S+) (\S+)$} $line -> unit branch value]} continue
    if {![string is double -strict $value]} { error "$unit $branch: '$value'" }
    dict set sums $branch [expr {[dict get $sums $branch] + $value}]
    incr count
}
if {$count != 4 * [llength $bench::units]} { error "the run printed $count branch currents, not [expr {4 * [llength $bench::units]}]" }

bench::figure power_mw [expr {$supply * 1.8e-3}]
bench::figure supply_ua $supply
dict for {branch value} $sums { bench::figure ${branch}_ua $value }
bench::figure rest_ua [expr {$total - [tcl::mathop::+ {*}[dict values $sums]]}]
bench::figure cpu_s $bench::cpu
