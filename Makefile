PYTHON ?= python3
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CELLS := csdac9_seg csdac9_slice csdac9_bias csdac9_array
GDS := $(CELLS:%=build/gds/%.gds) build/gds/csdac9.gds
SPICE := $(CELLS:%=build/spice/%.spice) build/spice/csdac9.spice
LIBRARY := $(wildcard cusplace/*.py)

.PHONY: all install sizing schematic layout test signoff clean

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

# TEST
test: all
	$(PYTHON) -m pytest -q -rxX

# SIGNOFF
signoff: all
	signoff run signoff/csdac9.toml

clean:
	rm -rf build
