# Measurements of the drawn bdota from its extraction and from the geometry file that
# layout/bdota.tcl writes beside the GDS
package provide reelf::drawn 1.0

namespace eval drawn {}

# The geometry file: wells {net {{area perimeter} ...}}, fingers {{model w l d g s b sa sb} ...},
# twins {{a b} ...} and the global lines, which run through the tile
proc drawn::geometry {text} {
    set wells [dict create]
    set fingers {}
    set twins {}
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string match #* [lindex $fields 0]]} continue
        switch [lindex $fields 0] {
            well {
                lassign $fields - net area perimeter
                if {[llength $fields] != 4 || ![string is double -strict $area] || ![string is double -strict $perimeter]
                        || $area <= 0 || $perimeter <= 0} {
                    error "geometry line $n: cannot read '$line'"
                }
                dict lappend wells $net [list $area $perimeter]
            }
            finger {
                if {[llength $fields] != 10} { error "geometry line $n: cannot read '$line'" }
                foreach value [concat [lrange $fields 2 3] [lrange $fields 8 9]] {
                    if {![string is double -strict $value] || $value < 0} { error "geometry line $n: '$value' is no size" }
                }
                lappend fingers [lrange $fields 1 end]
            }
            twin {
                if {[llength $fields] != 3} { error "geometry line $n: cannot read '$line'" }
                lappend twins [lrange $fields 1 2]
            }
            line {
                if {[llength $fields] != 2} { error "geometry line $n: cannot read '$line'" }
                lappend lines [lindex $fields 1]
            }
            default { error "geometry line $n: unknown record '[lindex $fields 0]'" }
        }
    }
    if {![dict size $wells] || ![llength $fingers] || ![llength $twins]} {
        error "the geometry file lacks wells, fingers or twins"
    }
    return [dict create wells $wells fingers $fingers twins $twins lines $lines]
}

# Capacitors of a netlist: {pairs {{a b} farads ...} totals {net farads ...}}, each pair
# summed and each net's total over all its capacitors
proc drawn::capacitors {text} {
    set pairs [dict create]
    set totals [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $fields 0]]} continue
        lassign $fields name a b value
        if {[llength $fields] < 4 || ![string is double -strict $value]} { error "cannot read the capacitor '$line'" }
        if {$a eq $b} continue
        foreach net [list $a $b] {
            if {![dict exists $totals $net]} { dict set totals $net 0.0 }
        }
        dict set totals $a [expr {[dict get $totals $a] + $value}]
        dict set totals $b [expr {[dict get $totals $b] + $value}]
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $value}]
    }
    if {![dict size $totals]} { error "the netlist holds no capacitor" }
    return [dict create pairs $pairs totals $totals]
}

# Wiring of each well node in fF: all its extracted capacitance less the n-well area term
# that Magic adds (areacap in F/um2), since the finger merge puts the whole junction in its place
proc drawn::well_wiring {caps wells areacap} {
    set result {}
    dict for {net list} $wells {
        if {![dict exists $caps totals $net]} { error "the extraction holds no capacitor on $net" }
        set area 0.0
        foreach well $list { set area [expr {$area + [lindex $well 0]}] }
        set wiring [expr {[dict get $caps totals $net] - $areacap * $area}]
        if {$wiring < 0} { error "$net holds less than the area term of its wells" }
        lappend result $net [expr {$wiring * 1e15}]
    }
    return $result
}

# Twin nets: the worst difference of total capacitance between twins, in % of the larger, and
# the worst difference between a net's capacitance to another net and its twin's to that
# net's twin, in % of the larger total. Couplings to the quiet nets (the supplies and bias
# lines, which are AC grounds) count in the totals only. Both as {value where}.
proc drawn::twins {caps twins {quiet {}}} {
    set totals [dict get $caps totals]
    set pairs [dict get $caps pairs]
    set mirror {}
    foreach pair $twins {
        lassign $pair a b
        dict set mirror $a $b
        dict set mirror $b $a
    }
    set worst_total {0.0 ""}
    set worst_coupling {0.0 ""}
    set found 0
    foreach pair $twins {
        lassign $pair a b
        if {![dict exists $totals $a] && ![dict exists $totals $b]} continue
        incr found
        set ta [expr {[dict exists $totals $a] ? [dict get $totals $a] : 0.0}]
        set tb [expr {[dict exists $totals $b] ? [dict get $totals $b] : 0.0}]
        set larger [expr {max($ta, $tb)}]
        set pct [expr {100.0 * abs($ta - $tb) / $larger}]
        if {$pct > [lindex $worst_total 0]} { set worst_total [list $pct "$a $b"] }
        dict for {key value} $pairs {
            if {$a ni $key} continue
            set other [lindex $key [expr {[lindex $key 0] eq $a}]]
            if {$other in $quiet} continue
            set image [expr {[dict exists $mirror $other] ? [dict get $mirror $other] : $other}]
            set twin_key [lsort [list $b $image]]
            set twin_value [expr {[dict exists $pairs $twin_key] ? [dict get $pairs $twin_key] : 0.0}]
            set pct [expr {100.0 * abs($value - $twin_value) / $larger}]
            if {$pct > [lindex $worst_coupling 0]} { set worst_coupling [list $pct "$a-$other $b-$image"] }
        }
        dict for {key value} $pairs {
            if {$b ni $key} continue
            set other [lindex $key [expr {[lindex $key 0] eq $b}]]
            if {$other in $quiet} continue
            set image [expr {[dict exists $mirror $other] ? [dict get $mirror $other] : $other}]
            if {[dict exists $pairs [lsort [list $a $image]]]} continue
            set pct [expr {100.0 * $value / $larger}]
            if {$pct > [lindex $worst_coupling 0]} { set worst_coupling [list $pct "$b-$other $a-$image"] }
        }
    }
    if {!$found} { error "no twin net is in the extraction" }
    return [list $worst_total $worst_coupling]
}

# The extraction with each finger's drawn sa and sb. Fingers are matched by model, size, gate,
# body and the pair of drain and source; fingers that match alike are in parallel, so any of
# them may take any of the drawn places. Every finger of both lists must find its partner.
proc drawn::with_stress {text fingers} {
    set places [dict create]
    foreach finger $fingers {
        lassign $finger model w l d g s b sa sb
        set key [list [string tolower $model] [format %.4f $w] [format %.4f $l] $g $b [lsort [list $d $s]]]
        dict lappend places $key [list $sa $sb]
    }
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]] || ![regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            lappend lines $line
            continue
        }
        lassign $fields name d g s b model
        set w ""
        set l ""
        foreach field [lrange $fields 6 end] {
            regexp -nocase {^w=(\S+)$} $field -> w
            regexp -nocase {^l=(\S+)$} $field -> l
            if {[regexp -nocase {^s[ab]=} $field]} { error "$name already has stress terms" }
        }
        if {![string is double -strict $w] || ![string is double -strict $l]} { error "$name: cannot read its size" }
        set key [list [string tolower $model] [format %.4f $w] [format %.4f $l] $g $b [lsort [list $d $s]]]
        if {![dict exists $places $key] || ![llength [dict get $places $key]]} {
            error "$name ($model $d $g $s $b w=$w l=$l) has no drawn finger"
        }
        set list [dict get $places $key]
        lassign [lindex $list 0] sa sb
        dict set places $key [lrange $list 1 end]
        lappend lines "$line sa=$sa sb=$sb"
    }
    dict for {key list} $places {
        if {[llength $list]} { error "[llength $list] drawn fingers of $key are not in the extraction" }
    }
    return [join $lines \n]
}

# Magic's n-well area capacitance in F/um2, from the first extraction style of its tech file
proc drawn::nwell_areacap {text} {
    if {![regexp -line {^\s*defaultareacap\s+nwell\s+well\s.*$} $text line]} {
        error "the tech file gives no n-well area capacitance"
    }
    set value [lindex $line end]
    if {![string is double -strict $value] || $value <= 0} { error "cannot read '$line'" }
    return [expr {$value * 1e-18}]
}
