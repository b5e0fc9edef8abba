# ============================================================================
# Makefile    padtrim build, benches and tests
# ============================================================================

SHELL      := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON     ?= python3
CONFIG     := signoff/padtrim.toml
CORNER     ?= tt
SAMPLES    ?= 0
BUILD      := build
LOGIC      := $(BUILD)/logic
KIT_HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_V      := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
RTL        := rtl/padtrim_logic.sv
BENCHES    := channel step loop droop power noise memory decision model agreement core comparator

export TMPDIR := /tmp

.PHONY: all logic layout layout-png crossings logic-bench test signoff $(addprefix sim-,$(BENCHES)) late-ibias refresh-run memory-seeds clean

all: logic layout

# ----------------------------------------------------------------------------
# Logic: one slice for the transistor benches, four for the group
# ----------------------------------------------------------------------------

logic: $(LOGIC)/padtrim_logic.spice $(LOGIC)/padtrim_logic4.v $(LOGIC)/padtrim_logic_cosim.vvp

$(LOGIC)/padtrim_logic.json: $(RTL) scripts/synth_logic.tcl
	@mkdir -p $(LOGIC)
	CHANNELS=1 OUT=$(LOGIC)/padtrim_logic yosys -q -l $(LOGIC)/synth1.log -c scripts/synth_logic.tcl

$(LOGIC)/padtrim_logic4.v: $(RTL) scripts/synth_logic.tcl
	@mkdir -p $(LOGIC)
	CHANNELS=4 OUT=$(LOGIC)/padtrim_logic4 yosys -q -l $(LOGIC)/synth4.log -c scripts/synth_logic.tcl

$(LOGIC)/padtrim_logic.spice: $(LOGIC)/padtrim_logic.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
	    --top padtrim_logic --rtl $(RTL) --output $@

# Event-driven view for the long benches: the same gates in Icarus through
# d_cosim, with kit cells as transistors at every port
$(LOGIC)/padtrim_logic_mixed.spice $(LOGIC)/padtrim_logic_cosim.v &: $(LOGIC)/padtrim_logic.json scripts/logic_cosim.py
	$(PYTHON) scripts/logic_cosim.py $< --top padtrim_logic --rtl $(RTL) \
	    --verilog $(LOGIC)/padtrim_logic_cosim.v --spice $(LOGIC)/padtrim_logic_mixed.spice

$(LOGIC)/padtrim_logic_cosim.vvp: $(LOGIC)/padtrim_logic_cosim.v $(LOGIC)/padtrim_logic_mixed.spice
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s padtrim_logic_cosim -o $@ \
	    $(KIT_V) $(LOGIC)/padtrim_logic.v $<

# ----------------------------------------------------------------------------
# Drawn core: Magic batch run of the layout script, GDS in build/layout
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout

layout: $(LAYOUT_DIR)/padtrim_core.gds

$(LAYOUT_DIR)/padtrim_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/padtrim_core.tcl \
	    > magic.log 2>&1 || { tail -20 magic.log >&2; exit 1; }
	@test -s $@ || { echo "the layout script wrote no $@" >&2; exit 1; }

# Picture of the drawn core for the datasheet (generated, committed)
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR)/padtrim_core.gds doc/padtrim_core_layout.png

# ----------------------------------------------------------------------------
# Logic bench: self-checking run of four slices, reset test of RTL and gates
# ----------------------------------------------------------------------------

LOGIC_SIM := $(BUILD)/logic-sim

logic-bench: logic
	@mkdir -p $(LOGIC_SIM)
	@iverilog -g2012 -o $(LOGIC_SIM)/logic_tb.vvp $(RTL) bench/logic/channel_model.sv bench/logic/logic_tb.sv
	@vvp -n $(LOGIC_SIM)/logic_tb.vvp > $(LOGIC_SIM)/logic_tb.log
	@grep -E '^(FAIL|failures)' $(LOGIC_SIM)/logic_tb.log || true
	@grep -q '^failures = ' $(LOGIC_SIM)/logic_tb.log
	@total=0; \
	for view in rtl1 rtl4 gates1 gates4; do \
	    slices=$${view: -1}; \
	    case $$view in \
	        rtl*)   sources="$(RTL)"; defines="" ;; \
	        gates1) sources="$(KIT_V) $(LOGIC)/padtrim_logic.v"; defines="-DFUNCTIONAL -DUNIT_DELAY=#1 -DGATES" ;; \
	        gates4) sources="$(KIT_V) $(LOGIC)/padtrim_logic4.v"; defines="-DFUNCTIONAL -DUNIT_DELAY=#1 -DGATES" ;; \
	    esac; \
	    iverilog -g2012 $$defines -Preset_tb.CHANNELS=$$slices -s reset_tb \
	        -o $(LOGIC_SIM)/reset_$$view.vvp $$sources bench/logic/reset_tb.sv 2> $(LOGIC_SIM)/reset_$$view.build.log; \
	    vvp -n $(LOGIC_SIM)/reset_$$view.vvp > $(LOGIC_SIM)/reset_$$view.log; \
	    count=$$(sed -n 's/^unknown_outputs = \([0-9]\+\)$$/\1/p' $(LOGIC_SIM)/reset_$$view.log); \
	    [ -n "$$count" ] || { echo "reset test $$view printed no count" >&2; exit 1; }; \
	    echo "reset test $$view: $$count unknown output bits"; \
	    total=$$((total + count)); \
	done; \
	echo "unknown_outputs = $$total"

# ----------------------------------------------------------------------------
# Flow: the four slices through the kit's stock OpenROAD flow, in build/flow
# ----------------------------------------------------------------------------

.PHONY: flow

flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Agreement run inputs, generated from their schedules and committed
# ----------------------------------------------------------------------------

AGREEMENT_INPUTS := bench/stimulus/agreement_inputs.inc bench/stimulus/agreement_calibrate_inputs.inc

$(AGREEMENT_INPUTS): bench/stimulus/%_inputs.inc: scripts/stimulus.py
	$(PYTHON) scripts/stimulus.py $* --output $@

# ----------------------------------------------------------------------------
# Benches at one corner, while designing
# ----------------------------------------------------------------------------

$(addprefix sim-,$(BENCHES)): sim-%: logic layout
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples $(SAMPLES)

# Recorded run: IBIAS 9 us after RST_N at tt, kept in runs/
late-ibias: logic layout
	@mkdir -p runs
	echo "# written by make late-ibias: schematic netlists, tt, no mismatch" > runs/late_ibias_tt.txt
	signoff sim $(CONFIG) late_ibias --corner tt --samples 0 --out $(BUILD)/signoff/late_ibias \
	    | tee -a runs/late_ibias_tt.txt

# Recorded run: a refresh of code 2047 at ff and the drift after it, kept in runs/
refresh-run: logic layout
	@mkdir -p runs $(BUILD)/signoff
	echo "# generated by make refresh-run: extracted core, other blocks from their schematics, ff, no mismatch" > runs/refresh_ff.txt
	echo "# the droop rate is the run's own, over the 20 us hold after the refresh" >> runs/refresh_ff.txt
	/usr/bin/time -f "%U" -o $(BUILD)/signoff/refresh_cpu.txt \
	    signoff sim $(CONFIG) refresh --corner ff --samples 0 --out $(BUILD)/signoff/refresh \
	    | tee -a runs/refresh_ff.txt
	echo "# CPU time of the run: $$(cat $(BUILD)/signoff/refresh_cpu.txt) s user" >> runs/refresh_ff.txt

# Recorded runs: the memory bench with ten mismatch samples a corner, kept in runs/
memory-seeds:
	@mkdir -p runs
	echo "# written by make memory-seeds: schematic netlists, nominal and ten mismatch samples a corner" > runs/memory_seeds.txt
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) memory --corner $$corner --samples 10 --out $(BUILD)/signoff/memory_seeds_$$corner \
	        | tee -a runs/memory_seeds.txt; \
	done

# Recorded runs: each block's shortest bench at the range crossings, kept in runs/
crossings: logic layout
	@mkdir -p runs
	$(PYTHON) scripts/crossings.py --output runs/crossings.txt

# ----------------------------------------------------------------------------
# Datasheet plots, generated at tt and committed with scripts/plots.py
# ----------------------------------------------------------------------------

PLOTS_DIR := $(BUILD)/plots

# The benches run one after another, one ngspice process at a time. The noise,
# loop and calibration plots rerun a copy of the bench's deck with a wrdata
# added, and the noise plot also writes the spectra that the tester's tests
# read.
.PHONY: plots
plots: logic layout
	@mkdir -p $(PLOTS_DIR)
	$(PYTHON) scripts/plots.py linearity --out doc/linearity.png
	signoff sim $(CONFIG) noise --corner tt,ff --samples 0 -j 1 --out $(PLOTS_DIR)/noise
	$(PYTHON) scripts/plots.py noise --run $(PLOTS_DIR)/noise/spec/noise/tt --run $(PLOTS_DIR)/noise/spec/noise/ff \
	    --work $(PLOTS_DIR)/noise_copy --record tests/cases/tester --out doc/noise.png
	signoff sim $(CONFIG) loop --corner tt --samples 0 --out $(PLOTS_DIR)/loop
	$(PYTHON) scripts/plots.py loop --run $(PLOTS_DIR)/loop/spec/loop/tt \
	    --work $(PLOTS_DIR)/loop_copy --out doc/loop.png
	signoff sim $(CONFIG) step --corner tt --samples 0 --out $(PLOTS_DIR)/step
	$(PYTHON) scripts/plots.py step --run $(PLOTS_DIR)/step/spec/step/tt --out doc/step.png
	signoff sim $(CONFIG) channel --corner tt --samples 0 --out $(PLOTS_DIR)/channel
	$(PYTHON) scripts/plots.py calibration --run $(PLOTS_DIR)/channel/spec/channel/tt \
	    --work $(PLOTS_DIR)/calibration_copy --out doc/calibration.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# A distribution's Python is externally managed (PEP 668) and may lack
# pytest, so the tests then run in a virtual environment under build/ that
# sees the system's packages and adds pytest alone.
VENV := $(BUILD)/venv

test: logic
	@if $(PYTHON) -c 'import pytest' 2> /dev/null; then \
	    tester=$(PYTHON); \
	else \
	    [ -x $(VENV)/bin/python ] || $(PYTHON) -m venv --system-site-packages $(VENV); \
	    $(VENV)/bin/python -c 'import pytest' 2> /dev/null || $(VENV)/bin/python -m pip install --quiet pytest; \
	    tester=$(VENV)/bin/python; \
	fi; \
	$$tester -m pytest -q tests

signoff: logic layout
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
