# Runs every *.test file here; exits non-zero on any failure
package require tcltest 2.5
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
exit [tcltest::runAllTests]
