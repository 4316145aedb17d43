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

plots: all
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
