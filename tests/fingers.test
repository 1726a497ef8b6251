package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl fingers.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

proc param {line key} {
    foreach field [lrange $line 6 end] {
        if {[regexp "^$key=(\\S+)$" $field -> value]} { return $value }
    }
    return ""
}

test fingers-1 {three fingers become one device with the summed width and nf 3} -body {
    set line [device [fingers::merge [case fingers_three.spice]] X0]
    list [lrange $line 0 5] [param $line w] [param $line l] [param $line nf]
} -result {{X0 d g s b sky130_fd_pr__pfet_01v8} 15 0.5 3}

test fingers-2 {a turned finger adds its source area to the drain} -body {
    set line [device [fingers::merge [case fingers_three.spice]] X0]
    list [param $line ad] [param $line as] [param $line pd] [param $line ps]
} -result {4.35 2.1 31.74 15.87}

test fingers-3 {another length or another net stays its own device} -body {
    set text [fingers::merge [case fingers_three.spice]]
    list [param [device $text X5] nf] [lrange [device $text X3] 0 5] [device $text X1] [device $text X4]
} -result {1 {X3 s g 0 0 sky130_fd_pr__nfet_01v8} {} {}}

test fingers-4 {the nfet pair merges although its drain and source are turned} -body {
    set line [device [fingers::merge [case fingers_three.spice]] X3]
    list [param $line w] [param $line nf]
} -result {4 2}

test fingers-5 {capacitors and the subcircuit lines are kept} -body {
    set text [fingers::merge [case fingers_three.spice]]
    list [device $text Cw0] [device $text Cw1] [llength [regexp -all -inline -line {^\.} $text]]
} -result {{Cw0 d 0 1.5e-15} {Cw1 g s 2e-16} 2}

test fingers-6 {a width that is not a number fails} -body {
    fingers::merge "X0 d g s b sky130_fd_pr__pfet_01v8 w=5u l=0.5"
} -returnCodes error -match glob -result {*w is '5u'*}

test fingers-16 {a junction perimeter written with a k suffix reads as a number} -body {
    set text "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=115.768 ps=1.09184k w=4 l=3.5\n"
    append text "X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=3.5"
    set line [device [fingers::merge $text] X0]
    list [param $line w] [param $line ps] [param $line nf]
} -result {8 1096.13 2}

test fingers-7 {a netlist with no MOSFET fails} -body {
    fingers::merge "Cw0 a b 1e-15"
} -returnCodes error -result {the netlist holds no MOSFET}

test fingers-8 {fingers that disagree on another parameter fail} -body {
    fingers::merge "X0 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.5 sa=0\nX1 d g s b sky130_fd_pr__pfet_01v8 w=5 l=0.5 sa=1"
} -returnCodes error -match glob -result {*sa=1 differs*}


# Well junctions

set pdk $env(PDK_ROOT)
set card [fingers::card [fingers::read_text [file join $pdk sky130A libs.tech ngspice parasitics \
    sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]]]

test fingers-9 {at the card's own temperature and no bias the junction is cj A + cjsw P} -body {
    lassign [fingers::junction $card 10 20 0 [dict get $card tref] 2 3] area perimeter
    list [format %.4g $area] [format %.4g $perimeter]
} -result {1.831e-15 3.493e-14}

# AC capacitance of a one-port in ngspice, in F
proc capacitance {name deck} {
    set dir [file join [tcltest::temporaryDirectory] $name]
    file mkdir $dir
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "* $name\n$deck\n.control\nac lin 1 1meg 1meg\nlet c = imag(-i(Vport)) / (2 * 3.14159265358979 * 1e6)\nprint c\n.endc\n.end"
    close $channel
    set log [exec ngspice -b $path 2>@1]
    file delete -force $dir
    if {![regexp -line {^c = (\S+)} $log -> value]} { error "no capacitance from $name: $log" }
    return $value
}

test fingers-10 {the junction capacitors match the kit's ps2nw diode at each corner within 1 %} -body {
    set geometry "well wellp 37.2 25.2\nfinger sky130_fd_pr__nfet_01v8 1 1 a b c vss 1 1\ntwin wellp welln"
    set lines [fingers::junctions [dict get [drawn::geometry $geometry] wells] $card [fingers::corners $pdk]]
    set errors {}
    foreach {corner vdd temp} {tt 1.8 27 ss 1.62 -40 ff 1.98 85} {
        set nonfet [fingers::read_text [file join $pdk sky130A libs.tech ngspice corners $corner nonfet.spice]]
        set mults {}
        foreach kind {ajunction pjunction} {
            regexp -line "(sky130_fd_pr__model__parasitic__diode_ps2nw__${kind}_mult)\\s*=\\s*(\\S+)" $nonfet -> name value
            lappend mults ".param $name = $value"
        }
        set diode [capacitance diode_$corner [join [list {*}$mults \
            ".include [file join $pdk sky130A libs.tech ngspice parasitics sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]" \
            "Vport w 0 dc [expr {$vdd - 0.32}] ac 1" \
            "D1 0 w sky130_fd_pr__model__parasitic__diode_ps2nw area=37.2 pj=25.2" ".temp $temp"] \n]]
        set ours [capacitance ours_$corner [join [list \
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
            ".include [file join $pdk sky130A libs.tech combined continuous parameters_fet_$corner.spice]" \
            ".param vdd=$vdd" ".subckt well wellp vss" {*}$lines ".ends" \
            "Vport w 0 dc 0 ac 1" "X1 w 0 well" ".temp $temp"] \n]]
        lappend errors [expr {abs($ours / $diode - 1) < 0.01}]
    }
    set errors
} -result {1 1 1}

test fingers-11 {a corner whose multiplier leaves the fit fails} -body {
    set table [fingers::corners $pdk]
    dict set table ss [lreplace [dict get $table ss] 2 2 1.5]
    fingers::junctions {wellp {{37 25}}} $card $table
} -returnCodes error -result {the ps2nw multipliers do not follow sw_nw_pw_cj within 1 %}

test fingers-12 {the area term comes off the well's capacitor to vss, each well counted} -body {
    fingers::drop_area {{X0 a b} {Cw0 vss wellp 2e-14} {Cw1 wellp x 1e-15}} {wellp {{40 25} {30 20}}} 1.2e-16
} -result {{X0 a b} {Cw0 vss wellp 1.16e-14} {Cw1 wellp x 1e-15}}

test fingers-13 {a well with no capacitor to vss fails} -body {
    fingers::drop_area {{Cw1 wellp x 1e-15}} {wellp {{40 25}}} 1.2e-16
} -returnCodes error -result {the extraction holds no capacitor from wellp to vss}

test fingers-14 {a well holding less than its area term fails} -body {
    fingers::drop_area {{Cw0 wellp vss 1e-15}} {wellp {{40 25}}} 1.2e-16
} -returnCodes error -result {wellp holds less capacitance to vss than the area term of its wells}

test fingers-15 {a card without its corner multiplier fails} -body {
    fingers::card ".model d d level=3 cj=9e-17 cjsw=5.8e-16 mj=0.45"
} -returnCodes error -result {the ps2nw card has no cj of the form number*number*multiplier}

cleanupTests
