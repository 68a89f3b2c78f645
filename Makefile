PYTHON ?= python3
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CELLS := csdac9_seg csdac9_slice csdac9_bias csdac9_array
GDS := $(CELLS:%=build/gds/%.gds) build/gds/csdac9.gds
SPICE := $(CELLS:%=build/spice/%.spice) build/spice/csdac9.spice
LIBRARY := $(wildcard cusplace/*.py)

.PHONY: all install sizing schematic layout check-layout encoder test signoff clean

all: $(SPICE) $(GDS)

# INSTALL
install: build/.installed
build/.installed: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# SIZING
sizing: build/sizing.json
build/sizing.json: build/.installed blocks/csdac9/sizing.py
	$(PYTHON) -m blocks.csdac9.sizing

# SCHEMATIC
schematic: $(SPICE)
$(SPICE) &: build/sizing.json blocks/csdac9/schematic.py cusplace/netlist.py
	$(PYTHON) -m blocks.csdac9.schematic

# LAYOUT
layout: $(GDS)
$(GDS) &: build/sizing.json blocks/csdac9/layout.py $(LIBRARY)
	$(PYTHON) -m blocks.csdac9.layout

# LAYOUT CHECK
check-layout: build/gds/csdac9.gds
	$(PYTHON) -m cusplace.check build/gds/csdac9.gds

# ENCODER
ENCODER_CASES := ramp held random deltasigma
ENCODER_TRACES := $(ENCODER_CASES:%=build/dem/%.trace)
encoder: $(ENCODER_TRACES) build/.installed
	for case in $(ENCODER_CASES); do \
	  $(PYTHON) -m cusplace.dem.check build/dem/$$case.trace --codes tests/cases/encoder/$$case.codes \
	    $$([ $$case = random ] && echo --ratio) || exit 1; \
	done
build/dem/encoder.vvp: rtl/dem_encoder.v tb/dem_encoder_tb.v
	mkdir -p build/dem
	iverilog -g2005 -Wall -o $@ $^
build/dem/%.trace: build/dem/encoder.vvp tests/cases/encoder/%.codes
	vvp -n $< +codes=tests/cases/encoder/$*.codes +trace=$@

# TEST
test: all check-layout encoder
	$(PYTHON) -m pytest -q -rxX

# SIGNOFF
signoff: all
	signoff run signoff/csdac9.toml

clean:
	rm -rf build
