# ============================================================================
# Makefile                 netlists, logic builds and runs of onager-bridge
# ============================================================================
SHELL     := /bin/bash
PYTHON    ?= python3
PYTHON_EXE ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := exc_switch top_switch dac_array dac_driver fia latch
NETLISTS  := $(CELLS:%=build/%.spice)

.PHONY: all netlists layout layout-plot cosim synth model flow setup test convert datasheet clean

all: netlists layout cosim synth model

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the subcircuit line is checked
build/%.spice: cells/%.sch | build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

cells/dac_array.sch: cells/gen_dac_array.py
	$(PYTHON) $< > $@

# ----------------------------------------------------------------------------
# Comparator and DAC plate layouts
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/comparator.mag build/plate/plate.mag

# Magic exits 0 after a script error, so the log is checked too
build/layout/comparator.mag: layout/comparator.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl \
	  > comparator.log 2>&1 || { cat comparator.log; exit 1; }
	@! grep -qi 'error' build/layout/comparator.log || { cat build/layout/comparator.log; rm -f $@; exit 1; }
	@test -f $@ || { cat build/layout/comparator.log; echo "magic wrote no $@"; exit 1; }

# The plate has a folder of its own, since the rule above empties build/layout
build/plate/plate.mag: layout/plate.tcl build/dac_array.spice
	rm -rf build/plate
	mkdir -p build/plate
	cd build/plate && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/plate.tcl \
	  > plate.log 2>&1 || { cat plate.log; exit 1; }
	@! grep -qi 'error' build/plate/plate.log || { cat build/plate/plate.log; rm -f $@; exit 1; }
	@test -f $@ || { cat build/plate/plate.log; echo "magic wrote no $@"; exit 1; }

# pictures of the drawn cells for the docs, from the GDS that signoff writes
layout-plot: layout
	signoff extract signoff/comparator.toml comparator
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/comparator.gds doc/figures/comparator_layout.png
	signoff extract signoff/dac.toml plate
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/plate.gds doc/figures/plate_layout.png

# ----------------------------------------------------------------------------
# SAR logic
# ----------------------------------------------------------------------------
COSIM_SRC := rtl/sar_cosim.v rtl/sar_logic.sv

cosim: build/sar_cosim.so

# vlnggen names its library after the first .v source and may quit with
# status 0 on a failure, so the library and the d_cosim pin order are checked
build/sar_cosim.so: $(COSIM_SRC) | build
	rm -rf $@ build/sar_cosim_obj_dir
	cd build && ngspice vlnggen $(COSIM_SRC:%=../%) > sar_cosim.log 2>&1 \
	  || { cat sar_cosim.log; exit 1; }
	@test -f $@ || { cat build/sar_cosim.log; echo "vlnggen wrote no $@"; exit 1; }
	@test "$$(grep -o 'pins_[a-z]*' build/sar_cosim_obj_dir/outputs.h | tr '\n' ' ')" \
	  = "pins_digital pins_analog " \
	  || { echo "d_cosim output order differs from netlist/sar_logic_cosim.spice"; rm -f $@; exit 1; }

synth: build/sar_logic_hd.spice

build/sar_logic_hd.spice: synth/synth.sh synth/spice_netlist.py rtl/sar_logic.sv | build
	synth/synth.sh

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# parameters.sv goes first: its package serves every other model file
MODEL_SRC := model/parameters.sv model/sensor.sv model/dac.sv model/plate.sv \
             model/comparator.sv model/onager_model.sv rtl/sar_logic.sv

model: build/model/model_tb.vvp build/model/logic_tb.vvp build/model/reset_tb.vvp

build/model/model_tb.vvp: $(MODEL_SRC) benches/model_tb.sv
build/model/logic_tb.vvp: $(MODEL_SRC) benches/logic_tb.sv benches/frame_reference.svh
build/model/reset_tb.vvp: rtl/sar_logic.sv benches/reset_tb.sv benches/frame_reference.svh

# iverilog warns of real trouble here (widths, sensitivity), so a warning fails
build/model/model_tb.vvp build/model/logic_tb.vvp build/model/reset_tb.vvp:
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -I benches -o $@ $(filter %.sv,$^) 2> $(@:.vvp=.log) \
	  || { cat $(@:.vvp=.log); rm -f $@; exit 1; }
	@! grep -qi 'warning\|error' $(@:.vvp=.log) || { cat $(@:.vvp=.log); rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Place and route of the SAR logic
# ----------------------------------------------------------------------------
FLOW_SOURCES := rtl/sar_logic.sv flow/config.mk flow/constraint.sdc flow/corner_slack.tcl flow/run.sh
FLOW_REPORT  := build/flow/logs/sky130hd/sar_logic/base/6_report.log

flow: $(FLOW_REPORT)
	$(PYTHON) -m onager.flow_report build/flow

# The flow streams its GDS again on every make, so the final report is the
# target. A failed run leaves no report behind to pass for a finished one.
$(FLOW_REPORT): $(FLOW_SOURCES)
	flow/run.sh || { rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
CONVERT_TABLE := build/convert/spec/convert/tt/conversions.txt

# the conversions at tt, with their codes and the model's
# signoff sim exits 1 when any row of the bench is missed, so its status is
# not used. onager.convert writes the table only after every simulation and
# conversion has run, and --out empties the folder first, so a missing table
# is the failure.
convert: all
	signoff sim signoff/onager.toml convert --corner tt --out build/convert || true
	@test -f $(CONVERT_TABLE) || { echo "no $(CONVERT_TABLE): a conversion or its simulation failed"; exit 1; }
	@cat $(CONVERT_TABLE) $(dir $(CONVERT_TABLE))major.txt

# Datasheet curves and tables: the model at each corner, the comparator over
# common mode, the supply and the DAC against the supply. Each signoff sim
# exits 1 when one of its rows is missed, so its status is not used; the
# generator fails on any output that a run did not leave.
DATASHEET := build/datasheet

datasheet: all
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null \
	  || $(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib
	rm -rf $(DATASHEET)
	signoff sim signoff/onager.toml model --samples 0 --out $(DATASHEET)/model || true
	signoff sim signoff/onager.toml model --out $(DATASHEET)/model_seeds || true
	signoff sim signoff/onager.toml noise --at vcm=0.7,0.8,0.9,1.0,1.1 --out $(DATASHEET)/noise || true
	signoff sim signoff/onager.toml decision --out $(DATASHEET)/decision || true
	signoff sim signoff/onager.toml supply --corner tt --out $(DATASHEET)/supply || true
	signoff sim signoff/onager.toml dac --corner tt --at vdd=1.62,1.8,1.98 --out $(DATASHEET)/dac_supply || true
	$(PYTHON) -m onager.datasheet $(DATASHEET) doc/figures

setup:
	@$(PYTHON) -c 'import pytest' 2> /dev/null \
	  || $(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check pytest

# The ngspice and Icarus tests take most of the time, so each file of them
# runs in a pytest of its own beside the rest. Every log is printed, and any
# failed group fails the target.
TEST_APART := tests/test_sar_cosim.py tests/test_model.py
TEST_LOGS  ?= build/tests

test: all setup
	@mkdir -p $(TEST_LOGS); pids=(); \
	for group in $(TEST_APART) rest; do \
	  if [ $$group = rest ]; then arguments="tests $(TEST_APART:%=--ignore=%)"; else arguments=$$group; fi; \
	  $(PYTHON) -m pytest -q -p no:cacheprovider $$arguments \
	    > $(TEST_LOGS)/$$(basename $$group .py).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for group in $(TEST_APART) rest; do \
	  echo "== $$group"; cat $(TEST_LOGS)/$$(basename $$group .py).log; \
	done; \
	exit $$status

build $(HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf build
