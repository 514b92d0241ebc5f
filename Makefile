# ==============================================================================
# Makefile  bhiloop device tables, benches and tests
# ==============================================================================

CONFIG  := signoff/bhiloop.toml
CORNERS := tt ss_cold ff_hot
BENCHES := modulator integrator stability startup trim

PYTHON_EXE ?= python3
CORE_GDS   := build/layout/int1core.gds
CORE_PLOT  := doc/plots/int1core_layout.png

.PHONY: all tables typ corners mc crossings trim model gds layout test signoff clean

all: test typ

# ------------------------------------------------------------------------------
# Device sweeps
# ------------------------------------------------------------------------------
tables:
	python3 tables/sweep.py
	python3 tables/plot_gm_id.py

cells/trimdac.spice: cells/gen_trimdac.py
	python3 cells/gen_trimdac.py

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typ: cells/trimdac.spice
	signoff sim $(CONFIG) modulator --corner tt

corners: cells/trimdac.spice
	@for bench in $(BENCHES); do \
	  for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

mc: cells/trimdac.spice
	@for corner in $(CORNERS); do signoff sim $(CONFIG) trim --corner $$corner --samples 8 || exit 1; done

crossings: cells/trimdac.spice
	signoff sim $(CONFIG) integrator --corner ss_cold --at vdd=1.08
	signoff sim $(CONFIG) integrator --corner ff_hot --at vdd=1.08

trim: cells/trimdac.spice
	signoff sim $(CONFIG) trim --corner tt

model:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

# ------------------------------------------------------------------------------
# Layout of the integrator 1 core
# ------------------------------------------------------------------------------
gds:
	$(PYTHON_EXE) layout/int1core.py

layout: gds
	signoff run signoff/int1core.toml
	$(PYTHON_EXE) layout/plot_layout.py $(CORE_GDS) $(CORE_PLOT)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test:
	python3 -m pytest -q tests

signoff: cells/trimdac.spice
	signoff run $(CONFIG)

clean:
	rm -rf build
