# op: operating margins of every unit at codes 0 and 31 of both ranges, worst case in mV
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench netlist} { source [file join $root tcl $file.tcl] }

set cells [bench::read_file [bench::env SIGNOFF_NETLIST]]
set devices [netlist::devices $cells bdota]
set ports [lrange [regexp -all -inline {\S+} [lindex [netlist::subckt $cells bdota] 0]] 2 end]

# bdota's devices by their connections, so that a flat extracted cell reads the same
proc side_devices {side} {
    global devices
    set out out$side
    set well well$side
    set mb [netlist::find $devices "MB $side" sky130_fd_pr__pfet_01v8 * vddl * $well]
    set drain [lindex $mb 2]
    set mc [netlist::find $devices "MC $side" sky130_fd_pr__pfet_01v8* $out $drain]
    set gate [lindex $mc 3]
    dict create mb $mb mc $mc \
        casn [netlist::find $devices "regamp NMOS cascode $side" sky130_fd_pr__nfet_01v8* $gate *] \
        casp [netlist::find $devices "regamp PMOS cascode $side" sky130_fd_pr__pfet_01v8* $gate *] \
        source [netlist::find $devices "level-shift source $side" sky130_fd_pr__pfet_01v8* $well vdd]
}
set found [dict create p [side_devices p] n [side_devices n]]
set line [lindex [dict get $found p mb] 3]
if {[lindex [dict get $found n mb] 3] ne $line} { error "the two MB devices have different gates" }
set follower [netlist::find $devices "CMFB follower" sky130_fd_pr__nfet_01v8* vdd $line]
set integral [lindex $follower 3]
dict set found cmfb sink [netlist::find $devices "CMFB follower sink" sky130_fd_pr__nfet_01v8* $line vss]
dict set found cmfb charge [netlist::find $devices "CMFB integral source" sky130_fd_pr__pfet_01v8* $integral vdd]
dict set found cmfb discharge [netlist::find $devices "CMFB integral sink" sky130_fd_pr__nfet_01v8* $integral $line]

# Each unit's ports as the fixture names them
proc unit_ports {} {
    global ports
    set fixture [bench::fixture]
    if {![regexp -line {^xdut\s+(.*)\s+reelf\s*$} $fixture -> outer]} { error "the fixture has no xdut reelf line" }
    set filter [netlist::subckt [bench::read_file [file join $::root filter reelf.spice]] reelf]
    set top {}
    foreach port [lrange [regexp -all -inline {\S+} [lindex $filter 0]] 2 end] node $outer {
        dict set top $port $node
    }
    set units {}
    foreach line $filter {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields end] ne "bdota"} continue
        set nodes [lrange $fields 1 end-1]
        if {[llength $nodes] != [llength $ports]} { error "[lindex $fields 0] has [llength $nodes] nodes for [llength $ports] ports" }
        set map {}
        foreach port $ports node $nodes {
            dict set map $port [expr {[dict exists $top $node] ? [dict get $top $node] : "xdut.$node"}]
        }
        dict set units [lindex $fields 0] $map
    }
    if {[dict size $units] != [llength $bench::units]} { error "the filter holds [dict size $units] units" }
    return $units
}
set units [unit_ports]

# ngspice names of a unit's net and of a device parameter
proc net {unit name} {
    set map [dict get $::units $unit]
    if {[dict exists $map $name]} { return "v([dict get $map $name])" }
    return "v(xdut.$unit.$name)"
}
proc param {unit device name} {
    lassign $device path model
    return "@m.xdut.$unit.$path.m$model\[$name\]"
}

# margins of one unit: name, expression; the larger the better except the forward bias
proc margins {unit} {
    global found
    set list {}
    foreach side {p n} {
        foreach key {mb mc casn casp source} { set $key [dict get $found $side $key] }
        set vddl [net $unit vddl]
        set vdd [net $unit vdd]
        set well [net $unit [lindex $mb 5]]
        set gate [net $unit [lindex $mc 3]]
        lappend list mb_$side "$vddl - [net $unit [lindex $mb 3]] - abs([param $unit $mb vth])\
            - ($vddl - [net $unit [lindex $mb 2]])"
        lappend list reg_low_$side "$gate - [net $unit [lindex $casn 4]] - [param $unit $casn vdsat]"
        lappend list reg_high_$side "[net $unit [lindex $casp 4]] - $gate - [param $unit $casp vdsat]"
        lappend list well_room_$side "$vdd - $well - [param $unit $source vdsat] - 0.16"
        lappend list well_fwd_$side "$vddl - $well"
    }
    set sink [dict get $found cmfb sink]
    set charge [dict get $found cmfb charge]
    set discharge [dict get $found cmfb discharge]
    set line [net $unit [lindex $sink 2]]
    set integral [net $unit [lindex $charge 2]]
    lappend list cmfb_low "$line - [param $unit $sink vdsat]"
    lappend list cmfb_high "[net $unit vdd] - $integral - [param $unit $charge vdsat]"
    # the integral node between its two current sources
    lappend list integral_high "[net $unit vdd] - $integral - [param $unit $charge vdsat]"
    lappend list integral_low "$integral - $line - [param $unit $discharge vdsat]"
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
    foreach unit [dict keys $units] {
        foreach {name expression} [margins $unit] {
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
    # mb_p -> mb, reg_low_n -> reg_low, cmfb_high -> cmfb, integral_low -> integral
    regsub {_[pn]$|^(cmfb|integral)_(low|high)$} $name {\1} kind
    set score [expr {$kind eq "well_fwd" ? -$value : $value}]
    if {![dict exists $worst $kind] || $score < [dict get $worst $kind]} { dict set worst $kind $score }
    if {$kind eq "mb"} {
        set key mb_[lindex {1m 500k} $range]
        if {![dict exists $worst $key] || $value < [dict get $worst $key]} { dict set worst $key $value }
    }
    incr count
}
# four code and range cases, each unit, each margin of a unit
set expected [expr {4 * [dict size $units] * [llength [margins [lindex [dict keys $units] 0]]] / 2}]
if {$count != $expected} { error "the run printed $count margins, not $expected" }
foreach kind {mb mb_1m mb_500k reg_low reg_high cmfb well_room well_fwd integral} {
    if {![dict exists $worst $kind]} { error "no $kind margin" }
    set value [dict get $worst $kind]
    if {$kind eq "well_fwd"} { set value [expr {-$value}] }
    bench::figure ${kind}_mv [expr {1000.0 * $value}]
}
bench::figure cpu_s $bench::cpu
