CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparams noise p1db spread power settle zd1 stress blocker model
PYTHON ?= python3

GDS := build/gds/peggain_core.gds
MERGED := build/merged/peggain_core.spice
MODEL := build/model/peggain_lna.osdi

.PHONY: all test unit gds extracted model rules signoff plots typical crossings headroom clean

all: test

# every configuration, whole, as ci runs it
test: unit rules signoff

unit:
	$(PYTHON) -m pytest -q tests

gds: $(GDS)

$(GDS): layout/peggain_core.py
	$(PYTHON) layout/peggain_core.py $@

# magic's extraction, finger by finger, then one instance per transistor for the benches
extracted: $(MERGED)

$(MERGED): $(GDS) layout/merge_fingers.py $(wildcard netlist/*.sp)
	signoff extract signoff/peggain_core.toml peggain_core
	$(PYTHON) layout/merge_fingers.py build/extracted/peggain_core.spice $@

model: $(MODEL)

$(MODEL): model/peggain_lna.va
	mkdir -p $(dir $@)
	openvaf model/peggain_lna.va -o $@

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

signoff: $(MERGED) $(MODEL)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "pending rows:"; cat signoff/pending; exit $$status

# pictures for the documents, from the gds and the last whole sign-off run
plots: $(GDS)
	$(PYTHON) layout/plot_layout.py $(GDS) doc/images/peggain_core_layout.png --width 1000 --height 470
	$(PYTHON) -m measure.plots build/signoff/peggain/spec doc/images --source "extracted core, signoff run"

# saturation margins from the schematic's device probes, then the same drain voltages
# read from node voltages on the extracted core
HEADROOM_CORNERS := tt ss_hot ss_cold ff_cold fs_hot sf_cold_high sf_cold_bcs ff_hot_low ss_cold_high ss_hot_bcs ff_cold_wcs
headroom: $(MERGED) $(MODEL)
	@for corner in $(HEADROOM_CORNERS); do \
	    signoff sim benches/crossings.toml headroom --corner $$corner --samples 0 --schematic --out build/headroom/$$corner | grep '^headroom'; \
	    signoff sim benches/crossings.toml drain_voltages --corner $$corner --samples 0 --out build/headroom/$$corner | grep '^drain_voltages'; \
	done

# typical corner only, no mismatch; prints the table of results
typical: $(MERGED) $(MODEL)
	signoff sim signoff/peggain.toml $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

clean:
	rm -rf build

# crossings of the specification's ranges, outside ci; results go on the crossings page
CROSSINGS := sf_cold_high sf_cold_bcs ff_hot_low ss_cold_high ss_hot_bcs ff_cold_wcs
crossings: $(MERGED) $(MODEL)
	@for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml sparams noise p1db power --corner $$corner --samples 0 --out build/crossings/$$corner | grep -v '^row'; \
	done
