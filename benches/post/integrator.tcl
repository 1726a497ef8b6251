# integrator: the worst phase error (lag positive) and the least DC gain over codes and ranges
source [file join [file dirname [info script]] common.tcl]

set points [dict create]
foreach line [split [post::text run.log] \n] {
    if {![regexp {^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> range code gain lag]} continue
    foreach value [list $gain $lag] {
        if {![string is double -strict $value]} { error "range $range code $code: garbled '$value'" }
    }
    dict set points $range,$code [list $gain $lag]
}
set gains {}
set lags {}
foreach range {0 1} {
    foreach code {0 16 31} {
        if {![dict exists $points $range,$code]} { error "no point for range $range, code $code" }
        lassign [dict get $points $range,$code] gain lag
        lappend gains $gain
        lappend lags $lag
    }
}
post::figure dcgain_min_db [tcl::mathfunc::min {*}$gains]
post::figure phase_err_max_deg [tcl::mathfunc::max {*}$lags]
post::figure phase_err_min_deg [tcl::mathfunc::min {*}$lags]
post::elapsed
