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

.PHONY: all install install-test rules gds extract lib views openloop test signoff clean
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

extract: gds
	signoff extract $(CONFIG) $(CELLS)

lib: install rules extract

# committed views, never run by CI
views:
	cp build/lef/*.lef lef/

# the latch's loop broken at one side, on its extracted netlist once drawn, else on its schematic,
# at the locked corners and then over every point of the study configuration
openloop: install
	$(TOOL) openloop cells/trsd_1.cir --corner tt,ss
	$(TOOL) openloop cells/trsd_1.cir --config $(PVT_CONFIG) -o build/openloop-pvt

test: install-test
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	signoff run $(PVT_CONFIG)

clean:
	rm -rf build
