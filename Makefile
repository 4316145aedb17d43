# ------------------------------------------------------------------------------
# Makefile : build, tests, benches and sign-off of ticfold
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/ticfold.toml
OSDI    := build/osdi/osc_behav.osdi
BENCHES := osc model loop spe relock logic

.PHONY: all osdi synth test signoff plots tables crossings drift osc_grid cycles tuning_steps cputable divider_mismatch clean $(BENCHES)

all: osdi synth

osdi: $(OSDI)

$(OSDI): model/va/osc_behav.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# synthesis check of the control logic
synth: build/synth/pll_ctrl.json

build/synth/pll_ctrl.json: rtl/pll_ctrl.sv
	mkdir -p $(dir $@)
	yosys -q -l build/synth/pll_ctrl.log -p "read_slang $<; synth -top pll_ctrl; check -assert; write_json $@"

test: all
	$(PYTHON) -m pytest -q tests

# one bench at the typical corner; `make loop` is the main job
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner tt

signoff: all
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

RUNS := build/runs

# osc at every corner, the source of the logic bench's tuning tables
$(RUNS)/osc/spec/values.csv: all
	signoff sim $(CONFIG) osc --corner tt,ss,ff -j 3 --out $(RUNS)/osc

tables: $(RUNS)/osc/spec/values.csv
	$(PYTHON) tb/make_tuning.py --log $(RUNS)/osc/spec/osc/tt/command.log --corner tt --out tests/cases/tuning_typical.csv
	$(PYTHON) tb/make_tuning.py --log $(RUNS)/osc/spec/osc/ss/command.log --corner ss --out tests/cases/tuning_slow.csv
	$(PYTHON) tb/make_tuning.py --log $(RUNS)/osc/spec/osc/ff/command.log --corner ff --out tests/cases/tuning_fast.csv
	$(PYTHON) tb/make_tuning.py --table tests/cases/tuning_typical.csv --offset-mhz 600 --out tests/cases/tuning_outside.csv
	$(PYTHON) tb/make_tuning.py --linear --out tests/cases/tuning_linear.csv

# each block's shortest bench, the loop model and relock at the crossings,
# failures kept in the table; relock alone takes about 1400 CPU-s a crossing
CROSSINGS        := tt,ss_cold,ss_cold_rc_high,ff_hot_low,ss_rc_low,ff_rc_high
CROSSING_BENCHES := osc vco_tran cp_match pfd_reset lpf_hold bias_start clk_rail_ac tspc_release divider_tran divider_count \
                    bandwidth relock

crossings: all
	mkdir -p $(RUNS)/crossings
	rm -f $(RUNS)/crossings/exits
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 6 --out $(RUNS)/crossings/$$bench \
	        > $(RUNS)/crossings/$$bench.log 2>&1; \
	    echo "$$bench exit $$?" >> $(RUNS)/crossings/exits; \
	done
	$(PYTHON) benches/crossings.py $(RUNS)/crossings --out doc/crossings.md \
	    --run "make crossings on commit $$(git rev-parse --short HEAD)"

# osc with every code at every grid point, GRID_JOBS corners at a time
GRID_CORNERS := tt,ss,ff,ss_cold
GRID_WORKERS ?= 2
GRID_JOBS    ?= 1

osc_grid: all
	PLLBENCH_WORKERS=$(GRID_WORKERS) signoff sim benches/osc_grid.toml osc --corner $(GRID_CORNERS) -j $(GRID_JOBS) \
	    --out $(RUNS)/osc_grid

# the divide-by-16 count under mismatch, 20 samples at ss, with its log kept;
# the sign-off holds the count at ss and ss_cold at 125 C without mismatch
divider_mismatch: all
	mkdir -p $(RUNS)
	signoff sim benches/divider_mismatch.toml divider_count --corner ss --samples 20 -j $$(nproc) \
	    --out $(RUNS)/divider_mismatch > $(RUNS)/divider_mismatch.log 2>&1; \
	    status=$$?; cat $(RUNS)/divider_mismatch.log; exit $$status

# the band kept at one temperature end, run at the other, for every process corner
DRIFT_CORNERS := tt_cold,tt_hot,ss_cold,ss,ff,ff_hot

drift: all
	mkdir -p $(RUNS)/drift
	rm -f $(RUNS)/drift/exits
	signoff sim benches/drift.toml drift_osc --corner $(DRIFT_CORNERS) -j 6 --out $(RUNS)/drift/drift_osc \
	    > $(RUNS)/drift/drift_osc.log 2>&1; echo "drift_osc exit $$?" >> $(RUNS)/drift/exits
	$(PYTHON) benches/drift.py $(RUNS)/drift --out doc/drift.md \
	    --run "make drift on commit $$(git rev-parse --short HEAD)"

# twenty transistor cycles from a 30 ps start against the model, CYCLES_JOBS corners at a time
CYCLES_CORNERS ?= ss,ff,ss_cold,ff_hot
CYCLES_WORKERS ?= 2
CYCLES_JOBS    ?= 1
CYCLES_RUN     ?= $(RUNS)/cycles
CYCLES_COMMIT  := $(shell git rev-parse --short HEAD)

cycles: all
	mkdir -p $(CYCLES_RUN)
	rm -f $(CYCLES_RUN)/exits
	PLLBENCH_WORKERS=$(CYCLES_WORKERS) signoff sim benches/top_runs.toml cycles --corner $(CYCLES_CORNERS) -j $(CYCLES_JOBS) \
	    --out $(CYCLES_RUN)/cycles > $(CYCLES_RUN)/cycles.log 2>&1; echo "cycles exit $$?" >> $(CYCLES_RUN)/exits
	$(PYTHON) benches/cycles.py $(CYCLES_RUN) --out doc/cycles.md \
	    --run "make cycles on commit $(CYCLES_COMMIT)"

# long tuning steps of the loaded oscillator beside the benches' twin pairs, one corner at a time
STEP_CORNERS := tt,ss_cold
STEP_WORKERS ?= 2
STEP_COMMIT  := $(shell git rev-parse --short HEAD)
STEP_CIRCUIT := $(shell git log -1 --format=%h -- circuits/vco.sp)

tuning_steps: all
	rm -rf $(RUNS)/tuning_steps
	mkdir -p $(RUNS)/tuning_steps
	PLLBENCH_WORKERS=$(STEP_WORKERS) signoff sim benches/tuning_steps.toml tuning_steps --corner $(STEP_CORNERS) -j 1 \
	    --out $(RUNS)/tuning_steps/sim > $(RUNS)/tuning_steps/sim.log 2>&1; \
	    echo "tuning_steps exit $$?" >> $(RUNS)/tuning_steps/sim/exits
	$(PYTHON) benches/tuning_table.py $(RUNS)/tuning_steps/sim --out doc/tuning_response.md \
	    --run "make tuning_steps on commit $(STEP_COMMIT), circuits/vco.sp of commit $(STEP_CIRCUIT)"

# CPU seconds by bench and corner of the last `make signoff` or CI run
CPU_RUN ?= build/signoff/ticfold
cputable:
	$(PYTHON) benches/cputable.py $(CPU_RUN) --out doc/cpu.md --run "$(or $(RUN),the sign-off run in $(CPU_RUN))"

# tuning curves and lock transient from `make osc` and `make loop`, phase noise from `make model`
SIM := build/signoff/ticfold.sim
plots:
	$(PYTHON) doc/plots/make_plots.py --osc $(SIM).osc/spec/osc/tt/osc \
	    --settle $(SIM).loop/spec/loop/tt/loop/settle --label "schematic, tt"
	$(PYTHON) doc/plots/phase_noise.py $(SIM).model/spec/model/tt/model.json --label "model, tt"

clean:
	rm -rf build
