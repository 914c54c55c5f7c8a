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

.PHONY: all main test layout signoff review faults clean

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
	@for bench in amp_gain amp_noise clkgen_phases quant_resolve int1_hold; do \
	  for corner in $(CORNERS); do \
	    signoff sim $(REVIEW) $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
