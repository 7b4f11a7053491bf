PYTHON ?= python3
# Run the tool from this tree, never through the installed entry point, so that a fault patched into
# signoff's copy of src/ is the code that runs (DR11).
TOOL := PYTHONPATH=src $(PYTHON) -m inlaycell
RULES := tests/cases/rules.json
TEMPLATE := ring12
LIBRARY := invgr_1 a21oigr_1 tapgr fillgr_1 trsd_1
CELLS ?= $(LIBRARY)
CONFIG := signoff/inlaycell.toml
PVT_CONFIG := signoff/trsd_1-pvt.toml

# cells with views, and the corners characterised in every run
VIEWED := invgr_1 a21oigr_1 tapgr fillgr_1 trsd_1
CORNERS := tt ss
LIBERTY := build/lib/inlaycell_tt_1p20V_25C.lib build/lib/inlaycell_ss_1p08V_125C.lib
comma := ,
space := $(subst x, ,x)

SYNTH_SOURCES := $(wildcard src/inlaycell/draw/*.py) $(addprefix src/inlaycell/,synth.py place.py route.py \
	template.py rules.py netlist.py kit.py write/gds.py write/lef.py) templates/$(TEMPLATE).toml $(RULES)
CHAR_SOURCES := $(wildcard src/inlaycell/char/*.py) $(addprefix src/inlaycell/,spice.py netlist.py write/liberty.py)
VIEW_SOURCES := $(addprefix src/inlaycell/,views.py liberty.py write/verilog.py write/cdl.py)

.PHONY: all install install-test rules gds extract char lib views openloop test signoff clean
all: lib

install:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e .

install-test:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'

# kit rules, regenerated and compared with the fixture
rules:
	$(TOOL) rules --pdk $(PDK_ROOT)/ihp-sg13g2 -o build/rules.json
	cmp build/rules.json $(RULES)

# Draws only. A fault's build runs this target, so it must never reread the kit, extract or
# characterise, and never refuse a drawable netlist.
gds:
	$(TOOL) synth $(CELLS:%=cells/%.cir) --rules $(RULES) --template $(TEMPLATE) -o build

# DRAWN AND EXTRACTED CELLS
# One rule a cell, so that a cut run of make lib resumes where it stopped
build/gds/%.gds build/lef/%.lef: cells/%.cir $(SYNTH_SOURCES)
	$(TOOL) synth $< --rules $(RULES) --template $(TEMPLATE) -o build

build/extracted/%.spice: build/gds/%.gds cells/%.cir
	signoff extract $(CONFIG) $*

extract: $(CELLS:%=build/extracted/%.spice)

# CHARACTERISATION
# One rule a cell and a corner. The latch's rule also writes CORNER.json, its pulses, release windows and
# static power, which its Verilog and datasheet read.
define CHAR_RULE
build/lib/$(1)/$(2).lib: cells/$(1).cir build/extracted/$(1).spice build/lef/$(1).lef $(CHAR_SOURCES)
	$$(TOOL) char cells/$(1).cir --corner $(2) -o build/lib
endef
$(foreach cell,$(VIEWED),$(foreach corner,$(CORNERS),$(eval $(call CHAR_RULE,$(cell),$(corner)))))

CHARACTERISED := $(foreach cell,$(VIEWED),$(foreach corner,$(CORNERS),build/lib/$(cell)/$(corner).lib))

char: $(CHARACTERISED)

# merged Liberty, Verilog from the tt Liberty, and CDL
$(LIBERTY) build/lib/inlaycell.cdl &: $(CHARACTERISED) $(VIEWED:%=cells/%.cir) $(VIEW_SOURCES)
	$(TOOL) views $(VIEWED) --corner $(subst $(space),$(comma),$(CORNERS)) -o build

# one page a cell, beside the kit's cell of the same function
DATASHEETS := $(VIEWED:%=build/datasheets/%.md)
$(DATASHEETS) &: $(LIBERTY) $(CHARACTERISED) build/extracted/trsd_1.spice benches/toggle.sp \
		src/inlaycell/datasheet.py src/inlaycell/openloop.py
	$(TOOL) datasheet $(VIEWED) --corner $(subst $(space),$(comma),$(CORNERS)) -o build/datasheets

# The GDS and LEF are named here, because make deletes a file that only a chain of pattern rules names,
# and signoff reads both.
lib: install rules $(LIBRARY:%=build/gds/%.gds) $(LIBRARY:%=build/lef/%.lef) $(LIBRARY:%=build/extracted/%.spice) \
	$(LIBERTY) build/lib/inlaycell.cdl $(DATASHEETS)

# committed views, never run by CI
views:
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp $(LIBERTY) build/lib/inlaycell.cdl lib/
	cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets
	cp $(DATASHEETS) build/datasheets/*.png doc/datasheets/

# the latch's loop broken at one side, on its extracted netlist once drawn, else on its schematic,
# at the locked corners and then over every point of the study configuration
openloop: install
	$(TOOL) openloop cells/trsd_1.cir --corner tt,ss
	$(TOOL) openloop cells/trsd_1.cir --config $(PVT_CONFIG) -o build/openloop-pvt

# The latch's tests compare char with the benches on its extracted netlist.
test: install-test build/gds/trsd_1.gds build/extracted/trsd_1.spice
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	signoff run $(PVT_CONFIG)

clean:
	rm -rf build
