# ----------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of the wideband LNA
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac sparam noise twotone pdlift p1db func loop supply bias
TABLES  := $(foreach bench,$(BENCHES),build/signoff/lna.sim.$(bench)/spec/table.md)

.PHONY: all results plots test pytest signoff clean

# ----------------------------------------------------------------------------
# Typical-corner results
# ----------------------------------------------------------------------------

all: results

# signoff sim exits 1 when a row is missed; the table says which, so only a
# worse status stops the run.
results:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt > /dev/null; \
	  status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	@head -n 2 $(firstword $(TABLES))
	@for table in $(TABLES); do tail -n +3 $$table; done

# Datasheet plots, committed with their generator
plots:
	-signoff sim $(CONFIG) sparam > /dev/null
	-signoff sim $(CONFIG) pdlift --corner tt > /dev/null
	$(PYTHON) doc/plots.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
