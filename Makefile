PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff layout stimulus plots clean

sim: layout
	signoff sim signoff/padtrac.toml lock --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/padtrac_core.tcl

stimulus:
	$(PYTHON) -m padtrac.stimulus

# not part of test: the runs take about 15 minutes
plots: layout
	$(PYTHON) -m padtrac.plots

clean:
	rm -rf build
