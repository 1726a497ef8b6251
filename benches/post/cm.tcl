# cm: worst output common-mode error over both ranges and all 32 codes
source [file join [file dirname [info script]] common.tcl]

set points [dict create]
foreach line [split [post::text run.log] \n] {
    if {![regexp {^cm_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> range code dev]} continue
    if {![string is double -strict $dev]} { error "range $range code $code: garbled value '$dev'" }
    dict set points $range,$code $dev
}
set worst 0.0
set where ""
foreach range {0 1} {
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $points $range,$code]} { error "no operating point for range $range, code $code" }
        set dev [dict get $points $range,$code]
        if {abs($dev) >= abs($worst)} {
            set worst $dev
            set where "$range $code"
        }
    }
}
post::figure dev_max_mv [expr {abs($worst)}]
post::figure dev_signed_mv $worst
post::figure dev_range [lindex $where 0]
post::figure dev_code [lindex $where 1]
post::elapsed
