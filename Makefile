# REELF build and test
CELLS   := bdota tunestr bias
NETDIR  := build/netlist
XSCHEM  ?= xschem
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_RUNS := $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)

.PHONY: all netlist register layout layout-png extracted response test tcltest signoff crossings clean
.PHONY: $(SIGNOFF_RUNS)

all: netlist response

netlist: $(CELLS:%=$(NETDIR)/%.spice)

# Every leaf netlist depends on every schematic, since a cell can pull in any subcell
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(NETDIR) $${HOME:-/tmp}/.xschem
	$(XSCHEM) $(XSCHEM_FLAGS) -o $(NETDIR) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or empty" >&2; rm -f $@; exit 1; }

# Trim register in the kit's standard cells, as transistors for the start-up bench
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

register: $(NETDIR)/reelf_trim.spice

$(NETDIR)/reelf_trim.json: rtl/reelf_trim.sv rtl/synth.tcl
	@mkdir -p $(NETDIR)
	yosys -q -l $(NETDIR)/reelf_trim.yosys.log -c rtl/synth.tcl

$(NETDIR)/reelf_trim.spice: $(NETDIR)/reelf_trim.json tcl/cellnet.tcl $(KIT_CELLS)
	tclsh tcl/cellnet.tcl $< reelf_trim $(KIT_CELLS) $@

# bdota drawn by the kit's device procedures in Magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/bdota.gds

build/layout/bdota.gds: layout/bdota.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/bdota.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^bdota: ' build/layout/magic.log || { tail -20 build/layout/magic.log >&2; rm -f $@; exit 1; }
	@test -s build/layout/bdota.geometry || { echo "the layout wrote no geometry file" >&2; rm -f $@; exit 1; }

# The filter simulates bdota's extraction with its fingers merged, one device for each
# device of the schematic, since the per-finger netlist takes three times as long; the merge
# also puts each MB well's whole junction in, from the layout's geometry file
extracted: build/extracted/bdota_merged.spice

build/extracted/bdota_merged.spice: build/layout/bdota.gds $(NETDIR)/bdota.spice tcl/fingers.tcl tcl/drawn.tcl
	signoff extract signoff/bdota.toml bdota
	tclsh tcl/fingers.tcl build/extracted/bdota.spice build/layout/bdota.geometry $@

layout-png: doc/bdota_layout.png

doc/bdota_layout.png: build/layout/bdota.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd out=$@

# Typical response of both ranges at the default code, and its plot
response: netlist
	tclsh tcl/response.tcl

# Crossings of the ranges, outside CI: two at a time, then the record in doc/crossings.md
CROSSINGS = $(shell tclsh tcl/crossings.tcl names)
crossings: netlist extracted
	tclsh tcl/crossings.tcl prepare
	$(MAKE) -j2 $(CROSSINGS:%=crossing-%)
	tclsh tcl/crossings.tcl report

crossing-%:
	tclsh tcl/crossings.tcl run $*

# The model's default parameters: the model bench's typical file, committed as model/reelf_tt.params
model-params: netlist extracted
	signoff sim signoff/reelf.toml model --corner tt --samples 0 --out build/signoff/model-params
	cp build/signoff/model-params/spec/model/tt/reelf_tt.params model/reelf_tt.params

# Long records on the model, outside CI: the trim curve at the three corners, then at the
# crossings, each into doc/model_records.md with its failures
RECORD_CORNERS = $(shell tclsh tcl/records.tcl corners)
RECORD_CROSSINGS = $(shell tclsh tcl/records.tcl crossings)
model-records: netlist extracted
	$(MAKE) -j3 $(RECORD_CORNERS:%=record-%)
	tclsh tcl/records.tcl report

model-crossings: netlist extracted
	tclsh tcl/crossings.tcl prepare
	$(MAKE) -j2 $(RECORD_CROSSINGS:%=record-%)
	tclsh tcl/records.tcl report

record-%:
	tclsh tcl/records.tcl params $*
	tclsh tcl/records.tcl curve $*

# The datasheet's table and plots from a finished sign-off run and the model records
DATASHEET_RUN ?= build/signoff/reelf
DATASHEET_RUN_NAME ?= make signoff in this tree
datasheet:
	tclsh tcl/datasheet.tcl $(DATASHEET_RUN) "$(DATASHEET_RUN_NAME)"

tcltest:
	tclsh tests/all.tcl

# Every configuration in signoff/, whole and side by side, each one's output kept together;
# the last line of each is the verdict
signoff: netlist extracted register
	$(MAKE) -k -j$(words $(SIGNOFF_CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

test: tcltest signoff

clean:
	rm -rf build
