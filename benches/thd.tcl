# thd: THD and well forward bias at the trimmed code; with the argument 500k, THD on the 500 kHz
# range at the same fraction of its cutoff; with wells, the full-scale tone at the cutoff alone
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench measure trim search} { source [file join $root tcl $file.tcl] }

set wells {wellp welln}

# One tone through the filter; returns {dt vd forward headroom} over the record
proc tone {name range code frequency amplitude settle periods {points 400}} {
    set stop [expr {$settle + $periods / $frequency}]
    set step [expr {1.0 / $frequency / $points}]
    set body [bench::fixture]
    append body "
vsp sp mid dc 0 sin(0 $amplitude $frequency)
vsn sn mid dc 0 sin(0 [expr {-$amplitude}] $frequency)
.option reltol=1e-4
.control
save outp outn vdd xdut.vddl"
    set forward {}
    set headroom {}
    foreach unit $bench::units {
        foreach well $::wells {
            append body " xdut.$unit.$well"
            lappend forward "(v(xdut.vddl) - v(xdut.$unit.$well))"
            lappend headroom "(v(vdd) - v(xdut.$unit.$well))"
        }
    }
    append body "
alterparam rng = $range
alterparam code = $code
reset
tran $step $stop $settle $step
let vd = v(outp) - v(outn)
"
    set columns {vd}
    set i 0
    foreach f $forward h $headroom {
        append body "let fwd$i = $f\nlet room$i = $h\n"
        lappend columns fwd$i room$i
        incr i
    }
    append body "linearize $columns
wrdata $name.txt $columns
.endc"
    bench::deck $name "REELF thd, $name, code $code" $body
    bench::run $name
    set data [bench::columns $name.txt]
    set time [lindex $data 0]
    set dt [expr {([lindex $time end] - [lindex $time 0]) / ([llength $time] - 1)}]
    set vd [lrange [lindex $data 1] 0 end-1]
    set fwd -1e9
    set room 1e9
    for {set k 2} {$k < [llength $data]} {incr k 2} {
        set fwd [expr {max($fwd, [tcl::mathfunc::max {*}[lindex $data $k]])}]
        set room [expr {min($room, [tcl::mathfunc::min {*}[lindex $data [expr {$k + 1}]]])}]
    }
    return [list $dt $vd $fwd $room]
}

if {$argv eq "500k"} {
    # a 100 kHz tone at 0.5 Vpp differential at the output, 0.2 of the cutoff as on the 1 MHz range
    set code [search::trim 1 500e3]
    lassign $search::responses(1,$code) freqs gains
    set gain [expr {10.0 ** ([measure::gain_at $freqs $gains 100e3] / 20.0)}]
    lassign [tone tone100k 1 $code 100e3 [expr {0.125 / $gain}] 25e-6 4] dt vd
    set peak [expr {0.5 * ([tcl::mathfunc::max {*}$vd] - [tcl::mathfunc::min {*}$vd])}]
    bench::figure thd_500k_db [measure::thd $vd $dt 100e3]
    bench::figure out_peak_500k_v $peak
    bench::figure code_500k $code
    bench::figure cpu_s $bench::cpu
    exit 0
}
if {$argv ni {"" wells}} { error "thd takes no argument, 500k or wells, not '$argv'" }

set code [search::trim 0 1e6]
lassign $search::responses(0,$code) freqs gains

# full scale at the input, at the cutoff where node 1 swings most: the wells' worst case.
# It runs on its own so that the seeded runs at ff_hot skip the THD tone. A hundred points a
# period read the same peaks within 10 uV as four hundred, in under half the time.
if {$argv eq "wells"} {
    set fc [measure::cutoff $freqs $gains]
    lassign [tone tonefc 0 $code $fc 0.125 25e-6 8 100] dtfc vdfc fwdfc roomfc
    bench::figure vfwd_max_v $fwdfc
    bench::figure well_room_min_v $roomfc
    bench::figure code $code
    bench::figure cpu_s $bench::cpu
    exit 0
}

# 0.25 V peak differential at the output, from the AC gain source-to-output at 200 kHz
set gain [expr {10.0 ** ([measure::gain_at $freqs $gains 200e3] / 20.0)}]
set amplitude [expr {0.125 / $gain}]
lassign [tone tone200k 0 $code 200e3 $amplitude 25e-6 4] dt vd fwd200 room200
set peak [expr {0.5 * ([tcl::mathfunc::max {*}$vd] - [tcl::mathfunc::min {*}$vd])}]

bench::figure thd_db [measure::thd $vd $dt 200e3]
bench::figure out_peak_v $peak
bench::figure vfwd_200k_v $fwd200
bench::figure well_room_200k_v $room200
bench::figure code $code
bench::figure cpu_s $bench::cpu
