# startup: supply ramp with the trim register on the code pins, settling against a static reference
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench settle} { source [file join $root tcl $file.tcl] }

set kit [file join [bench::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set register [file join $root build netlist reelf_trim.spice]
foreach path [list $kit $register] {
    if {![file readable $path]} { error "cannot read $path (make register)" }
}

# Schedule in us: supply ramp, reset release, two clock bursts, and the end of the settling window.
# The record runs 10 us past the last load, since a range change reaches the bias lines over
# about a microsecond and the ladder nodes answer after that.
set ramp_end 1.0
set release 2.0
set window_end 58.0
set stop 70.0
set edges {3 4 5 58 59 60}

# Loads on a clock edge: {edge code rng}, rng as "range" or "other". The first sets the trim that
# the filter settles to; the tail's two make every code bit and rng toggle at the pins. The
# second drops to code 0 on the other range, which on the 1 MHz deck is the steepest fall of VSD
# a load can give from code 24, and a falling VSD is what pulls the wells down.
set loads {{4 24 range} {58 0 other} {60 7 range}}

# Pin reads: {label time code rng}, after reset and after each load
set reads {
    {reset 3.9 16 0}
    {load1 57.9 24 range}
    {load2 59.9 0 other}
    {load3 60.9 7 range}
}

# The MB wells, two a unit
set wells {}
foreach unit $bench::units {
    foreach side {wellp welln} { lappend wells xdut.$unit.$side }
}

# PWL with 1 ns edges from a list of {time_us level}, levels 0 and 1 of vdd
proc wave {changes} {
    set points {0 0}
    set level 0
    foreach change $changes {
        lassign $change time next
        if {$next == $level} continue
        lappend points [format %gu $time] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %gu [expr {$time + 0.001}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

proc level {value range} {
    switch -- $value {
        range { return $range }
        other { return [expr {1 - $range}] }
        default { return $value }
    }
}

# Register inputs for one range: each from a PWL source through 1 kohm
proc drives {range} {
    set clock {}
    foreach edge $::edges { lappend clock [list $edge 1] [list [expr {$edge + 0.5}] 0] }
    set load {}
    set data {}
    foreach entry $::loads {
        lassign $entry edge code rng
        lappend load [list [expr {$edge - 0.4}] 1] [list [expr {$edge + 0.4}] 0]
        lappend data [list [expr {$edge - 0.8}] $code [level $rng $range]]
    }
    set waves [dict create clk [wave $clock] rst_n [wave [list [list $::release 1]]] load [wave $load]]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set changes {}
        foreach entry $data {
            lassign $entry time code
            lappend changes [list $time [expr {($code >> $bit) & 1}]]
        }
        dict set waves code_in$bit [wave $changes]
    }
    set changes {}
    foreach entry $data { lappend changes [list [lindex $entry 0] [lindex $entry 2]] }
    dict set waves rng_in [wave $changes]

    set text ""
    dict for {net source} $waves {
        append text "v$net ${net}_drive 0 $source\nr$net ${net}_drive $net 1k\n"
    }
    return $text
}

# Reference: tunestr and bias alone with ideal code pins at the loaded code
set instances {}
foreach line [split [bench::read_file [file join $root filter reelf.spice]] \n] {
    if {[regexp {^x(bias|tune)\s} $line]} { lappend instances $line }
}
if {[llength $instances] != 2} { error "filter/reelf.spice has [llength $instances] bias and tuning instances, not 2" }
set body ".include [file join $root benches pins.spice]
vvss vss 0 0
[join $instances \n]
.control
foreach range 0 1
  alterparam code = [lindex $loads 0 1]
  alterparam rng = \$range
  reset
  op
  let vsd = v(vddl) - v(vreg)
  echo \"reference \$range \$&vsd\"
  destroy all
end
.endc"
bench::deck reference "REELF startup reference: tunestr and bias at the loaded code" $body

# Each well's DC point: the whole filter's operating point at the loaded code
set body "[bench::fixture]
vsp sp mid 0
vsn sn mid 0
.control
foreach range 0 1
  alterparam code = [lindex $loads 0 1]
  alterparam rng = \$range
  reset
  op
"
set index 0
foreach well $wells {
    append body "  let level = v($well)\n  echo \"well \$range $index \$&level\"\n"
    incr index
}
append body "  destroy all
end
.endc"
bench::deck wells "REELF startup reference: every well at the loaded code" $body

# Start-up, one deck a range
set pins {code4 code3 code2 code1 code0 rng}
set levels {}
set names {}
set index 0
foreach well $wells {
    append levels "let w$index = v($well)\n"
    lappend names w$index
    incr index
}
# Gear integration, since with the trapezoidal rule ngspice stopped at 6.27 us of the 500 kHz deck
# at ss_cold (timestep too small at the body node of an iref mirror) while the bias was starting
foreach range {0 1} {
    set body "[bench::fixture_free_pins]
vsp sp mid 0
vsn sn mid 0
xtrim clk rst_n load code_in4 code_in3 code_in2 code_in1 code_in0 rng_in $pins vdd 0 reelf_trim
.include $register
.include $kit
[drives $range]
.option method=gear
.control
save outp outn vdd xdut.vddl xdut.vreg $pins $wells
alterparam ramp = 1
reset
tran 10n ${stop}u uic
let vsd = v(xdut.vddl) - v(xdut.vreg)
let cm = (v(outp) + v(outn)) / 2 - v(vdd) / 2
let rail = v(xdut.vddl)
${levels}linearize vsd cm vdd $pins rail $names
wrdata startup_$range.txt vsd cm vdd $pins rail $names
.endc"
    bench::deck startup_$range "REELF startup with the trim register, range $range" $body
}

set started [clock milliseconds]
lassign [bench::run_together {reference wells}] log well_log
bench::run_together {startup_0 startup_1}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]

set reference [dict create]
foreach line [split $log \n] {
    if {[regexp {^reference ([01]) (\S+)$} $line -> range value]} { dict set reference $range $value }
}
set well_dc [dict create]
foreach line [split $well_log \n] {
    if {[regexp {^well ([01]) ([0-9]+) (\S+)$} $line -> range index value]} {
        if {![string is double -strict $value]} { error "range $range: well $index reads '$value' at DC" }
        dict set well_dc $range $index $value
    }
}

# Bits read at the filter's pins: above 80 % of vdd is high, below 20 % low, and between
# counts as a wrong bit whatever was expected
proc pins_at {columns time} {
    set times [lindex $columns 0]
    set index [lsearch -sorted -real -bisect $times [expr {$time * 1e-6}]]
    if {$index < 0 || $index >= [llength $times] - 1} { error "no sample at $time us" }
    set supply [lindex $columns 3 $index]
    if {$supply <= 0} { error "vdd is $supply V at $time us" }
    set bits {}
    foreach column {4 5 6 7 8 9} {
        set ratio [expr {[lindex $columns $column $index] / $supply}]
        lappend bits [expr {$ratio > 0.8 ? 1 : ($ratio < 0.2 ? 0 : "x")}]
    }
    return $bits
}

set pin_errors 0
set worst_settle 0.0
set worst_follow 0.0
set worst_forward ""
foreach {range label} {0 1m 1 500k} {
    if {![dict exists $reference $range]} { error "the reference run printed no VSD for range $range" }
    set target [dict get $reference $range]
    if {![string is double -strict $target] || $target <= 0} { error "range $range: reference VSD is '$target'" }
    for {set index 0} {$index < [llength $wells]} {incr index} {
        if {![dict exists $well_dc $range $index]} { error "range $range: no DC point for [lindex $wells $index]" }
    }
    set columns [bench::columns startup_$range.txt]
    if {[llength $columns] != 11 + [llength $wells]} {
        error "startup_$range.txt has [llength $columns] columns, not [expr {11 + [llength $wells]}]"
    }
    lassign $columns times vsd cm
    set rail [lindex $columns 10]
    set well_columns [lrange $columns 11 end]

    foreach read $reads {
        lassign $read name time code rng
        set expected [concat [split [format %05b $code] ""] [level $rng $range]]
        set bits [pins_at $columns $time]
        foreach bit $bits want $expected {
            if {$bit ne $want} { incr pin_errors }
        }
        set value 0
        foreach bit [lrange $bits 0 4] { set value [expr {2 * $value + ($bit eq "1")}] }
        bench::figure code_${name}_$label $value
        bench::figure rng_${name}_$label [expr {[lindex $bits 5] eq "1"}]
    }

    # settled once VSD stays within 2 % of the reference and the output common mode within
    # 20 mV; the tail's loads move the code, so only the window before them counts
    set last_vsd 0.0
    set last_cm 0.0
    set end_time 0.0
    set tail_sum 0.0
    set tail_count 0
    foreach t $times v $vsd c $cm {
        if {$t >= $window_end * 1e-6} break
        if {abs($v - $target) > 0.02 * $target} { set last_vsd $t }
        if {abs($c) > 0.020} { set last_cm $t }
        if {$t >= ($window_end - 1.0) * 1e-6} {
            set tail_sum [expr {$tail_sum + $v}]
            incr tail_count
        }
        set end_time $t
    }
    if {!$tail_count} { error "range $range: the record ends before the settling window does" }
    # never settled: the whole window past the ramp
    foreach name {last_vsd last_cm} {
        if {[set $name] >= $end_time} { set $name [expr {$window_end * 1e-6}] }
    }
    set settle_vsd [expr {max(0.0, $last_vsd * 1e6 - $ramp_end)}]
    set settle_cm [expr {max(0.0, $last_cm * 1e6 - $ramp_end)}]

    # every well within 20 mV of its own DC point
    set settle_wells 0.0
    set index 0
    foreach column $well_columns {
        set time [settle::since $times $column [dict get $well_dc $range $index] 0.020 \
            [expr {$ramp_end * 1e-6}] [expr {$window_end * 1e-6}]]
        set settle_wells [expr {max($settle_wells, $time * 1e6)}]
        incr index
    }
    set settle [expr {max($settle_vsd, $settle_cm, $settle_wells)}]

    # worst forward bias from the start of the ramp to the end of the record, and apart
    # for the start-up window and for the tail's code loads
    lassign [settle::forward $times $rail $well_columns] forward at column
    if {$worst_forward eq "" || $forward > [lindex $worst_forward 0]} {
        set worst_forward [list $forward [expr {$at * 1e6}]]
    }
    set split [lsearch -sorted -real -bisect $times [expr {$window_end * 1e-6}]]
    set parts {}
    foreach {first last} [list 0 $split [expr {$split + 1}] end] {
        set slice {}
        foreach column $well_columns { lappend slice [lrange $column $first $last] }
        lappend parts [lindex [settle::forward [lrange $times $first $last] [lrange $rail $first $last] $slice] 0]
    }
    bench::figure well_fwd_${label}_v $forward
    bench::figure well_fwd_at_${label}_us [expr {$at * 1e6}]
    bench::figure well_fwd_window_${label}_v [lindex $parts 0]
    bench::figure well_fwd_loads_${label}_v [lindex $parts 1]

    set follow [expr {100.0 * ($tail_sum / $tail_count / $target - 1.0)}]

    bench::figure vsd_ref_${label}_mv [expr {1000.0 * $target}]
    bench::figure settle_vsd_${label}_us $settle_vsd
    bench::figure settle_cm_${label}_us $settle_cm
    bench::figure settle_wells_${label}_us $settle_wells
    bench::figure settle_${label}_us $settle
    bench::figure vsd_follow_${label}_pct $follow
    set worst_settle [expr {max($worst_settle, $settle)}]
    if {abs($follow) > abs($worst_follow)} { set worst_follow $follow }
}

bench::figure pin_errors $pin_errors
bench::figure settle_us $worst_settle
bench::figure well_fwd_max_v [lindex $worst_forward 0]
bench::figure well_fwd_at_us [lindex $worst_forward 1]
bench::figure vsd_follow_pct $worst_follow
bench::figure cpu_s $bench::cpu
bench::figure wall_s $wall
