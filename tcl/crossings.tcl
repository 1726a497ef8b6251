# Crossings of the specification's ranges, outside CI (make crossings)
#
#   tclsh tcl/crossings.tcl prepare      typical header and cells from short sign-off runs
#   tclsh tcl/crossings.tcl run NAME     one crossing's block decks and trim
#   tclsh tcl/crossings.tcl report       doc/crossings.md from every crossing's record
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]

# name, process, temperature, supply, resistors, capacitors
set crossings {
    slow_cold_low    {ss -40 1.62 high high}
    fast_hot_low     {ff 85 1.62 low low}
    rlow_chigh_cold  {tt -40 1.8 low high}
    rlow_chigh_hot   {tt 85 1.8 low high}
    rhigh_clow_cold  {tt -40 1.8 high low}
    rhigh_clow_hot   {tt 85 1.8 high low}
    slowest          {ss 85 1.62 low high}
    fastest          {ff -40 1.98 high low}
}

# block benches and the figures that say a block still works there, with their project bounds
set decks {unit_op tunestr_dc bias_op}
set bounds {
    op_ok {min 1} mb_margin_mv {min 50} reg_low_mv {min 0} reg_high_mv {min 0}
    cmfb_margin_mv {min 50} well_headroom_mv {min 30} vsd_err_mv {max 10}
    fc_err_1m_pct {min -3 max 3} fc_err_500k_pct {min -3 max 3}
    atten_1m_db {min 30} atten_500k_db {min 30} ripple_1m_db {max 1.5} ripple_500k_db {max 1.5}
    code_1m {min 1 max 30} code_500k {min 1 max 30}
}

proc corner_header {text process temp vdd res cap} {
    set rescap "res_${res}__cap_$cap"
    foreach {pattern replacement} [list \
        {parameters_fet_[a-z]+\.spice} parameters_fet_$process.spice \
        {parameters_res_[a-z]+\.spice} parameters_res_$res.spice \
        {parameters_cap_[a-z]+\.spice} parameters_cap_$cap.spice \
        {corners/[a-z]+\.spice} corners/$process.spice \
        {corners/[a-z]+/specialized_cells\.spice} corners/$process/specialized_cells.spice \
        {rescap/res_[a-z]+__cap_[a-z]+\.spice} rescap/$rescap.spice \
        {rescap/res_[a-z]+__cap_[a-z]+__lin\.spice} rescap/${rescap}__lin.spice \
        {(?n)^\.temp .*$} ".temp $temp" \
        {(?n)^\.param vdd=.*$} ".param vdd=$vdd"] {
        if {[regsub -all $pattern $text $replacement text] == 0} {
            error "the typical header holds no match for $pattern"
        }
    }
    return $text
}

# Figures that a run printed as "name = number"
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Plain deck under the crossing's header: title, header, cells, the deck's own lines
proc run_deck {dir deck header cells} {
    set lines [split [bench::read_file [file join $::root benches $deck.sp]] \n]
    set text [join [concat [lrange $lines 0 0] [list ".include $header" ".include $cells"] [lrange $lines 1 end]] \n]
    bench::write_file [file join $dir $deck.sp] $text
    bench::write_file [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
    set status [catch {exec sh -c "cd '$dir' && ngspice -b $deck.sp > $deck.log 2>&1"} message]
    set log [bench::read_file [file join $dir $deck.log]]
    set failed [expr {$status || [regexp -nocase -line {^\s*error\y|timestep too small|no convergence} $log]}]
    return [list $failed [figures $log]]
}

proc run_trim {dir header cells} {
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $cells
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh [file join $::root benches trim.tcl] > [file join $dir trim.out] 2> [file join $dir trim.err]}]
    set out [bench::read_file [file join $dir trim.out]]
    return [list $status [figures $out]]
}

proc judge {name value} {
    if {![dict exists $::bounds $name]} { return "" }
    set bound [dict get $::bounds $name]
    if {[dict exists $bound min] && $value < [dict get $bound min]} { return " (below [dict get $bound min])" }
    if {[dict exists $bound max] && $value > [dict get $bound max]} { return " (above [dict get $bound max])" }
    return ""
}

# One crossing in its own folder: the block decks, then the trim; the record is a dict
proc run_crossing {name} {
    lassign [dict get $::crossings $name] process temp vdd res cap
    set base [file join $::root build crossings]
    set dir [file join $base $name]
    file delete -force $dir
    file mkdir $dir
    set typical [bench::read_file [file join $base typical.spice]]
    set header [file join $dir header.spice]
    bench::write_file $header [corner_header $typical $process $temp $vdd $res $cap]
    set record [dict create]
    foreach deck $::decks {
        file mkdir [file join $dir $deck]
        dict set record $deck [run_deck [file join $dir $deck] $deck $header [file join $base schematic.spice]]
    }
    file mkdir [file join $dir trim]
    dict set record trim [run_trim [file join $dir trim] $header [file join $base cells.spice]]
    bench::write_file [file join $dir record.txt] $record\n
}

# The block decks read devices by their schematic paths, so they take the schematic cells;
# the trim takes the cells as the sign-off simulates them (the extracted bdota once drawn)
proc prepare {} {
    set base [file join $::root build crossings]
    file mkdir $base
    set source [file join $::root build signoff reelf.sim.power spec power tt]
    foreach {flags name} {--schematic schematic {} cells} {
        exec signoff sim signoff/reelf.toml power --corner tt {*}$flags >@ stdout 2>@ stderr
        file copy -force [file join $source cells.spice] [file join $base $name.spice]
    }
    file copy -force [file join $source header.spice] [file join $base typical.spice]
}

proc cell_text {block figures} {
    set parts {}
    dict for {name value} $figures {
        if {$name in {cpu_s wall_s}} continue
        lappend parts "$name [format %.4g $value][judge $name $value]"
    }
    return [join $parts ", "]
}

# doc/crossings.md: one section a crossing, every figure, failures marked
proc report {} {
    set base [file join $::root build crossings]
    set out "# Crossings\n\n"
    append out "Written by `make crossings` (`tclsh tcl/crossings.tcl`), which runs each block's shortest "
    append out "bench and the trim of both ranges outside CI, under the sign-off's typical header with its "
    append out "process, temperature, supply and resistor and capacitor corners replaced. The block benches "
    append out "run on the schematic cells and the trim on the cells as the sign-off simulates them. A figure "
    append out "outside the project's bound is marked with the bound it misses, and a run that failed says so.\n\n"
    append out "| Crossing | Process | Temperature (C) | Supply (V) | Resistors | Capacitors |\n|---|---|---|---|---|---|\n"
    dict for {name spec} $::crossings {
        append out "| $name | [join $spec { | }] |\n"
    }
    foreach name [dict keys $::crossings] {
        append out "\n## $name\n\n"
        set path [file join $base $name record.txt]
        if {![file exists $path]} {
            append out "Not run.\n"
            continue
        }
        set record [string trim [bench::read_file $path]]
        append out "| Bench | Result | Figures |\n|---|---|---|\n"
        dict for {block result} $record {
            lassign $result failed figures
            set verdict [expr {$failed ? "run failed" : "ran"}]
            append out "| $block | $verdict | [cell_text $block $figures] |\n"
        }
    }
    bench::write_file [file join $::root doc crossings.md] $out
}

# The model records (tcl/records.tcl) take the crossings' headers from here
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    cd $root
    switch -- [lindex $argv 0] {
        prepare { prepare }
        run {
            set name [lindex $argv 1]
            if {![dict exists $crossings $name]} { error "no crossing '$name'" }
            run_crossing $name
        }
        report { report }
        names { puts [dict keys $crossings] }
        default { error "usage: tclsh tcl/crossings.tcl prepare | run NAME | report | names" }
    }
}
