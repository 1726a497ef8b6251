# Trim register to sky130_fd_sc_hd cells: yosys -c rtl/synth.tcl (writes build/netlist/reelf_trim.json and .v)
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set out build/netlist
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/reelf_trim.sv
yosys synth -flatten -top reelf_trim
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys rename -enumerate

# tcl/cellnet.tcl refuses a constant on a pin, so a design that needs one must map it to tie
# cells (hilomap) first. This one has none. check stops on an undriven or doubly driven net.
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr $out/reelf_trim.v
yosys select reelf_trim
yosys write_json -selected $out/reelf_trim.json
