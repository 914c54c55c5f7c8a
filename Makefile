# ==============================================================================
# Makefile   Ganvar build, benches, tests and sign-off
# ==============================================================================

VENV    := build/venv
STAMP   := $(VENV)/.installed
CONFIG  := signoff/ganvar.toml
REVIEW  := benches/review.toml
CORNERS := tt ss_cold ff_hot

# signoff starts the post scripts with python3 from PATH, so the project's
# own environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all main test layout signoff review crossings clean FORCE

all: test main

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: whole modulator at tt on the wide range
# ------------------------------------------------------------------------------

main: $(STAMP)
	signoff sim $(CONFIG) mod_wide --corner tt

# ------------------------------------------------------------------------------
# Tests of the project's own measurement code and faults
# ------------------------------------------------------------------------------

test: $(STAMP)
	python3 -m pytest -q tests

# ------------------------------------------------------------------------------
# Layout of the first integrator
# ------------------------------------------------------------------------------

layout: build/gds/int1.gds

build/gds/int1.gds: layout/int1.py $(wildcard spice/*.spice)
	mkdir -p build/gds
	$(KLAYOUT) -r layout/int1.py -rd out=$@

# ------------------------------------------------------------------------------
# Sign-off, every configuration
# ------------------------------------------------------------------------------

signoff: $(STAMP) layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Design-review benches, outside CI
# ------------------------------------------------------------------------------

review: $(STAMP)
	@for bench in amp_gain clkgen_phases quant_resolve; do \
	  for corner in $(CORNERS); do \
	    signoff sim $(REVIEW) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench at every crossing. A failing run is logged and
# the sweep goes on, so the table in doc/ can record it.
CROSSINGS       := benches/crossings.toml
CROSS_CORNERS   := ss_hot_low ff_hot_low ff_cold_high ss_cold_bcs ff_hot_wcs sf_typ fs_typ
CROSS_BENCHES   := settle stab1 stab2 amp_gain quant_resolve clkgen_phases boot_stress
CROSS_LOGS      := build/crossings

CROSS_RUNS      := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(CROSS_LOGS)/$(b).$(c).log))

crossings: $(CROSS_RUNS)
	@grep -l "^FAILED" $(CROSS_RUNS) || echo "every crossing run finished"

$(CROSS_LOGS)/%.log: $(STAMP) FORCE
	@mkdir -p $(CROSS_LOGS)
	@bench=$$(echo $* | cut -d. -f1); corner=$$(echo $* | cut -d. -f2); \
	if signoff sim $(CROSSINGS) $$bench --corner $$corner --out $(CROSS_LOGS)/$* > $@ 2>&1; \
	then echo "$$bench $$corner: done"; else echo "FAILED" >> $@; echo "$$bench $$corner: FAILED, see $@"; fi

FORCE:

clean:
	rm -rf build
