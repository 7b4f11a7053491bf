# inlaycell: every tool runs from this tree (PYTHONPATH=src), never through an installed entry point (DR11),
# and writes under build/. Only `make views` writes the committed views.
PYTHON ?= python3
TOOL := PYTHONPATH=src $(PYTHON) -m inlaycell
RULES := tests/cases/rules.json
TEMPLATE := ring12
LIBRARY := invgr_1 tapgr fillgr_1
CELLS ?= $(LIBRARY)
CONFIG := signoff/inlaycell.toml

.PHONY: all install install-test rules gds extract lib views test signoff clean
all: lib

# Each of the two set-up commands (make lib, make test) installs what it needs first.
install:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e .

install-test:
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'

# The kit's rules, regenerated under build/ and compared with the committed fixture.
rules:
	$(TOOL) rules --pdk $(PDK_ROOT)/ihp-sg13g2 -o build/rules.json
	cmp build/rules.json $(RULES)

# Draws only: GDS and LEF under build/. Never rereads the kit's rules, extracts or characterises.
gds:
	$(TOOL) synth $(CELLS:%=cells/%.cir) --rules $(RULES) --template $(TEMPLATE) -o build

# signoff's extraction of every built cell, into build/extracted/.
extract: gds
	signoff extract $(CONFIG) $(CELLS)

# The library: drawn and extracted. Characterisation joins with the char issue; signoff/pending lists it.
lib: install rules extract

# Copies the built views into the committed folders (CI never runs it).
views:
	cp build/lef/*.lef lef/

test: install-test
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
