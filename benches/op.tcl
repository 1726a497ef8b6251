# op: operating margins of every unit at codes 0 and 31 of both ranges, worst case in mV
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]

# units and the MB gate line of the node they drive
set units {xgin1 vgmb1 xgin2 vgmb1 xgs vgmb1 xread1a vgmb1 xread1b vgmb1 xwrite1 vgmbl xwrite3 vgmbl
    xread3a vgmb3 xread3b vgmb3 xgl vgmb3}
set pfet msky130_fd_pr__pfet_01v8
set pfet_lvt msky130_fd_pr__pfet_01v8_lvt
set nfet msky130_fd_pr__nfet_01v8
set nfet_lvt msky130_fd_pr__nfet_01v8_lvt

# margins of one unit: name, expression; the larger the better except the forward bias
proc margins {u line} {
    global pfet pfet_lvt nfet nfet_lvt
    set d xdut.$u
    set list {}
    foreach {side mb reg casn casp well src} {p xm1 x1 xm8 xm6 wellp xm5 n xm21 x21 xm8 xm6 welln xm25} {
        set gate [expr {$side eq "p" ? "gcp" : "gcn"}]
        lappend list mb_$side "abs(@m.$d.$mb.$pfet\[vgs\]) - abs(@m.$d.$mb.$pfet\[vth\]) - abs(@m.$d.$mb.$pfet\[vds\])"
        lappend list reg_low_$side "v($d.$gate) - v($d.$reg.m2) - @m.$d.$reg.$casn.$nfet_lvt\[vdsat\]"
        lappend list reg_high_$side "v($d.$reg.f2) - v($d.$gate) - @m.$d.$reg.$casp.$pfet\[vdsat\]"
        lappend list well_room_$side "v(vdd) - v($d.$well) - @m.$d.$src.$pfet\[vdsat\] - 0.16"
        lappend list well_fwd_$side "v(xdut.vddl) - v($d.$well)"
    }
    lappend list cmfb_low "v(xdut.$line) - @m.$d.x3.xm11.$nfet\[vdsat\]"
    lappend list cmfb_high "v(vdd) - v($d.x3.vg) - @m.$d.x3.xm12.$pfet_lvt\[vdsat\]"
    return $list
}

set body [bench::fixture]
append body "
vsp sp mid 0
vsn sn mid 0
.control
"
foreach {range code} {0 0 0 31 1 0 1 31} {
    append body "alterparam rng = $range\nalterparam code = $code\nreset\nop\n"
    foreach {unit line} $units {
        foreach {name expression} [margins $unit $line] {
            append body "let m = $expression\necho \"margin $range $code $unit $name \$&m\"\n"
        }
    }
    append body "destroy all\n"
}
append body ".endc"
bench::deck op "REELF operating margins" $body
set log [bench::run op]

set worst [dict create]
set count 0
foreach line [split $log \n] {
    if {![regexp {^margin (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> range code unit name value]} continue
    if {![string is double -strict $value]} { error "$unit $name at range $range code $code: '$value'" }
    # mb_p -> mb, reg_low_n -> reg_low, cmfb_high -> cmfb
    regsub {_[pn]$|^(cmfb)_(low|high)$} $name {\1} kind
    set score [expr {$kind eq "well_fwd" ? -$value : $value}]
    if {![dict exists $worst $kind] || $score < [dict get $worst $kind]} { dict set worst $kind $score }
    incr count
}
# four code and range cases, each unit, each margin of a unit
set expected [expr {4 * [dict size $units] * [dict size [margins x y]]}]
if {$count != $expected} { error "the run printed $count margins, not $expected" }
foreach kind {mb reg_low reg_high cmfb well_room well_fwd} {
    if {![dict exists $worst $kind]} { error "no $kind margin" }
    set value [dict get $worst $kind]
    if {$kind eq "well_fwd"} { set value [expr {-$value}] }
    bench::figure ${kind}_mv [expr {1000.0 * $value}]
}
bench::figure cpu_s $bench::cpu
