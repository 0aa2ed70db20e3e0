# Residue amplifier

CORNER ?= typical
CONFIG := signoff/residue_amp.toml
BENCHES := gain offset noise energy droop sine sine_corners startup idle
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all tables budget test check signoff main $(BENCHES)

all: budget

# Sizing tables and error budget
tables: build/sizing/.done

build/sizing/.done: sizing/gmid.py
	$(PYTHON) sizing/gmid.py
	touch $@

budget: tables
	$(PYTHON) sizing/budget.py

# One bench at one corner, for example: make gain CORNER=slow
$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# Main job: the 250 MS/s sine at typical, conversion by conversion
main:
	$(SIM) sine --corner typical
	@grep '^conversion' build/signoff/residue_amp.sim.sine/spec/sine/typical/post.log

# Tests and sign-off, as CI runs them
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config -j $$(nproc) || status=1; \
	done; exit $$status

check: test signoff
