# ==============================================================================
# Makefile             ERDM benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

.PHONY: all bench test unit signoff pending plots layout layout-plot band-sweep convergence clean

all: bench

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------

# Every bench at typ; a missed or unmeasured row is reported, not an error.
# The job fails only when a bench cannot run.
BENCHES := osc pump divider duty ref_loss model logic loop spur

bench:
	@mkdir -p build/bench
	@for bench in $(BENCHES); do \
		echo "signoff sim signoff/erdm.toml $$bench --corner typ"; \
		signoff sim signoff/erdm.toml $$bench --corner typ > build/bench/$$bench.log 2>&1; \
		tail -n 1 build/bench/$$bench.log; \
	done
	@$(PYTHON) benches/summary.py erdm $(BENCHES)

plots:
	$(PYTHON) doc/plots/make_plots.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# The drawn CML 2/3 cell. The GDS is built here and never committed.
layout:
	$(PYTHON) layout/div23_cml.py build/gds/div23_cml.gds

# The picture needs KLayout's Python module, which $PYTHON_EXE carries.
layout-plot: layout
	$${PYTHON_EXE:-python3} doc/plots/layout_plot.py build/gds/div23_cml.gds

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

# Band search at all 374 channels on the typ, slow and fast plants of the
# model bench. It takes some 10 CPU-minutes, so it is kept out of CI.
band-sweep:
	$(PYTHON) verif/run_logic.py --workers 2 \
		--plant tests/cases/plant_typ.json \
		--plant tests/cases/plant_slow.json \
		--plant tests/cases/plant_fast.json \
		--summary doc/results/band_sweep.txt

# The loop bench at typ and slow, each at its chosen time steps and trtol 1,
# at half the steps and at trtol 0.5, the three of a corner side by side.
# Each row figure must move by less than a tenth of its limit. Some 530
# CPU-minutes and 80 minutes on 8 cores, so it is kept out of CI.
CONVERGENCE := build/convergence
CONVERGENCE_CORNERS := typ slow
CONVERGENCE_BENCHES := loop loop_half loop_trtol

convergence:
	@mkdir -p $(CONVERGENCE)
	for corner in $(CONVERGENCE_CORNERS); do \
		for bench in $(CONVERGENCE_BENCHES); do \
			signoff sim signoff/erdm.toml $$bench --corner $$corner --out $(CONVERGENCE)/$${bench}_$$corner \
				> $(CONVERGENCE)/$${bench}_$$corner.log 2>&1 & \
		done; \
		wait; \
	done
	$(PYTHON) benches/convergence.py $(foreach corner,$(CONVERGENCE_CORNERS),$(corner) \
		$(foreach bench,$(CONVERGENCE_BENCHES),$(CONVERGENCE)/$(bench)_$(corner)/spec/$(bench)/$(corner)/command.log)) \
		> doc/results/convergence.txt; \
		status=$$?; cat doc/results/convergence.txt; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The unit tests and every configuration's sign-off run side by side, and
# each prints its output when it ends; the pending list comes after them all.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

test:
	@$(MAKE) --no-print-directory -j$(words unit $(SIGNOFF_RUNS)) --output-sync=target unit $(SIGNOFF_RUNS)
	@$(MAKE) --no-print-directory pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(SIGNOFF_RUNS)

signoff-%: layout
	signoff run signoff/$*.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
