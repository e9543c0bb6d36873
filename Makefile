# ------------------------------------------------------------------------------
# Makefile   Leota build, benches and tests
# ------------------------------------------------------------------------------
BUILD        := build
CORNERS      := tt ss_cold ss_hot sf_cold ff_cold
MAIN         := sparam p1db bbm switching idle
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV         := $(BUILD)/venv
LAYOUT_CELLS := leota_core leota_ls
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Measurement scripts run as python3 from PATH, so every target that simulates
# puts the project's environment first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all rtl rtl-test venv netlists tt test device model seq flow crossings layout png
.PHONY: sweeps sweep-compression sweep-sparam sweep-spiral sweep-switching sweep-model-switching sweep-body plots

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
# Sequencer start from every register state
# ==============================================================================
# The start test must pass on the sequencer and fail on its planted copy.
START_TB := tests/rtl/leota_seq_start_tb.sv
PLANTED  := $(BUILD)/rtl/planted

rtl-test: rtl/leota_seq.sv $(START_TB)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/start.vvp rtl/leota_seq.sv $(START_TB)
	vvp -n $(BUILD)/rtl/start.vvp
	rm -rf $(PLANTED) && mkdir -p $(PLANTED)/rtl
	cp rtl/leota_seq.sv $(PLANTED)/rtl/
	cd $(PLANTED) && patch -s -p1 < $(CURDIR)/tests/cases/seq_registered_enables.patch
	iverilog -g2012 -o $(PLANTED)/start.vvp $(PLANTED)/rtl/leota_seq.sv $(START_TB)
	if vvp -n $(PLANTED)/start.vvp > $(PLANTED)/start.log 2>&1 \
	    || ! grep -q "both enables high" $(PLANTED)/start.log; then \
	    echo "start test missed seq_registered_enables"; exit 1; \
	fi
	echo "start test caught seq_registered_enables"

# ==============================================================================
# Sequencer bench around the model, and the flow with its layout picture
# ==============================================================================
FLOW_GDS := $(BUILD)/flow/results/ihp-sg13g2/leota_seq/base/6_final.gds

seq: venv
	benches/seq.sh

flow: venv
	flow/run.sh
	klayout -zz -rd cell=leota_seq -rd gds=$(FLOW_GDS) -rd png=doc/leota_seq_flow.png -rd width=800 -r layout/png.py

# ==============================================================================
# Main benches at the typical corner
# ==============================================================================
tt: rtl venv layout
	for bench in $(MAIN); do signoff sim signoff/leota.toml $$bench --corner tt || exit 1; done

# ==============================================================================
# Tests and sign-off, as CI runs them
# ==============================================================================
test: rtl rtl-test venv layout
	python3 -m pytest -q tests
	python3 layout/wells.py $(BUILD)/gds/leota_core.gds spice/leota_wells.spice
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ==============================================================================
# Device figures, five corners
# ==============================================================================
device: venv layout
	for corner in $(CORNERS); do signoff sim signoff/leota.toml device --corner $$corner || exit 1; done

# ==============================================================================
# Timed model fitted and checked at the typical corner
# ==============================================================================
model: rtl venv layout
	signoff sim signoff/leota.toml model --corner tt

# ==============================================================================
# Arm and well netlists, typed out from the device table
# ==============================================================================
ARM_NETLISTS := spice/leota_arm_tx.spice spice/leota_arm_rx.spice spice/leota_wells.spice

netlists: $(ARM_NETLISTS)

$(ARM_NETLISTS) &: spice/arms.py spice/leota_devices.tab
	python3 spice/arms.py

# ==============================================================================
# Layout, drawn by Magic Tcl scripts
# ==============================================================================
layout: netlists $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

png: $(LAYOUT_CELLS:%=doc/%.png)

# Magic waits at its prompt after a script error, so stdin is closed and the
# GDS is checked for.
$(BUILD)/gds/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1
	test -s $@ || (tail -20 $(BUILD)/layout/$*.log; exit 1)

$(BUILD)/gds/leota_ls.gds: $(BUILD)/layout/leota_rdelay.gds

$(BUILD)/layout/leota_rdelay.gds: layout/rhigh_ls.py
	mkdir -p $(dir $@)
	klayout -zz -rd output=$@ -r $<

$(BUILD)/gds/leota_core.gds: $(BUILD)/gds/leota_rhigh.gds spice/leota_devices.tab

$(BUILD)/gds/leota_rhigh.gds: layout/rhigh_core.py
	mkdir -p $(dir $@)
	klayout -zz -r $< -rd out=$@

doc/%.png: $(BUILD)/gds/%.gds layout/png.py
	klayout -zz -rd cell=$* -rd gds=$< -rd png=$@ -r layout/png.py

# ==============================================================================
# Long switching record of the model, outside CI
# ==============================================================================
SWITCHING_RECORD := doc/records/model_switching.csv

sweep-model-switching:
	mkdir -p $(BUILD)/record $(dir $(SWITCHING_RECORD))
	iverilog -g2012 -I model -o $(BUILD)/record/switching.vvp \
	    rtl/leota_seq.sv model/leota_model.sv tests/rtl/leota_model_switching_tb.sv
	vvp -n $(BUILD)/record/switching.vvp +record=$(BUILD)/record/switching.csv
	tail -n 1 $(BUILD)/record/switching.csv | grep -q ' rows, '
	cp $(BUILD)/record/switching.csv $(SWITCHING_RECORD)

# ==============================================================================
# Range crossings, outside CI
# ==============================================================================
crossings: rtl venv layout
	signoff run crossings/leota_crossings.toml

# ==============================================================================
# Sweeps, outside CI
# ==============================================================================
# Each sweep keeps its table in doc/records, failed runs included.
SWEEPS        := sweeps/leota_sweeps.toml
RECORDS       := doc/records
SWEEP         := python3 sweeps/sweep.py
CURVE_CORNERS := tt ss_hot
CURVE_POWERS  := 0:24:2
SPIRAL_RSH    := 0.0075,0.011,0.0145,0.022,0.033,0.044
BODY_FORMS    := 1,2,3,4,5
DRAWN_FORMS   := 2,3,4

sweeps: sweep-compression sweep-sparam sweep-spiral sweep-switching sweep-body

sweep-compression: rtl venv layout
	status=0; for corner in $(CURVE_CORNERS); do \
	    $(SWEEP) $(RECORDS)/compression_$$corner.csv curve.csv "measure/p1db.py --curve $(CURVE_POWERS)" -- \
	        signoff sim $(SWEEPS) compression --corner $$corner -j 1 || status=1; \
	done; exit $$status

sweep-sparam: rtl venv layout
	$(SWEEP) $(RECORDS)/sparam_wide.csv wide.csv "benches/sparam_wide.sp and measure/sparam_wide.py" -- \
	    signoff sim $(SWEEPS) sparam_wide --corner tt,ss_hot -j 2

sweep-spiral: rtl venv layout
	$(SWEEP) $(RECORDS)/spiral_q.csv summary.csv "benches/sparam_wide.sp and measure/sparam_wide.py" -- \
	    signoff sim $(SWEEPS) sparam_wide --corner tt --at tm2_rsh=$(SPIRAL_RSH) -j 2

# Every body form is compared on the schematic, and the forms with wells
# again on the extracted core, whose ring and well wiring the schematic
# lacks. Each form sweeps its spirals inside one run, and --at sets the form
# as a deck .param.
sweep-body: venv netlists layout
	$(SWEEP) $(RECORDS)/body_forms.csv body_forms.csv "benches/body_forms.sp and measure/body_forms.py" -- \
	    signoff sim $(SWEEPS) body_forms --schematic --corner ss_hot --at form=$(BODY_FORMS) -j 2
	$(SWEEP) $(RECORDS)/body_forms_extracted.csv body_forms.csv "benches/body_forms.sp and measure/body_forms.py" -- \
	    signoff sim $(SWEEPS) body_forms --corner ss_hot --at form=$(DRAWN_FORMS) -j 2

# The switching bench is the sign-off's own, and its envelope is decimated into
# the record.
sweep-switching: rtl venv layout
	$(SWEEP) $(RECORDS)/switching_tt.csv envelope.csv "benches/switching.sp and sweeps/envelope.py" \
	    --post "python3 sweeps/envelope.py" -- signoff sim signoff/leota.toml switching --corner tt -j 1

# ==============================================================================
# Plots of the records
# ==============================================================================
plots: venv
	python3 doc/plots.py
