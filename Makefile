PYTHON ?= python3
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CELLS := csdac9_seg csdac9_slice csdac9_bias csdac9_array
GDS := $(CELLS:%=build/gds/%.gds) build/gds/csdac9.gds
SPICE := $(CELLS:%=build/spice/%.spice) build/spice/csdac9.spice
LIBRARY := $(wildcard cusplace/*.py)
PRIMITIVE_CELLS := mirror_p4 diffpair_n mirror_p4_cascode diffpair_n_tail
PRIMITIVE_VIEWS := $(PRIMITIVE_CELLS:%=build/gds/%.gds) $(PRIMITIVE_CELLS:%=build/spice/%.spice)
STRDAC16_CELLS := strdac16_string strdac16_tree strdac16
STRDAC16_GDS := $(STRDAC16_CELLS:%=build/gds/%.gds)
STRDAC16_SPICE := $(STRDAC16_CELLS:%=build/spice/%.spice)
STRDAC16_VIEWS := $(STRDAC16_GDS) $(STRDAC16_SPICE)
CSDAC6S_CELLS := csdac6s_array csdac6s
CSDAC6S_SPICE := $(CSDAC6S_CELLS:%=build/spice/%.spice)
CSDAC6S_VIEWS := $(CSDAC6S_CELLS:%=build/gds/%.gds) $(CSDAC6S_SPICE)

.PHONY: all install sizing schematic layout primitives strdac16 csdac6s check-layout check-layout-csdac9 \
	check-layout-string check-layout-csdac6s encoder decoder test signoff \
	signoff-primitives signoff-strdac16 signoff-csdac6s crossings crossings-csdac9 crossings-strdac16 \
	crossings-csdac6s datasheet clean

all: $(SPICE) $(GDS) $(PRIMITIVE_VIEWS) $(STRDAC16_VIEWS) $(CSDAC6S_VIEWS)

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

# PRIMITIVE TEST CELLS
# Layout and schematic of each test cell come from one record of the primitive that draws it.
primitives: $(PRIMITIVE_VIEWS)
build/primitives/sizing.json: build/.installed blocks/primitives/sizing.py blocks/csdac9/sizing.py
	$(PYTHON) -m blocks.primitives.sizing
$(PRIMITIVE_VIEWS) &: build/primitives/sizing.json blocks/primitives/cells.py $(LIBRARY)
	$(PYTHON) -m blocks.primitives.cells

# STRDAC16
strdac16: $(STRDAC16_VIEWS)
build/strdac16/sizing.json: build/.installed blocks/strdac16/sizing.py blocks/strdac16/switches.py \
		blocks/csdac9/sizing.py signoff/strdac16.limits.toml signoff/strdac16_crossings.toml cusplace/netlist.py
	$(PYTHON) -m blocks.strdac16.sizing
$(STRDAC16_SPICE) &: build/strdac16/sizing.json blocks/strdac16/schematic.py cusplace/netlist.py
	$(PYTHON) -m blocks.strdac16.schematic
# The string's layout is a target of its own, which the layout fault of the string builds alone.
build/gds/strdac16_string.gds: build/strdac16/sizing.json blocks/strdac16/layout.py $(LIBRARY)
	$(PYTHON) -m blocks.strdac16.layout strdac16_string
build/gds/strdac16_tree.gds build/gds/strdac16.gds &: build/strdac16/sizing.json blocks/strdac16/layout.py $(LIBRARY)
	$(PYTHON) -m blocks.strdac16.layout strdac16_tree strdac16

# CSDAC6S
csdac6s: $(CSDAC6S_VIEWS)
build/csdac6s/sizing.json: build/sizing.json blocks/csdac6s/sizing.py
	$(PYTHON) -m blocks.csdac6s.sizing
$(CSDAC6S_SPICE) &: build/csdac6s/sizing.json blocks/csdac6s/schematic.py blocks/csdac9/schematic.py cusplace/netlist.py
	$(PYTHON) -m blocks.csdac6s.schematic
# The array is a target of its own, which the layout fault of the array builds alone.
build/gds/csdac6s_array.gds: build/csdac6s/sizing.json blocks/csdac6s/layout.py blocks/csdac9/layout.py $(LIBRARY)
	$(PYTHON) -m blocks.csdac6s.layout csdac6s_array
build/gds/csdac6s.gds: build/csdac6s/sizing.json blocks/csdac6s/layout.py blocks/csdac9/layout.py $(LIBRARY)
	$(PYTHON) -m blocks.csdac6s.layout csdac6s

# LAYOUT CHECK
check-layout: check-layout-csdac9 check-layout-string check-layout-csdac6s
check-layout-csdac9: build/gds/csdac9.gds
	$(PYTHON) -m cusplace.check build/gds/csdac9.gds
check-layout-string: build/gds/strdac16_string.gds
	$(PYTHON) -m cusplace.check build/gds/strdac16_string.gds
check-layout-csdac6s: build/gds/csdac6s_array.gds
	$(PYTHON) -m cusplace.check build/gds/csdac6s_array.gds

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

# DECODER
decoder: build/seg/decoder.trace build/.installed
	$(PYTHON) -m blocks.csdac6s.decoder build/seg/decoder.trace
build/seg/decoder.vvp: rtl/seg_decoder.v tb/seg_decoder_tb.v
	mkdir -p build/seg
	iverilog -g2005 -Wall -o $@ $^
build/seg/decoder.trace: build/seg/decoder.vvp
	vvp -n $< +trace=$@

# TEST
test: all check-layout encoder decoder
	$(PYTHON) -m pytest -q -rxX -m "not strdac16_bench"

# SIGNOFF
# The run folders lie outside the project where SIGNOFF_FOLDERS says so, so that the faults of one
# configuration, which copy the project, leave out the runs of another that goes on beside it.
SIGNOFF_FOLDERS ?= build/signoff
signoff: all
	signoff run signoff/csdac9.toml --out $(SIGNOFF_FOLDERS)/csdac9
signoff-primitives: all
	signoff run signoff/primitives.toml --out $(SIGNOFF_FOLDERS)/primitives
# The strdac16 bench tests compare the runs that signoff run has just made with the sizing.
signoff-strdac16: all
	signoff run signoff/strdac16.toml --out $(SIGNOFF_FOLDERS)/strdac16
	STRDAC16_SIGNOFF_RUN=$(SIGNOFF_FOLDERS)/strdac16 $(PYTHON) -m pytest -q -rxX -m strdac16_bench tests/test_strdac16_bench.py
signoff-csdac6s: all
	signoff run signoff/csdac6s.toml --out $(SIGNOFF_FOLDERS)/csdac6s

# CROSSINGS
# Outside CI: every bench once at each crossing of signoff/csdac9_crossings.toml, and compliance
# over 40 samples at the two that leave the output the least room.
# strdac16's dc and settle benches, each a single short run, go once to each crossing of
# signoff/strdac16_crossings.toml, beside the string current by hand with the kit's coefficients.
# csdac6s's dc bench, its shortest, goes once to each crossing of signoff/csdac6s_crossings.toml.
CROSSINGS = $(shell $(PYTHON) doc/crossings.py --names)
STRDAC16_CROSSINGS = $(shell $(PYTHON) doc/crossings.py --design strdac16 --names)
CSDAC6S_CROSSINGS = $(shell $(PYTHON) doc/crossings.py --design csdac6s --names)
crossings: crossings-csdac9 crossings-strdac16 crossings-csdac6s
crossings-csdac9: all
	signoff sim signoff/csdac9_crossings.toml dc compliance settle startup --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal
	signoff sim signoff/csdac9_crossings.toml compliance --corner ss_cold,ff_hot_low --samples 40 --out build/crossings/mismatch
	$(PYTHON) doc/crossings.py build/crossings doc/crossings_values.csv
crossings-strdac16: all
	signoff sim signoff/strdac16_crossings.toml dc settle --corner $(STRDAC16_CROSSINGS) --samples 0 --out build/crossings/strdac16/nominal
	$(PYTHON) doc/crossings.py --design strdac16 build/crossings/strdac16 doc/strdac16_crossings_values.csv
crossings-csdac6s: all
	signoff sim signoff/csdac6s_crossings.toml dc --corner $(CSDAC6S_CROSSINGS) --samples 0 --out build/crossings/csdac6s/nominal
	$(PYTHON) doc/crossings.py --design csdac6s build/crossings/csdac6s doc/csdac6s_crossings_values.csv

# DATASHEET
# From the last signoff runs in build/signoff/csdac9, build/signoff/strdac16 and build/signoff/csdac6s
# and its own runs for the curves. The compliance curves take steps of 0.05 s, where the bench takes
# 1 s. strdac16's transfer comes from the nominal dc runs of its signoff run. csdac6s's transfer and
# settling come from its signoff run alone, and its crossings from doc/csdac6s_crossings_values.csv
# where make crossings-csdac6s has written it.
CURVE_STEP = 0.05
datasheet: all
	signoff sim signoff/csdac9.toml dc --corner tt,ss_hot,ff_cold --out build/datasheet/dc
	signoff sim signoff/csdac9.toml compliance --corner ss_hot --samples 0 --at step=$(CURVE_STEP) --out build/datasheet/compliance
	signoff sim signoff/csdac9.toml settle --corner tt,ss_hot,ff_cold --samples 0 --out build/datasheet/settle
	signoff sim signoff/csdac9.toml startup --corner tt,ss_hot,ff_cold --samples 0 --out build/datasheet/startup
	signoff sim signoff/strdac16.toml settle --corner tt,ss_hot,ff_cold --samples 0 --out build/datasheet/strdac16_settle
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
