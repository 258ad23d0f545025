CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparams noise p1db spread power settle zd1 stress blocker mid_gain logic_levels settle_mid standby model model_card
PYTHON ?= python3

CORE_GDS := build/gds/peggain_core.gds
CORE_MERGED := build/merged/peggain_core.spice
GDS := $(CORE_GDS) build/gds/tuned_load.gds
LEFS := build/lef/peggain_core.lef build/lef/tuned_load.lef
MERGED := $(CORE_MERGED) build/merged/tuned_load.spice
MODEL := build/model/peggain_lna.osdi
REQUIREMENTS := build/requirements.stamp

.PHONY: all test unit views gds lef extracted model cards rules signoff plots typical crossings headroom residue ratings clean

all: test

# every configuration, whole, as ci runs it
test: unit views rules signoff

# the python packages, installed again only when the list changes
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

unit: $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

# the xschem testbench of the drawn blocks against its plain deck, and the model's example
# deck with the committed tt card, both at tt
views: $(MODEL) $(REQUIREMENTS)
	$(PYTHON) views/run_testbench.py
	$(PYTHON) views/run_example.py

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/drawing.py $(REQUIREMENTS)
	$(PYTHON) layout/$*.py $@

# abstracts of the drawn blocks, pins in the schematic's port order
lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds netlist/%.sp layout/write_lef.py
	$(PYTHON) layout/write_lef.py $< $@ --schematic netlist/$*.sp

# magic's extraction, finger by finger, then one instance per transistor for the benches
extracted: $(MERGED)

build/merged/%.spice: build/gds/%.gds layout/merge_fingers.py $(wildcard netlist/*.sp)
	signoff extract signoff/peggain_drawn.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

model: $(MODEL)

$(MODEL): model/peggain_lna.va
	mkdir -p $(dir $@)
	openvaf model/peggain_lna.va -o $@

# the model bench's fitted card of each corner in the last whole sign-off run, to commit
cards:
	$(PYTHON) -m measure.model_cards build/signoff/peggain/spec/model model

# lu.b and wide-metal spacing, then the resistance of the signal paths of each block
rules: $(GDS)
	@status=0; for gds in $(GDS); do \
	    $(PYTHON) layout/rules.py $$gds || status=1; \
	    $(PYTHON) layout/paths.py $$gds || status=1; \
	done; exit $$status

# each configuration's table of results follows its verdict; a missing table fails
signoff: $(MERGED) $(MODEL) $(LEFS)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	for config in $(CONFIGS); do \
	    table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
	    echo; echo "results of $$config:"; cat $$table || status=1; \
	done; \
	echo; echo "pending rows:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	exit $$status

# pictures for the documents, from the gds and the last whole sign-off run
plots: $(GDS) $(REQUIREMENTS)
	$(PYTHON) layout/plot_layout.py $(CORE_GDS) doc/images/peggain_core_layout.png --width 1000 --height 470
	$(PYTHON) layout/plot_layout.py build/gds/tuned_load.gds doc/images/tuned_load_layout.png --width 800 --height 340
	$(PYTHON) -m measure.plots build/signoff/peggain/spec doc/images --source "extracted core and tuned load, signoff run"

# saturation margins from the schematic's device probes, then the same drain voltages
# read from node voltages on the extracted core
HEADROOM_CORNERS := tt ss_hot ss_cold ff_cold fs_hot sf_cold_high sf_cold_bcs ff_hot_low ff_hot_high ss_cold_high ss_hot_bcs ff_cold_wcs
headroom: $(MERGED) $(MODEL)
	@for corner in $(HEADROOM_CORNERS); do \
	    signoff sim benches/crossings.toml headroom --corner $$corner --samples 0 --schematic --out build/headroom/$$corner | grep '^headroom'; \
	    signoff sim benches/crossings.toml drain_voltages --corner $$corner --samples 0 --out build/headroom/$$corner | grep '^drain_voltages'; \
	done

# typical corner only, no mismatch; prints the table of results
typical: $(MERGED) $(MODEL) $(REQUIREMENTS)
	signoff sim signoff/peggain.toml $(BENCHES) --corner tt --samples 0 --out build/typical
	@cat build/typical/spec/table.md

clean:
	rm -rf build

# crossings of the specification's ranges, outside ci; results go on the crossings page
CROSSINGS := sf_cold_high sf_cold_bcs ff_hot_low ff_hot_high ss_cold_high ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := sparams noise p1db power stress blocker mid_gain standby settle_mid
crossings: $(MERGED) $(MODEL)
	@for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/crossings/$$corner | grep -v '^row'; \
	done

# largest device voltage of each mismatch sample at the binding crossing, in high gain
# (stress_state 1) and mid gain (2), outside ci. signoff draws seeds 1 to 20 for --seed 0, so
# every run draws the same samples. RATINGS_AT raises an input, for example
# make ratings RATINGS_AT="--at pin_hg_dbm=-10 --at pin_mg_dbm=-3"
RATINGS_SAMPLES := 20
RATINGS_AT ?=
ratings: $(MERGED) $(MODEL)
	@mkdir -p build/ratings; status=0; for state in 1 2; do \
	    folder=build/ratings/state_$$state; \
	    signoff sim benches/crossings.toml stress --corner sf_cold_bcs --samples $(RATINGS_SAMPLES) -j 2 \
	        --at stress_state=$$state $(RATINGS_AT) --out $$folder > $$folder.log 2>&1; \
	    for run in nominal $$(seq 1 $(RATINGS_SAMPLES)); do \
	        if [ $$run = nominal ]; then pattern="*_stress_state_$$state.0"; else pattern="*_sample_$$run"; fi; \
	        line=$$(grep -h 'available: largest' $$folder/spec/stress/$$pattern/post.log 2>/dev/null); \
	        if [ -n "$$line" ]; then echo "$$run: $$line"; else echo "$$run: no figure, see $$folder.log"; status=1; fi; \
	    done; \
	done; exit $$status

# sparams, noise and mid_gain with the measured resistance of the g1 and src paths in series with
# m1 and the hand figure of each mos capacitor's channel in series with it, against the merged
# netlists without them, outside ci
RESIDUE_CORNERS := tt,ss_hot,ss_cold,fs_hot
residue: $(MERGED) $(MODEL)
	$(PYTHON) layout/residue_netlist.py $(CORE_MERGED) build/residue/peggain_core.spice --gds $(CORE_GDS) --mos-capacitors 0
	$(PYTHON) layout/residue_netlist.py build/merged/tuned_load.spice build/residue/tuned_load.spice --mos-capacitors 1
	@for folder in merged residue; do \
	    signoff sim signoff/peggain.toml sparams noise mid_gain --corner $(RESIDUE_CORNERS) --samples 0 \
	        --at wiring_l=1n --at wiring_r=0.2 -D core_netlists=build/$$folder -D load_netlists=build/$$folder \
	        --out build/residue/run_$$folder | grep -E '^(sparams|noise|mid_gain) [a-z_]+ wiring_l=1n wiring_r=0.2:' | sed "s/^/$$folder: /"; \
	done
