# func: rejection of the 4 MHz tone against the 100 kHz tone
source [file join [file dirname [info script]] common.tcl]

lassign [post::waveform func_out.txt] dt samples
set pass [measure::amplitude $samples $dt 100e3]
set stop [measure::amplitude $samples $dt 4e6]
if {$pass < 1e-3} { error "the 100 kHz tone is missing from the output ($pass V)" }
if {$stop <= 0} { error "the 4 MHz tone's amplitude is zero, so the record is not a simulation" }
post::figure reject_db [expr {20.0 * log10($pass / $stop)}]
post::elapsed
