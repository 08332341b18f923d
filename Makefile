CONFIG := signoff/heilo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := range thd noise settle offset thd_mm gain iq stab cmloops start gmdc nodes pump
TABLE := build/table/spec/table.md
BENCH ?= range
CORNER ?= tt

# TYPICAL TABLE
# signoff sim exits 1 for a missed row and for a bench that gave no figures alike. A missed
# row is shown in the table and does not fail make; a row "not measured" means its bench
# crashed or printed nothing, and fails it.
all: netlist layout
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/table || status=$$?; \
	if [ ! -f $(TABLE) ]; then echo "make: signoff sim wrote no table (exit $$status)"; exit 1; fi; \
	echo; cat $(TABLE); echo; \
	if grep -q '| not measured' $(TABLE); then \
		echo "make: a bench failed to run; its rows read 'not measured'"; exit 1; fi; \
	if [ $$status -eq 1 ] && grep '| missed' $(TABLE) | grep -vq '(stretch)'; then \
		echo "make: every bench ran; the rows marked missed are not met at tt"; exit 0; fi; \
	if [ $$status -ne 0 ]; then echo "make: signoff sim failed (exit $$status)"; exit 1; fi; \
	echo "make: every bench ran and every binding row is met at tt"

netlist:
	tclsh tcl/netlist.tcl

# SIGN-OFF
test: netlist layout
	tclsh tests/all.tcl
	@if [ -z "$(CONFIGS)" ]; then echo "make: no configuration in signoff/"; exit 1; fi; \
	failed=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || failed=1; \
	done; \
	exit $$failed

sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

budget: netlist layout
	tclsh tcl/budget_report.tcl

# OUTSIDE CI
# Each writes its document under doc/ and fails where a bench gave no figures.
convergence: netlist layout
	CONVERGENCE_OPTIONS="$(CONVERGENCE_OPTIONS)" tclsh tcl/convergence.tcl

records: netlist layout
	tclsh tcl/records.tcl

crossings: netlist layout
	CROSSINGS="$(CROSSINGS)" CROSSING_BENCHES="$(CROSSING_BENCHES)" JOBS="$(JOBS)" CROSSINGS_REUSE="$(CROSSINGS_REUSE)" tclsh tcl/crossings.tcl

# The datasheet's curves, drawn into doc/ from runs at tt under build/plots_BENCH and from the
# model's records in build/records when they are there.
plots: netlist layout
	@command -v gnuplot >/dev/null || { \
		as_root=""; [ "$$(id -u)" = 0 ] || as_root=sudo; \
		$$as_root apt-get install -y --no-install-recommends gnuplot-nox >/dev/null 2>&1 || { \
			$$as_root apt-get update -qq && $$as_root apt-get install -y --no-install-recommends gnuplot-nox >/dev/null; }; }
	PLOTS="$(PLOTS)" JOBS="$(JOBS)" PLOTS_REUSE="$(PLOTS_REUSE)" RECORDS="$(RECORDS)" tclsh tcl/plots.tcl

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

# The picture is committed with the datasheet, made from the layout of the same commit.
layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/heilo_core.gds doc/heilo_core.png

clean:
	rm -rf build

.PHONY: all netlist test sim budget convergence records crossings plots layout layout-png clean
