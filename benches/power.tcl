# power: idle supply power from a transient, and each branch's current
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]

set p msky130_fd_pr__pfet_01v8
set plvt msky130_fd_pr__pfet_01v8_lvt
set nlvt msky130_fd_pr__nfet_01v8_lvt

# devices that carry each branch's current from vdd or vddl
proc branches {u} {
    global p plvt nlvt
    set d m.xdut.$u
    dict create \
        core [list $d.xm1.$p $d.xm21.$p] \
        shift [list $d.xm5.$p $d.xm25.$p] \
        regamp [list $d.x1.xm3.$p $d.x1.xm4.$p $d.x21.xm3.$p $d.x21.xm4.$p] \
        cmfb [list $d.x3.xm7.$plvt $d.x3.xm8.$plvt $d.x3.xm9.$plvt $d.x3.xm10.$nlvt $d.x3.xm12.$plvt \
            $d.x3.xm13.$plvt $d.x3.xm17.$plvt $d.x3.xm18.$plvt]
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
