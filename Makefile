# ==============================================================================
# Makefile  bhiloop device tables, benches and tests
# ==============================================================================

CONFIG    := signoff/bhiloop.toml
CROSSED   := crossings/bhiloop.toml
CORNERS   := tt ss_cold ff_hot
BENCHES   := modulator integrator stability startup trim
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
BLOCKS    := clockgen comparator refdac stability integrator
PACKAGES  := numpy scipy pytest matplotlib klayout

PYTHON_EXE ?= python3
CORE_GDS   := build/layout/int1core.gds
CORE_PLOT  := doc/plots/int1core_layout.png

.PHONY: all deps tables typ corners mc crossings trim model logic flow gds extracted layout test signoff clean

all: test typ

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
deps:
	python3 -m pip install -q --disable-pip-version-check $(PACKAGES)
	@for tool in ngspice signoff iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not installed"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Device sweeps
# ------------------------------------------------------------------------------
tables: deps
	python3 tables/sweep.py
	python3 tables/plot_gm_id.py

cells/trimdac.spice: cells/gen_trimdac.py
	python3 cells/gen_trimdac.py

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typ: deps extracted cells/trimdac.spice
	signoff sim $(CONFIG) modulator --corner tt

corners: deps extracted cells/trimdac.spice
	@for bench in $(BENCHES); do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$bench.$$corner || exit 1; \
	  done; \
	done
	@for corner in $(CORNERS); do \
	  signoff sim $(CROSSED) modulator_fs08 --corner $$corner --out build/corners/modulator_fs08.$$corner || exit 1; \
	done

mc: deps extracted cells/trimdac.spice
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) trim --corner $$corner --samples 8 --out build/mc/trim.$$corner || exit 1; \
	done

crossings: deps extracted cells/trimdac.spice
	@status=0; for corner in $(CROSSINGS); do \
	  for bench in $(BLOCKS); do \
	    signoff sim $(CROSSED) $$bench --corner $$corner --out build/crossings/$$bench.$$corner || status=1; \
	  done; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Model and trim logic
# ------------------------------------------------------------------------------
MODEL_PARAMS := build/model/tt/spec/model/tt/model.params

model: deps extracted cells/trimdac.spice
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	done

$(MODEL_PARAMS):
	$(MAKE) deps extracted cells/trimdac.spice
	signoff sim $(CONFIG) model --corner tt --out build/model/tt

# the controller on the model fitted at tt, inputs shorted
trim: $(MODEL_PARAMS)
	python3 benches/controller.py $(MODEL_PARAMS)

logic:
	SIGNOFF_DIR=build/logic python3 benches/logic.py

flow:
	SIGNOFF_DIR=build/flow python3 flow/run_flow.py

# ------------------------------------------------------------------------------
# Layout of the integrator 1 core
# ------------------------------------------------------------------------------
gds:
	$(PYTHON_EXE) layout/int1core.py

# The core's own configuration has no extracted key, so Magic runs on the
# current GDS instead of handing back the last merged netlist.
extracted: gds
	signoff extract signoff/int1core.toml int1core
	python3 layout/merge_fingers.py build/extracted/int1core.spice build/extracted/int1core.merged.spice

layout: gds
	signoff run signoff/int1core.toml
	$(PYTHON_EXE) layout/plot_layout.py $(CORE_GDS) $(CORE_PLOT)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: deps
	python3 -m pytest -q tests

signoff: deps extracted cells/trimdac.spice
	signoff run signoff/int1core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
