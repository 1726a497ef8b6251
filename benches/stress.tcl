# stress: systematic offsets of the drawn unit from the kit's diffusion-stress terms. The
# extraction is simulated twice on the well bench's fixture, as Magic wrote it (no sa or sb)
# and with every finger's drawn sa and sb; the differences are the drawn offsets in mV.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]
source [file join $root tcl drawn.tcl]

set dir [bench::dir]
set header [bench::env SIGNOFF_HEADER]
set netlist [bench::read_file [bench::env SIGNOFF_NETLIST]]
set geometry [drawn::geometry [bench::read_file [file join $root build layout bdota.geometry]]]
bench::write_file [file join $dir plain.spice] $netlist
bench::write_file [file join $dir stressed.spice] [drawn::with_stress $netlist [dict get $geometry fingers]]

# the well bench's circuit, without its title and control
set fixture {}
set inside 0
foreach line [lrange [split [bench::read_file [file join $root benches unit_well.sp]] \n] 1 end] {
    if {[regexp -nocase {^\.control} $line]} { set inside 1 }
    if {!$inside && ![regexp -nocase {^\.end\s*$} $line]} { lappend fixture $line }
    if {[regexp -nocase {^\.endc} $line]} { set inside 0 }
}
if {![llength [lsearch -all -regexp $fixture {bdota\s*$}]]} { error "benches/unit_well.sp holds no bdota" }

# the fixture's bias references settle first, as in the well bench
set control {
.control
op
let vcn_ds = @m.xmibreg.msky130_fd_pr__nfet_01v8[vdsat] + 0.08
let vcp_sd = @m.xmvbp.msky130_fd_pr__pfet_01v8[vdsat] + 0.08
let vcps = v(vdd) - vcp_sd
alter Vvcns dc = $&vcn_ds
alter Vvcps dc = $&vcps
destroy all
op
let vsd_p = 1000 * (v(vddl) - v(x1.xp))
let vsd_n = 1000 * (v(vddl) - v(x1.xn))
let ocm = 1000 * (v(outp) + v(outn)) / 2
let well_p = 1000 * v(x1.wellp)
let well_n = 1000 * v(x1.welln)
echo "vsd_p = $&vsd_p"
echo "vsd_n = $&vsd_n"
echo "ocm = $&ocm"
echo "well_p = $&well_p"
echo "well_n = $&well_n"
.endc
}
bench::write_file [file join $dir .spiceinit] [join {
    "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
} \n]\n
foreach name {plain stressed} {
    bench::write_file [file join $dir $name.sp] \
        "* bdota drawn stress, $name\n.include $header\n.include [file join $dir $name.spice]\n[join $fixture \n]\n$control\n.end\n"
}
lassign [bench::run_together {plain stressed}] plain stressed

foreach key {vsd_p vsd_n ocm well_p well_n} {
    set shift($key) [expr {[bench::echoed $stressed $key] - [bench::echoed $plain $key]}]
    puts "$key: [format %+.4f $shift($key)] mV with the drawn sa and sb"
}

# each regulate amplifier's offset moves its half's VSD, the CMFB amplifier's the output
# common mode, and a difference between the halves the wells apart
bench::figure stress_offset_mv [expr {abs($shift(vsd_p))}]
bench::figure stress_offset_mv [expr {abs($shift(vsd_n))}]
bench::figure stress_offset_mv [expr {abs($shift(ocm))}]
bench::figure stress_offset_mv [expr {abs($shift(well_p) - $shift(well_n))}]
bench::figure stress_well_shift_mv [expr {($shift(well_p) + $shift(well_n)) / 2.0}]
