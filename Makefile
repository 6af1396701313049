# ----------------------------------------------------------------------
# Makefile  Espyn benches, tests and sign-off
# ----------------------------------------------------------------------
PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF        ?= signoff
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES        := finger lna loop dnl pad trim trimmed startup supply supply_split psrr testmode function gm noise mismatch model yield window brownout
HEADER         := | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |

.PHONY: all tt test pytest signoff layout plots clean

all: tt

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
# The GDS is never committed, so every run that simulates the extracted
# reference builds it first. The picture in doc/ is rebuilt with it.
layout:
	$(KLAYOUT_PYTHON) layout/espyn_ref.py --png

# ----------------------------------------------------------------------
# Whole circuit at the typical corner
# ----------------------------------------------------------------------
tt: layout
	@mkdir -p build
	@printf '%s\n|---|---|---|---|---|---|---|---|\n' '$(HEADER)' > build/tt_table.md
	@failed=""; \
	for bench in $(BENCHES); do \
	  echo "running $$bench at tt"; \
	  if ! $(SIGNOFF) sim signoff/espyn.toml $$bench --corner tt > build/tt_$$bench.log 2>&1; then \
	    failed="$$failed $$bench"; \
	  fi; \
	  table=build/signoff/espyn.sim.$$bench/spec/table.md; \
	  if [ -f $$table ]; then tail -n +3 $$table >> build/tt_table.md; else failed="$$failed $$bench"; fi; \
	done; \
	cat build/tt_table.md; \
	if [ -n "$$failed" ]; then echo "benches that did not run:$$failed (logs in build/tt_*.log)"; exit 1; fi

# ----------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------
# The loop bench runs at every corner to find the lowest margin, which
# took 17 of the 25 minutes that this target needed for 49fbe16, two
# benches at a time.
plots: layout
	$(PYTHON) tools/plots.py

# ----------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
