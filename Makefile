# REELF build and test
CELLS   := bdota tunestr bias
NETDIR  := build/netlist
XSCHEM  ?= xschem
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist response test tcltest signoff crossings clean

all: netlist response

netlist: $(CELLS:%=$(NETDIR)/%.spice)

# Every leaf netlist depends on every schematic, since a cell can pull in any subcell
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(NETDIR) $${HOME:-/tmp}/.xschem
	$(XSCHEM) $(XSCHEM_FLAGS) -o $(NETDIR) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or empty" >&2; rm -f $@; exit 1; }

# Typical response of both ranges at the default code, and its plot
response: netlist
	tclsh tcl/response.tcl

# Crossings of the ranges, outside CI: two at a time, then the record in doc/crossings.md
CROSSINGS = $(shell tclsh tcl/crossings.tcl names)
crossings: netlist
	tclsh tcl/crossings.tcl prepare
	$(MAKE) -j2 $(CROSSINGS:%=crossing-%)
	tclsh tcl/crossings.tcl report

crossing-%:
	tclsh tcl/crossings.tcl run $*

tcltest:
	tclsh tests/all.tcl

# Every configuration in signoff/, whole; the last line of each is the verdict
signoff: netlist
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: tcltest signoff

clean:
	rm -rf build
