# ----------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of the wideband LNA
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac sparam noise twotone pdlift p1db func loop supply bias
TABLES  := $(foreach bench,$(BENCHES),build/signoff/lna.sim.$(bench)/spec/table.md)

.PHONY: all results test pytest signoff clean

# ----------------------------------------------------------------------------
# Typical-corner results
# ----------------------------------------------------------------------------

all: results

results:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt > /dev/null || exit 1; \
	done
	@head -n 2 $(firstword $(TABLES))
	@for table in $(TABLES); do tail -n +3 $$table; done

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
