# ------------------------------------------------------------------------------
# Makefile   Leota build, benches and tests
# ------------------------------------------------------------------------------
BUILD   := build
CORNERS := tt ss_cold ss_hot sf_cold ff_cold
MAIN    := sparam p1db bbm switching idle
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := $(BUILD)/venv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := leota_core

# Measurement scripts run as python3 from PATH, so every target that simulates
# puts the project's environment first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl venv tt test device layout png

all: rtl

# ==============================================================================
# Python environment for the measurement scripts
# ==============================================================================
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ==============================================================================
# Sequencer for d_cosim
# ==============================================================================
rtl: $(BUILD)/rtl/leota_seq.vvp

$(BUILD)/rtl/leota_seq.vvp: rtl/leota_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ==============================================================================
# Main benches at the typical corner
# ==============================================================================
tt: rtl venv
	for bench in $(MAIN); do signoff sim signoff/leota.toml $$bench --corner tt || exit 1; done

# ==============================================================================
# Tests and sign-off, as CI runs them
# ==============================================================================
test: rtl venv layout
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ==============================================================================
# Device figures, five corners
# ==============================================================================
device: venv
	for corner in $(CORNERS); do signoff sim signoff/leota.toml device --corner $$corner || exit 1; done

# ==============================================================================
# Layouts from their Magic scripts, and their pictures
# ==============================================================================
layout: $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/leota_rhigh.gds: layout/rhigh.py
	mkdir -p $(dir $@)
	klayout -zz -r $< -rd out=$@

$(BUILD)/gds/leota_core.gds: $(BUILD)/gds/leota_rhigh.gds

$(BUILD)/gds/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

png: layout
	for cell in $(LAYOUT_CELLS); do klayout -zz -r layout/png.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; done
