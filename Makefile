# ==============================================================================
# Makefile             ERDM benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

.PHONY: all bench test unit signoff pending plots clean

all: bench

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------

bench:
	signoff sim signoff/erdm.toml osc --corner typ
	signoff sim signoff/erdm.toml pump --corner typ
	signoff sim signoff/erdm.toml loop --corner typ

plots:
	$(PYTHON) doc/plots/make_plots.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
