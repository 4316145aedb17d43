# ------------------------------------------------------------------------------
# Makefile : build, tests, benches and sign-off of ticfold
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/ticfold.toml
OSDI    := build/osdi/osc_behav.osdi

.PHONY: all osdi test loop osc signoff plots clean

all: osdi

osdi: $(OSDI)

$(OSDI): model/va/osc_behav.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

test: all
	$(PYTHON) -m pytest -q tests

# main job: the loop bench at the typical corner
loop: all
	signoff sim $(CONFIG) loop --corner tt

osc: all
	signoff sim $(CONFIG) osc --corner tt

signoff: all
	signoff run $(CONFIG)

# from the osc and loop runs that make osc and make loop leave at tt
RUNS := build/signoff/ticfold.sim
plots:
	$(PYTHON) doc/plots/make_plots.py --osc $(RUNS).osc/spec/osc/tt/osc \
	    --settle $(RUNS).loop/spec/loop/tt/loop/settle --label "schematic, tt"

clean:
	rm -rf build
