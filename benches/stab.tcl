# stab: loop gains by double injection, codes 0 and 31 of both ranges
set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {bench loop netlist} { source [file join $root tcl $file.tcl] }

set nodes {node1 {n1p n1n xgs} nodel {nlp nln xwrite1} node3 {outp outn xgl}}

# Filter netlist with probe sources at the nodes. Every unit senses its common mode on the
# load side of its node's probe, as it does on the node itself, so that opening a node opens
# the CMFB loop too; one unit per node also has its regulate loop probed.
proc probed_filter {} {
    set text [bench::read_file [file join $::root filter reelf.spice]]
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 21 && [lindex $fields end] eq "bdota"} {
            set sense [lrange $fields 3 4]
            foreach {name spec} $::nodes {
                lassign $spec p n unit
                foreach k {3 4} {
                    set node [lindex $fields $k]
                    if {$node eq $p || $node eq $n} { lset fields $k ${node}_d }
                }
            }
            set cell bdota_sense
            foreach {name spec} $::nodes {
                if {[lindex $fields 0] eq [lindex $spec 2]} { set cell bdota_probe }
            }
            set fields [concat [lrange $fields 0 end-1] $sense $cell]
            set line [join $fields " "]
        }
        if {[lindex $fields 0] eq "xbias"} {
            if {[lindex $fields end] ne "bias"} { error "xbias is not a bias" }
            set line [join [lreplace $fields end end bias_probe] " "]
        }
        if {[string match -nocase ".ends*" $line]} {
            foreach {name spec} $::nodes {
                lassign $spec p n
                lappend lines "vt_${name}_p $p ${p}_d dc 0 ac 0" "vt_${name}_n $n ${n}_d dc 0 ac 0"
                lappend lines "it_${name}_p 0 $p dc 0 ac 0" "it_${name}_n 0 $n dc 0 ac 0"
            }
        }
        lappend lines $line
    }
    set result [join $lines \n]
    foreach {name spec} $::nodes {
        lassign $spec p n unit
        if {![regexp -line "^$unit .* bdota_probe$" $result]} { error "no unit $unit in the filter" }
    }
    if {[regexp -line { bdota$} $result]} { error "a unit was left without its sense ports" }
    return $result
}

# bdota whose CMFB senses two extra ports (sensep, sensen) instead of its outputs; with
# probe = 1 also a probe between the p-side MC's gate and the net that drives it. Both are
# found by connection, so that a flat extracted cell is probed as the schematic is: the
# sense inputs are every MOSFET gate on outp or outn and, in the schematic, the cmfbamp
# instance's sense pins; MC is the device between outp and xp.
set sense_limit 4
proc probed_unit {name probe} {
    global sense_limit
    set lines [netlist::subckt [bench::read_file [bench::env SIGNOFF_NETLIST]] bdota]
    set result {}
    set sense {outp 0 outn 0}
    set cascodes {}
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    lappend result [join [concat [lrange $head 0 0] $name [lrange $head 2 end] sensep sensen] " "]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set mos [netlist::mosfet $line]
        if {[llength $mos]} {
            set gate [lindex $fields 2]
            if {[dict exists $sense $gate]} {
                lset fields 2 sense[string range $gate 3 end]
                dict incr sense $gate
            }
            if {[lsort [list [lindex $fields 1] [lindex $fields 3]]] eq {outp xp}} {
                lappend cascodes [llength $result]
            }
        } elseif {[lindex $fields end] eq "cmfbamp"} {
            foreach k {1 2} net {outp outn} {
                if {[lindex $fields $k] ne $net} { error "the cmfbamp instance senses [lindex $fields $k] on its pin $k, not $net" }
                lset fields $k sense[string range $net 3 end]
                dict incr sense $net
            }
        }
        lappend result [join $fields " "]
    }
    dict for {net count} $sense {
        if {$count < 1 || $count > $sense_limit} {
            error "bdota has $count CMFB sense inputs on $net, where 1 to $sense_limit are expected"
        }
    }
    if {[dict get $sense outp] != [dict get $sense outn]} { error "bdota senses outp and outn unequally: $sense" }
    if {$probe} {
        if {![llength $cascodes]} { error "bdota has no MC between outp and xp to probe" }
        set gates [lsort -unique [lmap k $cascodes { lindex [regexp -all -inline {\S+} [lindex $result $k]] 2 }]]
        if {[llength $gates] != 1 || [llength $cascodes] > $sense_limit} {
            error "bdota has [llength $cascodes] MC devices between outp and xp with gates $gates"
        }
        set gate [lindex $gates 0]
        foreach k $cascodes {
            set fields [regexp -all -inline {\S+} [lindex $result $k]]
            lset fields 2 ${gate}_mc
            lset result $k [join $fields " "]
        }
        # the probe's positive side is the load, MC's gate; the injection goes there too
        set result [linsert $result 1 "vtreg ${gate}_mc $gate dc 0 ac 0" "itreg 0 ${gate}_mc dc 0 ac 0"]
    }
    return [join $result \n]
}

# bias with its four loops opened where each subcell's feedback port meets the output it
# is joined to: the replica drain, the servo's input and well, and vddl
proc probed_bias {} {
    set text [bench::read_file [bench::env SIGNOFF_NETLIST]]
    set start [lsearch -regexp [split $text \n] {(?i)^\.subckt bias\s}]
    if {$start < 0} { error "the netlist holds no bias" }
    set rest [lrange [split $text \n] $start end]
    set stop [lsearch -regexp $rest {(?i)^\.ends}]
    set lines {}
    set probes {}
    set ports {}
    # cell, then pairs of (driver pin index, feedback pin index) on its instance line
    set joins {core_replica {2 3} shift_servo {2 3 4 5} vddl_regulator {2 1}}
    foreach line [lrange $rest 0 $stop] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* $line]} {
            set ports [lrange $fields 2 end]
            lset fields 1 bias_probe
        } elseif {[dict exists $joins [lindex $fields end]]} {
            foreach {driver feedback} [dict get $joins [lindex $fields end]] {
                set net [lindex $fields $driver]
                if {[lindex $fields $feedback] ne $net} {
                    error "[lindex $fields 0]: pin $feedback is not joined to its output $net"
                }
                lset fields $feedback ${net}_fb
                lappend probes $net
            }
        }
        lappend lines [join $fields " "]
    }
    if {[llength $probes] != 4} { error "bias has [llength $probes] feedback joins, not four" }
    set body [lrange $lines 0 0]
    set records {}
    foreach net $probes {
        lappend body "vt_$net ${net}_fb $net dc 0 ac 0" "it_$net 0 ${net}_fb dc 0 ac 0"
        set outer [expr {$net in $ports ? "xdut.$net" : "xdut.xbias.$net"}]
        lappend records $net $outer xdut.xbias.${net}_fb
    }
    return [list [join [concat $body [lrange $lines 1 end]] \n] $records]
}

# Complex columns {freq {re im} ...} from wrdata of re/im pairs
proc complex_columns {name count} {
    set data [bench::columns $name]
    set freqs [lindex $data 0]
    set result [list $freqs]
    for {set k 0} {$k < $count} {incr k} {
        set values {}
        foreach re [lindex $data [expr {2 * $k + 1}]] im [lindex $data [expr {2 * $k + 2}]] {
            lappend values [list $re $im]
        }
        lappend result $values
    }
    return $result
}

set dir [bench::dir]
set filter [file join $dir reelf_probed.spice]
lassign [probed_bias] bias_text bias_probes
set probe_unit [probed_unit bdota_probe 1]
bench::write_file $filter "[probed_filter]\n[probed_unit bdota_sense 0]\n$probe_unit\n$bias_text\n"
set fixture [bench::fixture $filter]

# A node of the filter as the bench sees it: its ports keep their own names
proc top_net {name} {
    expr {$name in {outp outn} ? $name : "xdut.$name"}
}

# probes: id, probe voltage sources, injection current sources (full element names),
# driver-side nets, load-side nets
if {![regexp -line {^vtreg (\S+) (\S+) } $probe_unit -> load driver]} { error "the probed unit has no regulate probe" }
set probes {}
foreach {name spec} $nodes {
    lassign $spec p n unit
    lappend probes cmfb_$name [list v.xdut.vt_${name}_p v.xdut.vt_${name}_n] \
        [list i.xdut.it_${name}_p i.xdut.it_${name}_n] \
        [list xdut.${p}_d xdut.${n}_d] [list [top_net $p] [top_net $n]]
    lappend probes reg_$name [list v.xdut.$unit.vtreg] [list i.xdut.$unit.itreg] \
        [list xdut.$unit.$driver] [list xdut.$unit.$load]
}
foreach {net driver load} $bias_probes {
    lappend probes bias_$net [list v.xdut.xbias.vt_$net] [list i.xdut.xbias.it_$net] [list $driver] [list $load]
}

set worst_cmfb 1e9
set worst_reg 1e9
set positive {}
set cases {0 0 0 31 1 0 1 31}
set decks {}
foreach {range code} $cases {
    set body "$fixture
vsp sp mid dc 0
vsn sn mid dc 0
.control
alterparam rng = $range
alterparam code = $code
reset
"
    foreach {id vsources isources drivers loads} $probes {
        foreach mode {v i} {
            set sources [expr {$mode eq "v" ? $vsources : $isources}]
            foreach source $sources { append body "alter @$source\[acmag\] = 1\n" }
            append body "ac dec 20 0.1 2g\n"
            set vectors {}
            foreach net [concat $drivers $loads] { lappend vectors "real(v($net))" "imag(v($net))" }
            foreach source $vsources { lappend vectors "real(i($source))" "imag(i($source))" }
            append body "wrdata ${id}_${mode}_${range}_$code.txt [join $vectors { }]\n"
            foreach source $sources { append body "alter @$source\[acmag\] = 0\n" }
            append body "destroy all\n"
        }
    }
    append body ".endc"
    bench::deck stab_${range}_$code "REELF stab, range $range, code $code" $body
    lappend decks stab_${range}_$code
}

# the four cases run side by side, one ngspice each
bench::run_together $decks

foreach {range code} $cases {
    foreach {id vsources isources drivers loads} $probes {
        set count [expr {2 * [llength $drivers] + [llength $vsources]}]
        set vrun [complex_columns ${id}_v_${range}_$code.txt $count]
        set irun [complex_columns ${id}_i_${range}_$code.txt $count]
        set freqs [lindex $vrun 0]
        set sides [llength $drivers]
        set gains {}
        for {set i 0} {$i < [llength $freqs]} {incr i} {
            set vd {0.0 0.0}
            set vl {0.0 0.0}
            set it {0.0 0.0}
            for {set s 0} {$s < $sides} {incr s} {
                set vd [loop::add $vd [lindex $vrun [expr {1 + $s}] $i]]
                set vl [loop::add $vl [lindex $vrun [expr {1 + $sides + $s}] $i]]
                # i(v) runs from the load side (+) to the driver side, so the current from driver to load is its negative
                set it [loop::sub $it [lindex $irun [expr {1 + 2 * $sides + $s}] $i]]
            }
            lappend gains [loop::gain $vd $vl $it [list [expr {double($sides)}] 0.0]]
        }
        lassign [loop::margin $freqs $gains] ugf pm start
        # Below about 1 kHz the gain seen at a bias loop's probe also holds the paths through
        # its references (vddl and the dividers on it); at the servo's well it reads positive
        # there while the loop recovers from a kick. Only the units' loops are judged by their
        # sign here, and the kick bench judges the bias loops.
        if {![string match bias_* $id] && ![loop::negative $start]} {
            lappend positive "$id at range $range, code $code ([format %.0f $start] degrees at [lindex $freqs 0] Hz)"
        }
        switch -glob $id {
            cmfb_* { set worst_cmfb [expr {min($worst_cmfb, $pm)}] }
            reg_* { set worst_reg [expr {min($worst_reg, $pm)}] }
        }
        if {![info exists loop_pm($id)] || $pm < [lindex $loop_pm($id) 0]} {
            set loop_pm($id) [list $pm $ugf]
        }
    }
}

bench::figure pm_cmfb_deg $worst_cmfb
bench::figure pm_reg_deg $worst_reg
foreach id [lsort [array names loop_pm]] {
    lassign $loop_pm($id) pm ugf
    bench::figure pm_${id}_deg $pm
    bench::figure ugf_${id}_mhz [expr {$ugf / 1e6}]
}
# a loop that is positive at low frequency has no margin to speak of; count them
foreach loop $positive { puts "positive loop: $loop" }
bench::figure positive_loops [llength $positive]
bench::figure cpu_s $bench::cpu
