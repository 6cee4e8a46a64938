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

# Corners of the sign-off, in the order of signoff/lna.toml
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_low_1v62_hot,ss_high_1v98_cold,ff_high_1v62_cold,ff_high_1v62_hot,ff_high_1v98_cold,ff_low_1v62_hot

# Worst corner for IIP3 with PD on, and the seed of its own mismatch run
MISMATCH_CORNER ?= ss_cold
MISMATCH_SEED   ?= 7

# The benches' post scripts run as plain python3, so the environment's
# interpreter comes first on PATH for every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1

.PHONY: all results layout plots tables test pytest signoff mismatch crossings model-terms clean FORCE \
        blocker-records corner-records desense-record im3-record spectrum-record desense-check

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

# Datasheet plots, committed with their generators. The benches run at the
# corners of the configuration, which doc/plots.py lists. As in results,
# exit status 1 only means a missed row, which the plots show.
plots: $(VENV)/ready layout
	@corners=$$($(PYTHON) doc/plots.py --corners) || exit 1; \
	  echo "signoff sim $(CONFIG) sparam noise pdlift --corner $$corners -j $(JOBS) --samples 0 --out build/plots"; \
	  signoff sim $(CONFIG) sparam noise pdlift --corner $$corners -j $(JOBS) --samples 0 --out build/plots > build/plots.log; \
	  status=$$?; [ $$status -le 1 ] || { cat build/plots.log; exit $$status; }
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) layout/plot.py

# The datasheet's result tables, from the last whole sign-off run, and its
# blocker records, from the last record runs
tables: $(VENV)/ready
	$(PYTHON) doc/tables.py --run build/signoff/lna --command "signoff run signoff/lna.toml" \
	  --records build/records --record-corners $(call list,$(RECORD_CORNERS))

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

# Behavioural model terms at every corner, from the model bench. The bench
# writes its terms before it judges them, so a missed row, or a corner with
# no committed terms yet, still leaves them; the target fails only where no
# terms were written.
model-terms: $(VENV)/ready layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(JOBS) --out build/model_terms; \
	  [ $$? -le 1 ]
	@mkdir -p model/terms
	@for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	  cp build/model_terms/spec/model/$$corner/terms.svh model/terms/$$corner.svh || exit 1; \
	done

# ----------------------------------------------------------------------------
# Blocker records on the behavioural model
# ----------------------------------------------------------------------------

# Each corner's records go to build/records/CORNER, one table each, and
# build/records/summary.txt gathers them. A record that fails writes its
# table with the failure, and the target fails after the last corner.
RECORD_CORNERS ?= tt ff_high_1v98_cold
TERMS_DIR      ?= model/terms
RECORD_JOBS    ?= 2
RECORDS        ?= build/records
MODEL          := model/lna_model.sv

RECORDS_SET    = $(if $(filter-out build/records,$(RECORDS)),RECORDS=$(RECORDS))
RECORD_COMMAND = $(strip make blocker-records RECORD_CORNERS='$(RECORD_CORNERS)' TERMS_DIR=$(TERMS_DIR) $(RECORDS_SET))

# Desensitisation: the seed is fixed, so that every run sees the same noise.
# A 4 ps model step moves the drop at -10 dBm by at most 0.06 dB against
# 1 ps, and the 4 us window holds the noise in the wanted tone's bin to
# 0.023 dB rms.
DESENSE_STEP_PS   := 4
DESENSE_WINDOW_NS := 4000
DESENSE_RECORD_PS := 40
DESENSE_SEED      := 1
DESENSE_WANTED    := -70
DESENSE_BLOCKERS  := 1000 2400
DESENSE_LEVELS    := $(shell seq -40 2 -10)
DESENSE_MODES     := on off

# Two-tone sweep, noise off
IM3_LEVELS    := $(shell seq -50 2 -10)
IM3_MODES     := on off
IM3_SLOPE_MAX := -30

# QPSK spectrum, noise off, so that the adjacent channels hold distortion
# alone. One period of the 1000 symbols is 50 us.
SPECTRUM_STEP_PS   := 4
SPECTRUM_RECORD_PS := 100
SPECTRUM_SEED      := 1
SPECTRUM_LEVELS    := -30 -15
SPECTRUM_MODES     := on

comma := ,
space := $(empty) $(empty)
list   = $(subst $(space),$(comma),$(strip $(1)))

blocker-records: $(VENV)/ready
	@mkdir -p $(RECORDS); status=0; \
	  for corner in $(RECORD_CORNERS); do \
	    $(MAKE) --no-print-directory corner-records CORNER=$$corner || status=1; \
	  done; \
	  { echo "Blocker records on the behavioural model"; echo; \
	    for corner in $(RECORD_CORNERS); do \
	      for record in desense im3 spectrum; do \
	        echo "== $$corner, $$record"; cat $(RECORDS)/$$corner/$$record.txt; echo; \
	      done; \
	    done; } > $(RECORDS)/summary.txt; \
	  cat $(RECORDS)/summary.txt; exit $$status

# The records of one corner, CORNER=...
ifdef CORNER
RUN   := $(RECORDS)/$(CORNER)
TERMS := $(TERMS_DIR)/$(CORNER).svh

token = $(subst -,m,$(1))

DESENSE_FILES := $(foreach mode,$(DESENSE_MODES), \
  $(RUN)/desense/desense_$(mode)_none.dat $(RUN)/desense_quiet/desense_$(mode)_none.dat \
  $(foreach mhz,$(DESENSE_BLOCKERS),$(foreach level,$(DESENSE_LEVELS), \
    $(RUN)/desense/desense_$(mode)_$(mhz)mhz_$(call token,$(level)).dat)))
IM3_FILES := $(foreach mode,$(IM3_MODES),$(foreach level,$(IM3_LEVELS), \
  $(RUN)/im3/twotone_$(mode)_$(call token,$(level)).dat))
SPECTRUM_FILES := $(foreach mode,$(SPECTRUM_MODES),$(foreach level,$(SPECTRUM_LEVELS), \
  $(RUN)/spectrum/qpsk_$(mode)_$(call token,$(level)).dat))

DESENSE_NOTE = Model step $(DESENSE_STEP_PS) ps, noise on with seed $(DESENSE_SEED). \
  Coherent window of $(DESENSE_WINDOW_NS) ns after 20 ns of settling, read every $(DESENSE_RECORD_PS) ps.
IM3_NOTE = Model step 1 ps, noise off. \
  Coherent window of 10 ns after 20 ns of settling, read every 10 ps.
SPECTRUM_NOTE = Model step $(SPECTRUM_STEP_PS) ps, noise off, symbols from seed $(SPECTRUM_SEED). \
  The window is one period of the symbols, 50 us after 20 ns of settling, read every $(SPECTRUM_RECORD_PS) ps.

HEADER = --header "Command: $(RECORD_COMMAND)" \
         --header "Corner $(CORNER), terms $(TERMS), behavioural model in Icarus."

corner-records:
	@mkdir -p $(RUN); status=0; \
	  $(MAKE) --no-print-directory desense-record || status=1; \
	  $(MAKE) --no-print-directory im3-record || status=1; \
	  $(MAKE) --no-print-directory spectrum-record || status=1; \
	  exit $$status

# A failed record still leaves its table, holding the failure.
define record_recipe
	@mkdir -p $(RUN); rm -f $(RUN)/$(1).txt; start=$$(date +%s); \
	  if $(MAKE) --no-print-directory -k -j$(RECORD_JOBS) $(2) > $(RUN)/$(1).log 2>&1 && \
	     $(PYTHON) -m measure.$(3) --table $(RUN)/$(1).txt $(HEADER) --header "$($(4))" \
	       > $(RUN)/$(1).figures 2>> $(RUN)/$(1).log; \
	  then status=0; \
	  else status=1; \
	    { echo "Command: $(RECORD_COMMAND)"; echo "Corner $(CORNER), terms $(TERMS)."; \
	      echo "FAILED:"; grep -v 'not remade because of errors' $(RUN)/$(1).log | tail -n 5; } > $(RUN)/$(1).txt; \
	  fi; \
	  echo "Wall time: $$(( $$(date +%s) - start )) s, at most $(RECORD_JOBS) runs at once." >> $(RUN)/$(1).txt; \
	  echo "$(CORNER) $(1): $$(tail -n 1 $(RUN)/$(1).txt)"; exit $$status
endef

desense-record:
	$(call record_recipe,desense,$(DESENSE_FILES),desense \
	  --dir $(RUN)/desense --reference-dir $(RUN)/desense_quiet \
	  --wanted-hz 1.80e9 --wanted-dbm $(DESENSE_WANTED) \
	  --blockers-hz $(call list,$(addsuffix e6,$(DESENSE_BLOCKERS))) \
	  --levels=$(call list,$(DESENSE_LEVELS)) --modes $(call list,$(DESENSE_MODES)) \
	  --window $(DESENSE_WINDOW_NS)e-9,DESENSE_NOTE)

im3-record:
	$(call record_recipe,im3,$(IM3_FILES),im3_sweep \
	  --dir $(RUN)/im3 --levels=$(call list,$(IM3_LEVELS)) --modes $(call list,$(IM3_MODES)) \
	  --slope-max $(IM3_SLOPE_MAX) --window 10e-9,IM3_NOTE)

spectrum-record:
	$(call record_recipe,spectrum,$(SPECTRUM_FILES),acpr \
	  --dir $(RUN)/spectrum --levels=$(call list,$(SPECTRUM_LEVELS)) --modes $(call list,$(SPECTRUM_MODES)) \
	  --carrier-hz 1.85e9 --symbol-rate 20e6 --roll-off 0.35 --spacing 30e6 --window 50e-6,SPECTRUM_NOTE)

# Compiled benches. The terms are copied only when they change, so that
# records made with other terms are never reused.
$(RUN)/terms.svh: $(TERMS) FORCE
	@mkdir -p $(@D)
	@cmp -s $< $@ || cp $< $@

$(RUN)/desense.vvp: $(RUN)/terms.svh $(MODEL) model/lna_desense_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P lna_desense_tb.STEP_PS=$(DESENSE_STEP_PS) -P lna_desense_tb.SEED=$(DESENSE_SEED) -o $@ $^

$(RUN)/desense_quiet.vvp: $(RUN)/terms.svh $(MODEL) model/lna_desense_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P lna_desense_tb.STEP_PS=$(DESENSE_STEP_PS) -P lna_desense_tb.NOISE=0 -o $@ $^

$(RUN)/im3.vvp: $(RUN)/terms.svh $(MODEL) model/lna_im3_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(RUN)/spectrum.vvp: $(RUN)/terms.svh $(MODEL) model/lna_spectrum_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P lna_spectrum_tb.STEP_PS=$(SPECTRUM_STEP_PS) -P lna_spectrum_tb.SYMBOL_SEED=$(SPECTRUM_SEED) -o $@ $^

# Records, named MODE_none or MODE_MHZmhz_LEVEL, with m for minus
define desense_run
	@mkdir -p $(@D)
	@set -- $$(echo $* | tr _ ' '); \
	  blocker=; [ $$2 = none ] || blocker="+blocker_hz=$${2%mhz}e6 +blocker_dbm=-$${3#m}"; \
	  vvp -n $< +record=$@ +pd=$$([ $$1 = on ] && echo 1 || echo 0) +wanted_dbm=$(DESENSE_WANTED) \
	    +wanted_hz=1.80e9 +window_ns=$(DESENSE_WINDOW_NS) +record_step_ps=$(DESENSE_RECORD_PS) \
	    $$blocker > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
endef

$(RUN)/desense/desense_%.dat: $(RUN)/desense.vvp
	$(desense_run)

$(RUN)/desense_quiet/desense_%.dat: $(RUN)/desense_quiet.vvp
	$(desense_run)

$(RUN)/im3/twotone_%.dat: $(RUN)/im3.vvp
	@mkdir -p $(@D)
	@set -- $$(echo $* | tr _ ' '); \
	  vvp -n $< +record=$@ +pd=$$([ $$1 = on ] && echo 1 || echo 0) +level_dbm=-$${2#m} \
	    > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }

$(RUN)/spectrum/qpsk_%.dat: $(RUN)/spectrum.vvp
	@mkdir -p $(@D)
	@set -- $$(echo $* | tr _ ' '); \
	  vvp -n $< +record=$@ +pd=$$([ $$1 = on ] && echo 1 || echo 0) +level_dbm=-$${2#m} \
	    +carrier_hz=1.85e9 +record_step_ps=$(SPECTRUM_RECORD_PS) > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
endif

# ----------------------------------------------------------------------------
# Desensitisation, transistors against the model
# ----------------------------------------------------------------------------

# The blockers and levels of benches/desense.sp, which must agree with these.
# The check passes only when the model agrees with the transistors at every
# blocker and level.
CHECK_BLOCKERS_MHZ := 1000 2400
CHECK_LEVELS       := -20 -16 -10
CHECK_RUN          := build/desense
CHECK_MODEL        := $(RECORDS)/tt/desense
CHECK_TOKENS       := $(foreach level,$(CHECK_LEVELS),m$(subst -,,$(level)))

desense-check: $(VENV)/ready layout
	@mkdir -p $(RECORDS)
	@$(MAKE) --no-print-directory CORNER=tt $(CHECK_MODEL)/desense_on_none.dat \
	  $(foreach mhz,$(CHECK_BLOCKERS_MHZ),$(foreach token,$(CHECK_TOKENS),$(CHECK_MODEL)/desense_on_$(mhz)mhz_$(token).dat))
	@signoff sim benches/records.toml desense --corner tt --out $(CHECK_RUN) > $(CHECK_RUN).log 2>&1; \
	  status=$$?; [ $$status -le 1 ] || { cat $(CHECK_RUN).log; exit $$status; }
	@$(PYTHON) -m measure.desense --dir $(CHECK_MODEL) \
	  --blockers-hz $(call list,$(addsuffix e6,$(CHECK_BLOCKERS_MHZ))) \
	  --levels=$(call list,$(CHECK_LEVELS)) --window $(DESENSE_WINDOW_NS)e-9 > $(RECORDS)/desense_check.model
	@{ echo "Command: $(strip make desense-check TERMS_DIR=$(TERMS_DIR) $(RECORDS_SET))"; \
	  echo "Wanted tone -70 dBm at 1.80 GHz, PD on, blockers $(CHECK_LEVELS) dBm, tt."; \
	  echo "Transistors: extracted core, signoff sim benches/records.toml desense --corner tt."; \
	  echo "Model: terms $(TERMS_DIR)/tt.svh, noise on, seed $(DESENSE_SEED)."; \
	  } > $(RECORDS)/desense_check.txt; \
	  for token in $(CHECK_TOKENS); do for mhz in $(CHECK_BLOCKERS_MHZ); do \
	    figure=desense_on_$${mhz}mhz_$${token}_db; \
	    transistors=$$(sed -n "s/^$$figure = //p" $(CHECK_RUN)/spec/desense/tt/post.log); \
	    model=$$(sed -n "s/^$$figure = //p" $(RECORDS)/desense_check.model); \
	    [ -n "$$transistors" ] && [ -n "$$model" ] || { echo "desense-check: $$figure is missing"; exit 1; }; \
	    awk -v f=$$mhz -v l=$${token#m} -v t=$$transistors -v m=$$model 'BEGIN { d = t - m; if (d < 0) d = -d; \
	      printf "Blocker -%d dBm at %d MHz: transistors %.3f dB, model %.3f dB, difference %.3f dB: %s within 1 dB\n", \
	        l, f, t, m, d, (d <= 1) ? "agree" : "do not agree" }' >> $(RECORDS)/desense_check.txt || exit 1; \
	  done; done; \
	  cat $(RECORDS)/desense_check.txt; ! grep -q "do not agree" $(RECORDS)/desense_check.txt

FORCE:

$(TERMS_DIR)/%.svh:
	@echo "no model terms $@: run the model bench for corner $*, or give TERMS_DIR" >&2; exit 1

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
