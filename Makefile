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

# LAYOUT
# Magic draws into an empty folder, so no old .mag is ever read back.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/heilo_core.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/layout/heilo_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/heilo_core.gds build/layout/heilo_core.png

clean:
	rm -rf build

.PHONY: all netlist test sim layout layout-png clean
