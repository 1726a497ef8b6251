# Parameters of the real-number model from unit and passive runs, and its tone records
package provide reelf::model 1.0

namespace eval model {
    # figures that the unit deck echoes, with what each must be
    variable unit_keys {
        g_s positive g_real_s negative gout_s number gin_s number cin_f positive
        cwell_f positive cout_f positive vocm_v positive tau_s number
    }
    variable codes {0 16 31}

    # integrating capacitors and series resistors of filter/reelf.spice, per side
    variable passive_instances {
        c1 {xc1p xc1n} cl {xclp xcln} c3 {xc3p xc3n} c2 {xc2p xc2n}
        r1 {xr1p xr1n} rl {xrlp xrln} r3 {xr3p xr3n}
    }
}

proc model::number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# A unit run's log as a dict; every figure must be there once and have its sign
proc model::unit {text} {
    variable unit_keys
    set result [dict create]
    foreach {key rule} $unit_keys {
        set lines [regexp -all -inline -line "^$key = (\\S*)\\s*$" $text]
        if {[llength $lines] == 0} { error "the unit run printed no $key" }
        if {[llength $lines] > 2} { error "the unit run printed $key more than once" }
        set value [number $key [lindex $lines 1]]
        switch $rule {
            positive { if {$value <= 0} { error "$key must be positive, not $value" } }
            negative {
                if {$value >= 0} { error "$key must be negative, since a unit inverts, not $value" }
            }
        }
        dict set result $key $value
    }
    return $result
}

# Instance lines of the filter's integrating capacitors and series resistors, with the two
# sides checked against each other: {name {model parameters}}
proc model::passives {filter} {
    variable passive_instances
    set lines [dict create]
    foreach line [split $filter \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        dict set lines [string tolower [lindex $fields 0]] $fields
    }
    set result [dict create]
    foreach {name pair} $passive_instances {
        set sides {}
        foreach instance $pair {
            if {![dict exists $lines $instance]} { error "the filter netlist has no $instance" }
            set fields [dict get $lines $instance]
            set model ""
            set parameters {}
            foreach field [lrange $fields 1 end] {
                if {[string match sky130_fd_pr__* $field]} {
                    set model $field
                } elseif {[string first = $field] > 0} {
                    lappend parameters [string tolower $field]
                }
            }
            if {$model eq "" || $parameters eq {}} { error "$instance has no kit device and size" }
            lappend sides [list $model [lsort $parameters]]
        }
        if {[lindex $sides 0] ne [lindex $sides 1]} {
            error "$name differs between its sides: [join $sides { against }]"
        }
        dict set result $name [lindex $sides 0]
    }
    return $result
}

# Elements and measures of the passives deck, each element alone on an AC source
proc model::passives_deck {passives} {
    set elements {}
    set measures {}
    dict for {name device} $passives {
        lassign $device model parameters
        lappend elements "v$name a$name 0 dc 0 ac 1"
        if {[string match *cap_mim* $model]} {
            lappend elements "x$name a$name 0 $model [join $parameters]"
            lappend measures "let $name = imag(-i(v$name)) / w" "echo \"${name}_value = \$&$name\""
        } else {
            lappend elements "x$name a$name 0 0 $model [join $parameters]"
            lappend measures "let $name = real(-1 / i(v$name))" "echo \"${name}_value = \$&$name\""
        }
    }
    return [list [join $elements \n] [join $measures \n]]
}

# The passives' values at the corner from that deck's log
proc model::passive_values {passives text} {
    set result [dict create]
    foreach name [dict keys $passives] {
        if {![regexp -line "^${name}_value = (\\S*)\\s*$" $text -> value]} {
            error "the passives run printed no $name"
        }
        if {[number $name $value] <= 0} { error "$name must be positive, not $value" }
        dict set result $name $value
    }
    return $result
}

# The model's parameter file: the passives, the 1 pF load, and one line per range and code
proc model::params {title values units} {
    variable codes
    set lines [list "# $title"]
    foreach name {c1 cl c3 c2 r1 rl r3} {
        if {![dict exists $values $name]} { error "no value for $name" }
        lappend lines [format "%s %.9e" $name [dict get $values $name]]
    }
    lappend lines "cload 1e-12"
    lappend lines "# unit range code g gout gin cin cwell cout vocm tau"
    foreach range {0 1} {
        foreach code $codes {
            if {![dict exists $units $range,$code]} { error "no unit run for range $range, code $code" }
            set unit [dict get $units $range,$code]
            set line [list unit $range $code]
            foreach key {g_s gout_s gin_s cin_f cwell_f cout_f vocm_v tau_s} {
                lappend line [format %.9e [dict get $unit $key]]
            }
            lappend lines [join $line]
        }
    }
    return "[join $lines \n]\n"
}

# A tone record as {freqs gains}; its count line must agree
proc model::tones {text} {
    set freqs {}
    set gains {}
    foreach line [split $text \n] {
        if {[regexp {^tone\s} $line]} {
            if {![regexp {^tone\s+(\S+)\s+(\S+)\s*$} $line -> f g]} { error "garbled tone line: $line" }
            lappend freqs [number "tone frequency" $f]
            lappend gains [number "tone gain" $g]
        }
    }
    if {![regexp -line {^tones (\d+)\s*$} $text -> count]} { error "the tone record has no count" }
    if {$count != [llength $freqs]} { error "the tone record holds [llength $freqs] tones, not $count" }
    if {$count < 2} { error "the tone record holds fewer than two tones" }
    return [list $freqs $gains]
}

# Decks of the parameter runs in the run folder: a unit at codes 0, 16 and 31 of both ranges,
# each at its range's cutoff, and the filter's capacitors and series resistors alone
proc model::decks {root} {
    variable codes
    set template [bench::read_file [file join $root benches model_unit.sp]]
    set names {}
    foreach {range target} {0 1e6 1 500e3} {
        foreach code $codes {
            set name unit_${range}_$code
            set body [string map [list @ROOT@ $root @CODE@ $code @RANGE@ $range @FREQ@ $target] $template]
            bench::deck $name "REELF model unit, range $range, code $code" $body
            lappend names $name
        }
    }
    set passives [passives [bench::read_file [file join $root filter reelf.spice]]]
    lassign [passives_deck $passives] elements measures
    set body [string map [list @ELEMENTS@ $elements @MEASURES@ $measures] \
        [bench::read_file [file join $root benches model_passives.sp]]]
    bench::deck passives "REELF model passives" $body
    lappend names passives
    return $names
}

# The parameter file from those runs' logs (other runs among them are passed over)
proc model::collect {root names logs title path} {
    set passives [passives [bench::read_file [file join $root filter reelf.spice]]]
    set units [dict create]
    set values ""
    foreach name $names log $logs {
        if {[regexp {^unit_(\d)_(\d+)$} $name -> range code]} {
            if {[catch {unit $log} unit]} { error "$name: $unit" }
            dict set units $range,$code $unit
        } elseif {$name eq "passives"} {
            set values [passive_values $passives $log]
        }
    }
    if {$values eq ""} { error "no passives run among [join $names {, }]" }
    bench::write_file $path [params $title $values $units]
    return $units
}

# Largest relative difference between two parameter files' numbers, line by line
proc model::drift {text reference} {
    set ours [regexp -all -inline -line {^[a-z][^#]*$} $text]
    set theirs [regexp -all -inline -line {^[a-z][^#]*$} $reference]
    if {[llength $ours] != [llength $theirs]} {
        error "[llength $ours] parameter lines against [llength $theirs]"
    }
    set worst 0.0
    foreach a $ours b $theirs {
        if {[llength $a] != [llength $b] || [lindex $a 0] ne [lindex $b 0]} {
            error "parameter line '$a' against '$b'"
        }
        foreach x [lrange $a 1 end] y [lrange $b 1 end] {
            number parameter $x
            number parameter $y
            if {$x == $y} continue
            set worst [expr {max($worst, abs($x - $y) / max(abs($x), abs($y)))}]
        }
    }
    return [expr {100.0 * $worst}]
}

# The model with a testbench from benches/ (and any other sources before it), compiled by Icarus
proc model::compile {root output testbench args} {
    set sources [concat $args [list [file join $root model reelf_model.sv] [file join $root benches $testbench]]]
    exec iverilog -g2012 -o $output -I [file join $root benches] {*}$sources 2>@1
}
