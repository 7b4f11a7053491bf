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

.PHONY: all install rules gds extract char lib views openloop test signoff block block-checks clean
all: lib block

# ONE INSTALL
# true if the package is installed from this tree, as pip's direct_url.json records
INSTALLED = $(PYTHON) -c "import importlib.metadata as m, json, pathlib, sys; \
	found = json.loads(m.distribution('inlaycell').read_text('direct_url.json')); \
	sys.exit(found['url'] != pathlib.Path.cwd().as_uri())"

# The README starts make all and make test together, and both begin here. pip takes no lock on an
# environment, so the install runs under a lock, and the second make finds it done, with the stamp newer
# than pyproject.toml and the package installed from this tree.
install:
	@mkdir -p build
	exec 9> build/install.lock && flock 9 && { test build/install.stamp -nt pyproject.toml && $(INSTALLED) 2>/dev/null \
		|| { $(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]' && touch build/install.stamp; }; }

# kit rules, regenerated and compared with the fixture
rules:
	$(TOOL) rules --pdk $(PDK_ROOT)/ihp-sg13g2 -o build/rules.json
	cmp build/rules.json $(RULES)

# Draws only. A fault's build runs this target, so it must never reread the kit, extract or
# characterise, and never refuse a drawable netlist.
gds:
	$(TOOL) synth $(CELLS:%=cells/%.cir) --rules $(RULES) --template $(TEMPLATE) -o build

# DRAWN AND EXTRACTED CELLS
# One rule a cell, so that a cut run of make lib resumes where it stopped. make lib and make test both draw
# and extract cells, and the README starts them together, so each cell is made in a make of its own under
# one lock (UNDER_LOCK set). A make that waited there finds the cell up to date and writes nothing. The
# locked make names the GDS, LEF and netlist, and none of them is intermediate, because make would delete
# such a file outside the lock.
ifdef UNDER_LOCK
build/gds/%.gds build/lef/%.lef: cells/%.cir $(SYNTH_SOURCES)
	$(TOOL) synth $< --rules $(RULES) --template $(TEMPLATE) -o build

build/extracted/%.spice: build/gds/%.gds cells/%.cir
	signoff extract $(CONFIG) $*
else
LOCKED = mkdir -p build && flock -o build/cells.lock $(MAKE) --no-print-directory UNDER_LOCK=1

build/gds/%.gds build/lef/%.lef: cells/%.cir $(SYNTH_SOURCES)
	$(LOCKED) build/gds/$*.gds build/lef/$*.lef

build/extracted/%.spice: build/gds/%.gds cells/%.cir
	$(LOCKED) build/gds/$*.gds build/lef/$*.lef $@
endif
.NOTINTERMEDIATE: build/gds/%.gds build/lef/%.lef build/extracted/%.spice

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

# The latch's tests compare char with the benches on its extracted netlist, char's compare the gates'
# energy with plain decks on theirs, and the block's run the extracted cells of its netlist.
TESTED := invgr_1 a21oigr_1 trsd_1
test: install $(TESTED:%=build/gds/%.gds) $(TESTED:%=build/lef/%.lef) $(TESTED:%=build/extracted/%.spice)
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	signoff run $(PVT_CONFIG)

# PLACED AND ROUTED BLOCK
# trit_reg4 through OpenROAD-flow-scripts, on a platform folder made from block/platform and the views
# in build/. The views are tested rather than named as prerequisites, so that this target never redraws
# or characterises a cell. Only the do- targets are run, because every plain stage target goes back to
# synthesis when the netlist is given, and they are run with -j1, because they are goals of one make.
BLOCK_PLATFORM := build/platform/inlaycell
BLOCK_RESULTS := build/block/results/inlaycell/trit_reg4/base
BLOCK_VIEWS := build/lef/ring12_site.lef $(LIBRARY:%=build/lef/%.lef) $(LIBRARY:%=build/gds/%.gds) $(LIBERTY)
BLOCK_STAGES := do-yosys do-1_synth do-floorplan do-place do-cts do-route do-finish do-gds

block:
	@for view in $(BLOCK_VIEWS); do test -f $$view || { echo "$$view is missing: run make lib first"; exit 1; }; done
	rm -rf build/block $(BLOCK_PLATFORM)
	mkdir -p build/block $(BLOCK_PLATFORM)/lef $(BLOCK_PLATFORM)/lib $(BLOCK_PLATFORM)/gds
	cp block/platform/*.mk block/platform/*.tcl $(BLOCK_PLATFORM)/
	cp $(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl $(BLOCK_PLATFORM)/
	cp $(filter %.lef,$(BLOCK_VIEWS)) $(BLOCK_PLATFORM)/lef/
	cp $(filter %.lib,$(BLOCK_VIEWS)) $(BLOCK_PLATFORM)/lib/
	cp $(filter %.gds,$(BLOCK_VIEWS)) $(BLOCK_PLATFORM)/gds/
	cd build/block && $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block $(BLOCK_STAGES)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/
	$(MAKE) --no-print-directory block-checks

# The routed block extracted flat with its wiring capacitance, then written and read back at tt and ss,
# and each latch's R/S release skew against the window of the block's SDC. Magic marks a net that
# touches no device as FLOATING after its capacitor, which ngspice would read as a parameter.
BLOCK_CORNERS := tt_1p20V_25C ss_1p08V_125C
block-checks:
	rm -f build/block/trit_reg4.spice
	cd build/block && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		$(CURDIR)/block/extract.tcl > extract.log 2>&1
	test -s build/block/trit_reg4.spice || { tail build/block/extract.log; exit 1; }
	sed -i 's/ \*\*FLOATING$$//' build/block/trit_reg4.spice
	$(TOOL) bench build/block/trit_reg4.spice --corner tt,ss -o build/block/bench.md
	rm -f build/block/release_skew.txt
	for corner in $(BLOCK_CORNERS); do \
		echo "$$corner" >> build/block/release_skew.txt; \
		LIBERTY=build/lib/inlaycell_$$corner.lib NETLIST=$(BLOCK_RESULTS)/6_final.v SDC=block/trit_reg4.sdc \
			SPEF=$(BLOCK_RESULTS)/6_final.spef sta -no_splash -exit block/release_skew.tcl \
			>> build/block/release_skew.txt || { cat build/block/release_skew.txt; exit 1; }; \
	done
	cat build/block/release_skew.txt

clean:
	rm -rf build
