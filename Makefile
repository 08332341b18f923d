BENCH ?= range
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist
	tclsh tcl/table.tcl signoff/heilo.toml

netlist:
	tclsh tcl/netlist.tcl

test: netlist
	tclsh tests/all.tcl
	tclsh tcl/signoff_all.tcl $(CONFIGS)

sim: netlist
	signoff sim signoff/heilo.toml $(BENCH) --corner $(CORNER)

budget: netlist
	tclsh tcl/budget_report.tcl

clean:
	rm -rf build

.PHONY: all netlist test sim budget clean
