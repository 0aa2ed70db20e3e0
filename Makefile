# Residue amplifier

CORNER ?= typical
CONFIG := signoff/residue_amp.toml
BENCHES := gain offset noise energy droop sine sine_corners startup idle trim_weights
SIM := signoff sim $(CONFIG)
VENV := build/venv
PYTHON := $(VENV)/bin/python
LAYOUT := build/layout/integrator.gds build/layout/cm_detect.gds
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Give the tools a home folder where HOME is unset: Magic's extraction crashes without one
export HOME ?= $(CURDIR)/build/home
$(shell mkdir -p "$(HOME)")

.PHONY: all setup tables budget compare layout layout-plots test check signoff main block crossings wiring range $(BENCHES)

all: budget layout

# Python environment for the sizing, the measurement scripts and the tests
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest klayout gdstk psutil
	touch $@

# Sizing tables and error budget
tables: build/sizing/.done

build/sizing/.done: sizing/gmid.py $(VENV)/.done
	$(PYTHON) sizing/gmid.py
	touch $@

budget: tables
	$(PYTHON) sizing/budget.py

# Error budget beside the gain bench at three corners and the energy bench, outside CI
compare: tables
	$(PYTHON) sizing/compare.py

# Integrator and cm_detect drawn with the kit's devices, and their plots for doc/
layout: $(LAYOUT)

$(LAYOUT) &: layout/core.py spice/integrator.sp spice/cm_detect.sp $(VENV)/.done
	$(PYTHON) layout/core.py

layout-plots: layout
	$(PYTHON) layout/plot.py

# One bench at one corner, for example: make gain CORNER=slow
$(BENCHES): $(VENV)/.done $(LAYOUT)
	$(SIM) $@ --corner $(CORNER)

# One block bench at one corner, for example: make block BENCH=cm_detect CORNER=slow
block:
	python3 benches/blocks/run.py $(BENCH) $(CORNER)

# Every block bench, and the whole circuit's gain and sine, at the crossings of the ranges, outside CI
crossings: $(VENV)/.done $(LAYOUT)
	python3 benches/blocks/crossings.py

# Detect block bench with the sense node's wiring at none, the drawn value and twice that, outside CI
wiring:
	python3 benches/blocks/detect_wiring.py

# Sampled sine at typical over input common mode, source resistance and clock duty, outside CI
range:
	python3 benches/range.py

# Main job: the 250 MS/s sine at typical, conversion by conversion
# signoff sim exits non-zero when a row is missed, which the conversions below still show; the
# grep fails where the bench printed no conversion
main: $(VENV)/.done $(LAYOUT)
	-$(SIM) sine --corner typical
	@grep '^conversion' build/signoff/residue_amp.sim.sine/spec/sine/typical/post.log

# Tests and sign-off, as CI runs them
test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.done
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config -j $$(nproc) || status=1; \
	done; exit $$status

check: test signoff
