# daetrackhold

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/daetrackhold.toml
BENCHES := function sfdr settling offset power pm_hold pm_track noise startup
CORNER ?= tt
LAYOUT_CELLS := bias bootstrap_switch sampling_switches
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup layout typical test pytest signoff $(BENCHES) clean

all: typical

# Set up the Python environment
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Draw the blocks
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/common.py
	$(KLAYOUT) -r $<

# Run every bench at one corner
typical: setup layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Run one bench at one corner
$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the measurement tests, then sign-off on every configuration
test: pytest signoff

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		status=$${PIPESTATUS[0]}; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
		[ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build
