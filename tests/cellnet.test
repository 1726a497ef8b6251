package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl cellnet.tcl]

proc case {name} { cellnet::read_file [file join $::here cases $name] }

proc kit {} { cellnet::subckts [case cellnet_kit.spice] }

proc pair {{changes {}}} { string map $changes [case cellnet_pair.json] }

test cellnet-1 {the kit's pin order, continuation lines joined} -body {
    kit
} -result {kit_inv {A VGND VNB VPB VPWR Y} kit_dff {CLK D RESET_B VGND VNB VPB VPWR Q}}

test cellnet-2 {two cells by pin name in the kit's order, buses bit by bit from the top} -body {
    cellnet::write [pair] pair [kit]
} -result {* pair in standard cells, written by tcl/cellnet.tcl from the Yosys JSON netlist
.subckt pair a1 a0 clk rst_n q vdd vss
x0 a0 vss vss vdd vdd n2 kit_inv
x1 clk n2 rst_n vss vss vdd vdd q kit_dff
.ends pair
}

test cellnet-3 {the kit's own flip-flop takes its rails between RESET_B and Q} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [cellnet::write [pair {kit_dff sky130_fd_sc_hd__dfrtp_1 kit_inv sky130_fd_sc_hd__inv_1}] pair \
        [cellnet::subckts [cellnet::read_file $path]]]
    lrange [split $text \n] 2 3
} -result {{x0 a0 vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1} {x1 clk n2 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1}}

test cellnet-4 {a pin left out of the netlist fails} -body {
    cellnet::write [pair {{, "RESET_B": [5]} {}}] pair [kit]
} -returnCodes error -result {cell _1_: kit_dff has 8 pins and the netlist connects 3 and the four rails (unconnected: RESET_B, not in the kit: none)}

test cellnet-5 {a pin the kit's cell does not have fails} -body {
    cellnet::write [pair {{"A": [2]} {"A": [2], "B": [3]}}] pair [kit]
} -returnCodes error -result {cell _0_: kit_inv has 6 pins and the netlist connects 3 and the four rails (unconnected: none, not in the kit: B)}

test cellnet-6 {a pin swapped for another of the same count fails as unconnected} -body {
    cellnet::write [pair {{"A": [2]} {"B": [2]}}] pair [kit]
} -returnCodes error -result {cell _0_: pin A of kit_inv is unconnected}

test cellnet-7 {a cell that the kit lacks fails} -body {
    cellnet::write [pair {{"type": "kit_inv"} {"type": "kit_nand2"}}] pair [kit]
} -returnCodes error -result {cell _0_: the kit has no kit_nand2}

test cellnet-8 {a constant on a pin fails} -body {
    cellnet::write [pair {{"A": [2]} {"A": ["1"]}}] pair [kit]
} -returnCodes error -result {cell _0_: pin A is tied to '1', not a net}

test cellnet-9 {a rail connected in the netlist fails} -body {
    cellnet::write [pair {{"A": [2]} {"A": [2], "VPWR": [4]}}] pair [kit]
} -returnCodes error -result {cell _0_: VPWR is connected in the netlist, but the rails come from vdd and vss}

test cellnet-10 {a module that the JSON lacks fails} -body {
    cellnet::write [pair] reelf_trim [kit]
} -returnCodes error -result {the JSON netlist has no module reelf_trim}

test cellnet-11 {a kit with no subcircuit fails} -body {
    cellnet::subckts "* nothing here\n"
} -returnCodes error -result {the kit netlist holds no .subckt}

test cellnet-12 {an undriven bit on a pin fails} -body {
    cellnet::write [pair {{"D": [6]} {"D": ["x"]}}] pair [kit]
} -returnCodes error -result {cell _1_: pin D is tied to 'x', not a net}

cleanupTests
