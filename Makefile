# ----------------------------------------------------------------------------
# Makefile    Benches, layout, tests and sign-off of the wideband LNA
# ----------------------------------------------------------------------------

CONFIG   := signoff/lna.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := ac sparam noise twotone pdlift p1db func loop supply bias
JOBS     ?= $(shell nproc)
VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# Worst corner for IIP3 with PD on, and the seed of its own mismatch run
MISMATCH_CORNER ?= ss_cold
MISMATCH_SEED   ?= 7

# The benches' post scripts run as plain python3, so the environment's
# interpreter comes first on PATH for every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1

.PHONY: all results layout plots test pytest signoff mismatch crossings clean

# ----------------------------------------------------------------------------
# Typical-corner results
# ----------------------------------------------------------------------------

all: results

# signoff sim exits 1 when a row is missed; the table says which. A row
# that no bench measured fails the target.
results: $(VENV)/ready layout
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/results > build/results.log; \
	  status=$$?; [ $$status -le 1 ] || { cat build/results.log; exit $$status; }
	@cat build/results/spec/table.md
	@! grep -q "not measured" build/results/spec/table.md || { echo "a row was not measured"; exit 1; }

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# The system interpreter, since a per-user one may need a HOME of its own.
$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV) || { apt-get install -y -qq python3-venv && /usr/bin/python3 -m venv $(VENV); }
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.py circuit/lna_cg.spice circuit/lna_cs.spice circuit/lna_cd.spice circuit/lna_pd.spice
	$(KLAYOUT_PYTHON) layout/lna_core.py

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# Datasheet plots, committed with their generators
plots: $(VENV)/ready layout
	-signoff sim $(CONFIG) sparam -j $(JOBS) > /dev/null
	-signoff sim $(CONFIG) pdlift --corner tt > /dev/null
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) layout/plot.py

# ----------------------------------------------------------------------------
# Longer runs, recorded in the design notes
# ----------------------------------------------------------------------------

# Twenty mismatch samples of the two-tone test at the worst corner
# Like results, a missed row is reported, not a failed target.
mismatch: $(VENV)/ready layout
	signoff sim $(CONFIG) twotone --corner $(MISMATCH_CORNER) --samples 20 --seed $(MISMATCH_SEED) -j $(JOBS) --out build/mismatch; \
	  [ $$? -le 1 ]

# The shortest benches at the crossings of the ranges
crossings: $(VENV)/ready layout
	signoff sim benches/crossings.toml ac noise sparam pdlift func -j $(JOBS) --out build/crossings \
	  --corner $$(sed -n 's/^name *= *"\(.*\)"/\1/p' benches/crossings.toml | paste -sd,); \
	  [ $$? -le 1 ]

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
