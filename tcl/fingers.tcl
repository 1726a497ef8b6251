# Finger merge of a flat extraction: Magic writes one MOSFET per finger, so each set of
# fingers on the same gate, bulk, model and length, whose source and drain join the same two
# nets, becomes one device with the summed width, junction areas and perimeters and nf set to
# the finger count. Every other line (capacitors, resistors, the subcircuit lines) is kept, and
# each MB well gets its whole junction to the substrate (see fingers::junctions).
#
#   tclsh tcl/fingers.tcl IN GEOMETRY OUT
package provide reelf::fingers 1.0

source [file join [file dirname [file normalize [info script]]] unit.tcl]
source [file join [file dirname [file normalize [info script]]] drawn.tcl]

namespace eval fingers {}

proc fingers::is_mos {fields} {
    expr {[llength $fields] >= 6 && [regexp -nocase {^x} [lindex $fields 0]]
        && [regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]}
}

# Magic writes a value over 1000 with a scale suffix (a dummy strip's perimeter of 1.09184k um).
# Only the large scales are read, since a small one in an extraction in um is a unit slip.
proc fingers::number {value} {
    if {[string is double -strict $value]} { return $value }
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(k|meg)$} $value -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "not a number"
    }
    return [expr {$mantissa * ([string tolower $suffix] eq "k" ? 1e3 : 1e6)}]
}

proc fingers::params {fields where} {
    set result [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $field -> key value]} {
            error "$where: cannot read '$field'"
        }
        set key [string tolower $key]
        if {[catch {number $value} number]} { error "$where: $key is '$value', not a number" }
        dict set result $key $number
    }
    foreach key {w l} {
        if {![dict exists $result $key]} { error "$where: no $key" }
    }
    foreach key {m mult nf} {
        if {[dict exists $result $key] && [dict get $result $key] != 1} {
            error "$where: $key=[dict get $result $key], but a finger of an extraction is one device"
        }
        dict unset result $key
    }
    return $result
}

proc fingers::merge {text} {
    set out {}
    set order {}
    array set merged {}
    set count 0
    foreach line [unit::lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {![is_mos $fields]} {
            lappend out [list line $line]
            continue
        }
        incr count
        lassign $fields name drain gate source bulk model
        set values [params $fields $name]
        set key [list [string tolower $model] [dict get $values l] $gate $bulk [lsort [list $drain $source]]]
        if {![info exists merged($key)]} {
            set merged($key) [list $name $drain $gate $source $bulk $model $values 1]
            lappend out [list device $key]
            continue
        }
        lassign $merged($key) first d g s b m sums fingers
        # a finger turned the other way has its drain on our source
        if {$drain ne $d} {
            foreach {a b2} {ad as pd ps} {
                set swap($a) $b2
                set swap($b2) $a
            }
        } else {
            array unset swap
        }
        dict for {k v} $values {
            if {$k eq "l"} continue
            set target [expr {[info exists swap($k)] ? $swap($k) : $k}]
            if {$k in {w ad as pd ps}} {
                dict set sums $target [expr {[dict exists $sums $target] ? [dict get $sums $target] + $v : $v}]
            } elseif {![dict exists $sums $k] || [dict get $sums $k] != $v} {
                error "$name: $k=$v differs from $first, which it would merge with"
            }
        }
        set merged($key) [list $first $d $g $s $b $m $sums [expr {$fingers + 1}]]
    }
    if {$count == 0} { error "the netlist holds no MOSFET" }

    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        lassign $merged($value) name d g s b model sums fingers
        set text "$name $d $g $s $b $model"
        dict for {k v} $sums { append text " $k=[format %.6g $v]" }
        append text " nf=$fingers"
        lappend lines $text
    }
    return [join $lines \n]
}

# Well junctions. The kit's ps2nw diode sits between the substrate and each MB well; the
# sign-off refuses a diode in a project's extraction, so each well gets two capacitors to vss,
# its area and perimeter junction at the well's DC reverse bias. The capacitances follow the
# ps2nw model card exactly at the typical corner and 27 C; a corner moves them through scale,
# from the combined library's own n-well junction parameter sw_nw_pw_cj (to which the ngspice
# library's corner multipliers are fitted) and from vdd, and temperature through tc1 and tc2.

# The well's reverse bias: vddl sits 0.20 V below vdd and the well x0 = 0.12 V below vddl
variable fingers::bias_below_vdd 0.32

# Numbers of the ps2nw model card; cj and cjsw without their corner multiplier
proc fingers::card {text} {
    set card {}
    foreach line [unit::lines $text] {
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\S+)} $line] {
            dict set card [string tolower $key] [string trim $value ']
        }
    }
    foreach key {cj cjsw} {
        if {![dict exists $card $key] || ![regexp {^([-+0-9.eE]+)\*([-+0-9.eE]+)\*(\w+)$} [dict get $card $key] -> a b mult]} {
            error "the ps2nw card has no $key of the form number*number*multiplier"
        }
        dict set card $key [expr {$a * $b}]
        dict set card ${key}_mult $mult
    }
    foreach key {mj pb mjsw php cta ctp tpb tphp tref tlevc} {
        if {![dict exists $card $key] || ![string is double -strict [dict get $card $key]]} { error "the ps2nw card has no $key" }
    }
    if {[dict get $card tlevc] != 1} { error "the ps2nw card is not tlevc = 1" }
    return $card
}

# Junction capacitance in F of A um2 and P um of well at reverse bias V and temperature T,
# as ngspice's diode level 3 with tlevc = 1 gives it: {area perimeter}
proc fingers::junction {card area perimeter bias temp amult pmult} {
    set dt [expr {$temp - [dict get $card tref]}]
    set pb [expr {[dict get $card pb] - [dict get $card tpb] * $dt}]
    set php [expr {[dict get $card php] - [dict get $card tphp] * $dt}]
    set a [expr {$area * [dict get $card cj] * $amult * (1 + [dict get $card cta] * $dt)
        * pow(1 + $bias / $pb, -[dict get $card mj])}]
    set p [expr {$perimeter * [dict get $card cjsw] * $pmult * (1 + [dict get $card ctp] * $dt)
        * pow(1 + $bias / $php, -[dict get $card mjsw])}]
    return [list $a $p]
}

# Least-squares line y = a + b x through {x y ...}: {a b worst relative residual}
proc fingers::line {points} {
    set n 0
    foreach v {sx sy sxx sxy} { set $v 0.0 }
    foreach {x y} $points {
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 3} { error "a fit needs three corners or more" }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $n}]
    set worst 0.0
    foreach {x y} $points { set worst [expr {max($worst, abs($a + $b * $x - $y) / abs($y))}] }
    return [list $a $b $worst]
}

# Least-squares tc1 and tc2 of ratio(T) = 1 + tc1 (T - 27) + tc2 (T - 27)^2 through {T ratio ...}
proc fingers::temperature {points} {
    foreach v {s11 s12 s22 s1y s2y} { set $v 0.0 }
    foreach {temp ratio} $points {
        set d [expr {$temp - 27.0}]
        set y [expr {$ratio - 1}]
        set s11 [expr {$s11 + $d * $d}]
        set s12 [expr {$s12 + $d * $d * $d}]
        set s22 [expr {$s22 + $d ** 4}]
        set s1y [expr {$s1y + $d * $y}]
        set s2y [expr {$s2y + $d * $d * $y}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    return [list [expr {($s1y * $s22 - $s2y * $s12) / $det}] [expr {($s2y * $s11 - $s1y * $s12) / $det}]]
}

# The kit's corners: {corner {key amult pmult} ...}, the key being the combined library's
# sw_nw_pw_cj at that corner and the multipliers those of the ngspice library
proc fingers::corners {pdk} {
    set table {}
    foreach corner {tt ss ff fs sf} {
        set text [read_text [file join $pdk sky130A libs.tech ngspice corners $corner nonfet.spice]]
        set mults {}
        foreach kind {ajunction pjunction} {
            if {![regexp -line "sky130_fd_pr__model__parasitic__diode_ps2nw__${kind}_mult\\s*=\\s*(\\S+)" $text -> value]
                    || ![string is double -strict $value]} {
                error "the ngspice $corner corner gives no ps2nw $kind multiplier"
            }
            lappend mults $value
        }
        set text [read_text [file join $pdk sky130A libs.tech combined continuous parameters_fet_$corner.spice]]
        if {![regexp -line {^\.param\s+sw_nw_pw_cj\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}} $text -> nominal step]} {
            error "the combined $corner corner gives no sw_nw_pw_cj"
        }
        dict set table $corner [list [expr {$nominal + $step}] {*}$mults]
    }
    return $table
}

proc fingers::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Capacitor lines of the wells' junctions: wells {net {{area perimeter} ...}}
proc fingers::junctions {wells card table} {
    variable bias_below_vdd
    set keys {}
    set apoints {}
    set ppoints {}
    dict for {corner row} $table {
        lassign $row key amult pmult
        lappend apoints $key $amult
        lappend ppoints $key $pmult
    }
    lassign [line $apoints] aa ab aworst
    lassign [line $ppoints] pa pb pworst
    if {max($aworst, $pworst) > 0.01} { error "the ps2nw multipliers do not follow sw_nw_pw_cj within 1 %" }
    lassign [dict get $table tt] ktt amult pmult
    set v0 [expr {1.8 - $bias_below_vdd}]
    set lines {}
    set n 0
    dict for {net list} $wells {
        foreach well $list {
            lassign $well area perimeter
            lassign [junction $card $area $perimeter $v0 27 $amult $pmult] ca cp
            foreach part {area perimeter} c [list $ca $cp] a [list $aa $pa] b [list $ab $pb] \
                    m [list [dict get $card mj] [dict get $card mjsw]] \
                    built [list [dict get $card pb] [dict get $card php]] shift [list [dict get $card tpb] [dict get $card tphp]] {
                set pb27 [expr {$built - $shift * (27 - [dict get $card tref])}]
                set ratios {}
                for {set temp -40} {$temp <= 85} {incr temp 5} {
                    lassign [junction $card $area $perimeter $v0 $temp $amult $pmult] ta tp
                    lappend ratios $temp [expr {($part eq "area" ? $ta : $tp) / $c}]
                }
                lassign [temperature $ratios] tc1 tc2
                set scale [format {(%.6g+%.6g*sw_nw_pw_cj)/%.6g*pow((1+(vdd-%.4g)/%.6g)/(1+%.6g/%.6g),-%.6g)} \
                    $a $b [expr {$a + $b * $ktt}] $bias_below_vdd $pb27 $v0 $pb27 $m]
                lappend lines [format {Cps2nw%d %s vss %.6g scale={%s} tc1=%.6g tc2=%.6g} $n $net $c $scale $tc1 $tc2]
                incr n
            }
        }
    }
    return $lines
}

# Lines of the netlist with the n-well area term taken off each well's capacitor to vss
proc fingers::drop_area {lines wells areacap} {
    dict for {net list} $wells {
        set area 0.0
        foreach well $list { set area [expr {$area + [lindex $well 0]}] }
        set done 0
        set index 0
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            if {!$done && [regexp -nocase {^c} [lindex $fields 0]] && [lsort [lrange $fields 1 2]] eq [lsort [list $net vss]]} {
                set value [expr {[lindex $fields 3] - $areacap * $area}]
                if {$value <= 0} { error "$net holds less capacitance to vss than the area term of its wells" }
                lset lines $index [join [lreplace $fields 3 3 [format %.6g $value]]]
                set done 1
            }
            incr index
        }
        if {!$done} { error "the extraction holds no capacitor from $net to vss" }
    }
    return $lines
}

# The merged extraction with the wells' junctions in place of their area term
proc fingers::with_junctions {text geometry pdk} {
    set wells [dict get [drawn::geometry $geometry] wells]
    set card [card [read_text [file join $pdk sky130A libs.tech ngspice parasitics sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]]]
    set areacap [drawn::nwell_areacap [read_text [file join $pdk sky130A libs.tech magic sky130A.tech]]]
    set lines [drop_area [split $text \n] $wells $areacap]
    set end [lsearch -regexp $lines {(?i)^\.ends}]
    if {$end < 0} { error "the netlist has no .ends" }
    return [join [linsert $lines $end {*}[junctions $wells $card [corners $pdk]]] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "fingers.tcl"} {
    if {[llength $argv] != 3} { error "usage: tclsh tcl/fingers.tcl IN GEOMETRY OUT" }
    lassign $argv in geometry out
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set result [fingers::merge [fingers::read_text $in]]
    set result [fingers::with_junctions $result [fingers::read_text $geometry] $env(PDK_ROOT)]
    set channel [open $out w]
    puts -nonewline $channel $result
    close $channel
}
