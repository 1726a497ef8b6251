#!/usr/bin/env tclsh
# Trim register through the stock OpenROAD flow, then OpenSTA at each Liberty corner alone

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Last value of a metric in one of the flow's JSON files
proc metric {path key} {
    set matches [regexp -all -inline "\"$key\": (-?\[0-9.eE+-\]+)" [read_text $path]]
    if {$matches eq ""} { fail "no $key in $path" }
    return [lindex $matches end]
}

proc figure {name value} {
    puts "$name = $value"
}

foreach name {FLOW_HOME PDK_ROOT SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set run [file normalize $::env(SIGNOFF_DIR)]
set work $run/orfs
set design reelf_trim
set logs $work/logs/sky130hd/$design/base
set reports $work/reports/sky130hd/$design/base
set results $work/results/sky130hd/$design/base
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {
    slow ss_n40c sky130_fd_sc_hd__ss_n40C_1v60.lib
    slow ss_100c sky130_fd_sc_hd__ss_100C_1v60.lib
    fast ff_n40c sky130_fd_sc_hd__ff_n40C_1v95.lib
    fast ff_100c sky130_fd_sc_hd__ff_100C_1v95.lib
}

# Flow to the routed design. A make above this one (make test runs the configurations side by
# side) would hand the stock flow its job server, and the flow's rules race under it.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($name) }
file delete -force $work
file mkdir $work
set started [clock seconds]
if {[catch {exec make -C $run -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=1 -j1 finish >& $run/flow.log}]} {
    puts stderr [join [lrange [split [read_text $run/flow.log] \n] end-30 end] \n]
    fail "the flow stopped, see $run/flow.log"
}
set flow_seconds [expr {[clock seconds] - $started}]

# Routing DRC
set drc_errors [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set drc_listed [regexp -all {violation type:} [read_text $reports/5_route_drc.rpt]]
if {$drc_listed != $drc_errors} {
    fail "5_route_drc.rpt lists $drc_listed violations against $drc_errors in the metrics"
}

# Antenna check after routing
set antenna_nets [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
set antenna_pins [metric $logs/5_2_route.json detailedroute__antenna__violating__pins]
set antenna_report [string trim [read_text $reports/drt_antennas.log]]
if {$antenna_nets + $antenna_pins == 0 && $antenna_report ne ""} {
    fail "drt_antennas.log is not empty while the metrics count no violation"
}

# Final design checks
set final $logs/6_report.json
set slew [metric $final finish__timing__drv__max_slew]
set capacitance [metric $final finish__timing__drv__max_cap]
set fanout [metric $final finish__timing__drv__max_fanout]
set flow_setup [metric $final finish__timing__setup__ws]
set flow_hold [metric $final finish__timing__hold__ws]
foreach file {6_final.v 6_final.spef 6_final.odb 6_final.gds} {
    if {![file exists $results/$file]} { fail "missing $results/$file" }
}

# Each Liberty corner alone on the routed netlist and its parasitics
set violations [expr {$drc_errors + $antenna_nets + $antenna_pins + $slew + $capacitance + $fanout}]
foreach {group corner lib} $corners {
    set script $run/sta_$corner.tcl
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty $lib_dir/$lib" \
        "read_verilog $results/6_final.v" \
        "link_design $design" \
        "read_spef $results/6_final.spef" \
        "source $root/flow/constraint.sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "puts \"@cells \[llength \[get_cells *\]\]\"" \
        "puts @setup_check" \
        "check_setup -verbose" \
        "puts @annotation" \
        "report_parasitic_annotation -report_unannotated" \
        "puts @loadless" \
        "foreach pin \[get_pins -filter {direction == output} */*\] {" \
        "    set net \[get_nets -quiet -of_objects \$pin\]" \
        "    if {\$net in {{} NULL} || \[llength \[get_pins -of_objects \$net\]\] + \[llength \[get_ports -quiet -of_objects \$net\]\] == 1} {" \
        "        puts \[get_full_name \$pin\]" \
        "    }" \
        "}" \
        "puts @electrical" \
        "report_check_types -max_slew -max_capacitance -max_fanout -violators" \
        "puts @slack" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "puts @end"] \n]
    close $channel
    if {[catch {exec sta -no_init -no_splash -threads 1 -exit $script 2>@1} text]} {
        fail "sta at $corner: $text"
    }
    set channel [open $run/sta_$corner.log w]
    puts $channel $text
    close $channel

    if {![regexp {@cells (\d+)\n@setup_check\n(.*)@annotation\n(.*)@loadless\n(.*)@electrical\n(.*)@slack\n(.*)@end} \
            $text -> cells setup_check annotation loadless electrical slack]} {
        fail "sta at $corner: unexpected output, see $run/sta_$corner.log"
    }
    if {[string trim $setup_check] ne ""} {
        fail "check_setup at $corner: [string trim $setup_check]"
    }
    # A dummy load of the clock tree drives no net, so it has no parasitics
    if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found 0 partially unannotated drivers} \
            $annotation -> count unannotated] || [llength $unannotated] != $count} {
        fail "parasitics at $corner: [string trim $annotation]"
    }
    foreach pin $unannotated {
        if {$pin ni $loadless} { fail "no parasitics at $corner for $pin" }
    }
    incr violations [regexp -all {VIOLATED} $electrical]
    if {![regexp {worst slack max (-?[0-9.]+)\n.*worst slack min (-?[0-9.]+)} $slack -> setup hold]} {
        fail "no worst slack at $corner, see $run/sta_$corner.log"
    }
    dict set setup_slack $corner $setup
    dict set hold_slack $corner $hold
    dict lappend group_setup $group $setup
    dict lappend group_hold $group $hold
}

# Figures
figure violations $violations
foreach group {slow fast} {
    figure setup_slack_${group}_ns [tcl::mathfunc::min {*}[dict get $group_setup $group]]
    figure hold_slack_${group}_ns [tcl::mathfunc::min {*}[dict get $group_hold $group]]
}
foreach {group corner lib} $corners {
    figure setup_slack_${corner}_ns [dict get $setup_slack $corner]
    figure hold_slack_${corner}_ns [dict get $hold_slack $corner]
}
figure cells $cells
figure drc_errors $drc_errors
figure antenna_nets $antenna_nets
figure antenna_pins $antenna_pins
figure flow_setup_slack_ns $flow_setup
figure flow_hold_slack_ns $flow_hold
figure flow_seconds $flow_seconds
