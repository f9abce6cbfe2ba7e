# ============================================================================
# Makefile                 netlists, logic builds and runs of onager-bridge
# ============================================================================
SHELL     := /bin/bash
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := exc_switch top_switch dac_array dac_driver fia latch
NETLISTS  := $(CELLS:%=build/%.spice)

.PHONY: all netlists cosim synth test convert clean

all: netlists cosim synth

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
# SAR logic
# ----------------------------------------------------------------------------
cosim:

synth:

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

build $(HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf build
