# daetrackhold

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/daetrackhold.toml
DIFF_CONFIG := signoff/daetrackhold_diff.toml
BENCHES := function sfdr settling offset power pm_hold pm_track noise startup
DIFF_BENCHES := opamp_fd diff_function diff_sfdr diff_settling diff_cm_step diff_offset diff_power \
	diff_pm_hold diff_stage1 diff_pm_track diff_noise diff_psrr diff_startup diff_recovery
CORNER ?= tt
LEAVES := bias clock_gen opamp bootstrap_switch sampling_switches
DIFF_LEAVES := bias clock_gen_diff opamp_fd bootstrap_switch sampling_switches
LAYOUT_CELLS := $(sort $(LEAVES) $(DIFF_LEAVES)) daetrackhold_core daetrackhold_diff_core
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
MERGED := build/merged/daetrackhold_diff_core.spice
MODEL_SOURCES := model/daetrackhold_model.sv model/daetrackhold_model_tb.sv
MODEL := build/model/daetrackhold_model
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SWEEPS := build/sweeps
SWEEP_JOBS ?= 3
CROSSINGS := ss_cold_high ff_hot_low ff_wcs ss_bcs
CORNERS := tt ss_hot ss_cold ff_cold
RUN ?= build/signoff/daetrackhold
ZERO_CORNERS := $(CORNERS) ff_wcs ss_bcs
ZERO_RUNS := $(foreach corner,$(ZERO_CORNERS),settling:$(corner) pm_hold:$(corner))
FIXED_RZ := -D opamp=benches/fixtures/opamp_fixed_rz.spice
# Sides of 36.46 um make the load 2 pF at tt
TWO_PF := --at load_side=36.46u

.PHONY: all setup layout model typical diff_typical test pytest signoff $(BENCHES) clean diff_stress diff_powerup crossings overrange vbp_filter stress zero_tracking zero_compare psrr plots zero_plot steps

all: typical

# Set up the Python environment
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Draw the blocks
layout: $(GDS)

# Give each KLayout run its own temporary folder, because the kit's PCell library writes and
# deletes files of fixed names there, and parallel runs would collide.
build/gds/%.gds: layout/%.py layout/common.py
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r $<; status=$$?; rm -rf $$tmp; exit $$status

# Draw both clock generators with one script, each at its own netlist's sizes
build/gds/clock_gen.gds: ip/clock_gen.spice

build/gds/clock_gen_diff.gds: layout/clock_gen.py layout/common.py ip/clock_gen_diff.spice
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -rd cell=clock_gen_diff -r $<; status=$$?; rm -rf $$tmp; exit $$status

# Assemble the drawn blocks
build/gds/daetrackhold_core.gds: layout/assembly.py $(LEAVES:%=build/gds/%.gds)
build/gds/daetrackhold_diff_core.gds: layout/assembly.py $(DIFF_LEAVES:%=build/gds/%.gds)

# Extract the differential track-and-hold and join each transistor's fingers for its benches
# Magic writes every finger as a transistor of its own, which made a differential record three times slower.
$(MERGED): build/gds/daetrackhold_diff_core.gds scripts/merge_fingers.py $(wildcard ip/*.spice)
	signoff extract signoff/daetrackhold_diff_core.toml daetrackhold_diff_core
	mkdir -p $(dir $@)
	$(PYTHON) scripts/merge_fingers.py build/extracted/daetrackhold_diff_core.spice $@ \
		--schematic ip --top daetrackhold_diff_core

# Build the real-number model and its testbench
model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	mkdir -p build/model/obj
	verilator --binary -Wall --build-jobs 1 --Mdir build/model/obj --top-module daetrackhold_model_tb \
		-o daetrackhold_model $(MODEL_SOURCES)
	cp build/model/obj/daetrackhold_model $@

# Run every bench at one corner
typical: setup layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Run every differential bench at one corner
diff_typical: setup layout $(MERGED)
	signoff sim $(DIFF_CONFIG) $(DIFF_BENCHES) --corner $(CORNER) -j $$(nproc)

# Run one bench at one corner
$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the measurement tests, then sign-off on every configuration
test: pytest signoff

pytest: setup model
	$(VENV)/bin/python -m pytest -q tests

# CPU seconds of each large configuration, which size their shares of the cores: the single-ended
# one from the clean-clone run of commit 822863c, the differential one from the signoff run of commit 1021c98
SIGNOFF_CPU := $(CONFIG)=2850 $(DIFF_CONFIG)=2711

signoff: setup layout model $(MERGED)
	scripts/signoff_all.sh $(SIGNOFF_CPU) -- $(filter-out $(CONFIG) $(DIFF_CONFIG) %.limits.toml,$(CONFIGS))

# Sweeps outside CI
# Each runs one bench at one corner per core, SWEEP_JOBS at once, and leaves
# every run's folder and a summary.txt under build/sweeps/.

# Run each block's shortest bench at the crossings of the corners
crossings: setup
	sweeps/run.sh sweeps/crossings.toml $(SWEEPS)/crossings $(SWEEP_JOBS) "--samples 0" \
		$(foreach corner,$(CROSSINGS),function:$(corner) startup:$(corner) pm_hold:$(corner)) \
		pm_track:ss_bcs settling:ff_wcs sfdr:ss_bcs

# Step the input beyond the span and back
overrange: setup
	sweeps/run.sh sweeps/overrange.toml $(SWEEPS)/overrange $(SWEEP_JOBS) "" \
		overrange:ss_cold overrange:ff_cold

# Compare settling with and without the op-amp's vbp filter
vbp_filter: setup
	rm -rf $(SWEEPS)/vbp_filter/ip && mkdir -p $(SWEEPS)/vbp_filter
	cp -r ip $(SWEEPS)/vbp_filter/ip
	patch -p1 -s -d $(SWEEPS)/vbp_filter < sweeps/no_vbp_filter.patch
	sweeps/run.sh sweeps/vbp_filter.toml $(SWEEPS)/vbp_filter/with $(SWEEP_JOBS) "--schematic" \
		vbp_filter:ss_cold vbp_filter:tt
	sweeps/run.sh sweeps/vbp_filter.toml $(SWEEPS)/vbp_filter/without $(SWEEP_JOBS) \
		"--schematic -D ip=$(SWEEPS)/vbp_filter/ip" vbp_filter:ss_cold vbp_filter:tt

# Ripple vdd under the sfdr record at 1.09 and 4.06 MHz, on the extracted layout
psrr: setup layout
	sweeps/run.sh sweeps/psrr.toml $(SWEEPS)/psrr $(SWEEP_JOBS) "--at ripple_cycles=7,26" psrr:tt psrr:ss_hot

# Read Rz*gm6 and the zero at the four corners, on the schematic
zero_tracking: setup
	sweeps/run.sh sweeps/zero_tracking.toml $(SWEEPS)/zero_tracking $(SWEEP_JOBS) "--schematic" \
		$(foreach corner,$(CORNERS),zero_tracking:$(corner))

# Compare the tracking nulling transistor with a fixed resistor, on the schematic
# A missed row is a result for the fixed resistor and for the 2 pF load, so those sweeps are judged by
# the table, which needs every figure.
zero_compare: setup
	rm -rf $(SWEEPS)/zero_compare
	sweeps/run.sh sweeps/zero_compare.toml $(SWEEPS)/zero_compare/tracking/1pf $(SWEEP_JOBS) "--schematic --samples 0" \
		$(ZERO_RUNS) $(foreach corner,$(ZERO_CORNERS),zero_compare:$(corner))
	ROWS_MAY_MISS=1 sweeps/run.sh sweeps/zero_compare.toml $(SWEEPS)/zero_compare/tracking/2pf $(SWEEP_JOBS) \
		"--schematic --samples 0 $(TWO_PF)" $(ZERO_RUNS)
	ROWS_MAY_MISS=1 sweeps/run.sh sweeps/zero_compare.toml $(SWEEPS)/zero_compare/fixed/1pf $(SWEEP_JOBS) \
		"--schematic --samples 0 $(FIXED_RZ)" $(ZERO_RUNS) $(foreach corner,$(ZERO_CORNERS),zero_compare:$(corner))
	ROWS_MAY_MISS=1 sweeps/run.sh sweeps/zero_compare.toml $(SWEEPS)/zero_compare/fixed/2pf $(SWEEP_JOBS) \
		"--schematic --samples 0 $(FIXED_RZ) $(TWO_PF)" $(ZERO_RUNS)
	python3 -m measure.zero_compare $(SWEEPS)/zero_compare $(SWEEPS)/zero_compare/table.csv

# Draw the datasheet plots from a sign-off run and the comparison table
plots: setup
	PYTHONPATH=. python3 doc/plots.py --run $(RUN) --zero-table $(SWEEPS)/zero_compare/table.csv

# Draw only the nulling-element plot, from the comparison table
zero_plot: setup
	PYTHONPATH=. python3 doc/plots.py --zero-only --zero-table $(SWEEPS)/zero_compare/table.csv

# Time the long benches at several largest time steps
steps: setup layout
	sweeps/steps.sh $(CONFIG) sweeps/steps.list $(SWEEPS)/steps $(SWEEP_JOBS)

# List the device stress of the function bench at every corner
stress: setup
	sweeps/run.sh $(CONFIG) $(SWEEPS)/stress $(SWEEP_JOBS) "" $(foreach corner,$(CORNERS),function:$(corner))
	@grep -h "above rating\|stress_v" $(SWEEPS)/stress/function_*/spec/function/*/post.log

# Power the differential track-and-hold up from a 10 us supply ramp with everything running
diff_powerup: setup layout $(MERGED)
	sweeps/run.sh sweeps/diff_powerup.toml $(SWEEPS)/diff_powerup $(SWEEP_JOBS) "" \
		$(foreach corner,$(CORNERS),diff_powerup:$(corner))

# List the device stress of the differential track-and-hold with each input at its limit
diff_stress: setup layout $(MERGED)
	sweeps/run.sh sweeps/diff_stress.toml $(SWEEPS)/diff_stress $(SWEEP_JOBS) "" diff_stress:ff_cold
	@grep -h "above rating\|stress_v" $(SWEEPS)/diff_stress/diff_stress_ff_cold/spec/diff_stress/*/post.log

clean:
	rm -rf build
