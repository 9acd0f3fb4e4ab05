PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff layout stimulus plots clean records linearity spur model-parameters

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

# long records from the model, written into doc/
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RECORDS := build/records
SIMS := build/signoff/padtrac.sim
GDS := build/gds/padtrac_core.gds

VOUTS := 0.45 0.8 1.15
PARAMETERS := $(CORNERS:%=$(RECORDS)/parameters/%.json)
MISMATCH_SAMPLES := $(foreach corner,$(CORNERS),$(VOUTS:%=$(RECORDS)/mismatch_$(corner)_%))
SAMPLES := $(MISMATCH_SAMPLES) $(RECORDS)/overlap_tt $(CORNERS:%=$(RECORDS)/leakage_%)

records: linearity spur

linearity: $(PARAMETERS)
	$(PYTHON) -m padtrac.records linearity $(RECORDS)/parameters

spur: $(PARAMETERS) $(SAMPLES)
	$(PYTHON) -m padtrac.records spur $(RECORDS)/parameters $(RECORDS)

# the block runs behind the records, kept until make clean or make model-parameters
model-parameters:
	rm -rf $(RECORDS)/parameters
	$(MAKE) $(PARAMETERS)

$(PARAMETERS) &: $(GDS)
	mkdir -p $(RECORDS)/parameters
	signoff sim signoff/padtrac.toml model
	for corner in $(CORNERS); do \
	    cp $(SIMS).model/spec/model/$$corner/parameters.json $(RECORDS)/parameters/$$corner.json || exit 1; \
	done

# signoff samples the overlap bench at tt alone, as its rows name no samples
$(SAMPLES) &: $(GDS)
	mkdir -p $(RECORDS)
	signoff sim signoff/padtrac.toml mismatch --samples 30
	for corner in $(CORNERS); do for vout in $(VOUTS); do \
	    rm -rf $(RECORDS)/mismatch_$${corner}_$$vout; mkdir -p $(RECORDS)/mismatch_$${corner}_$$vout; \
	    cp -r $(SIMS).mismatch/spec/mismatch/$${corner}_vout_$${vout}_sample_* $(RECORDS)/mismatch_$${corner}_$$vout || exit 1; \
	done; done
	signoff sim signoff/padtrac.toml overlap --corner tt --samples 30
	rm -rf $(RECORDS)/overlap_tt; mkdir -p $(RECORDS)/overlap_tt
	cp -r $(SIMS).overlap/spec/overlap/tt_sample_* $(RECORDS)/overlap_tt
	signoff sim signoff/padtrac.toml leakage
	for corner in $(CORNERS); do \
	    rm -rf $(RECORDS)/leakage_$$corner; mkdir -p $(RECORDS)/leakage_$$corner; \
	    cp -r $(SIMS).leakage/spec/leakage/$${corner}_* $(RECORDS)/leakage_$$corner || exit 1; \
	done

$(GDS):
	$(MAKE) layout

stimulus:
	$(PYTHON) -m padtrac.stimulus

# not part of test: the runs take about 15 minutes
plots: layout
	$(PYTHON) -m padtrac.plots

clean:
	rm -rf build
