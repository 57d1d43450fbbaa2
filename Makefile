# obelta build targets
PYTHON ?= python3
CELLS := gmcore

.PHONY: install all netlists layouts extract ac ac-extracted loop loop-extracted dc cm startup supply ring cmloop cell-ac cell-loop benches build-benches gmid hand test signoff clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

all: install netlists signoff

layouts: $(CELLS:%=build/gds/%.gds)

# the whole cell's schematic, which has no layout yet
netlists: layouts cells/gmcell.spice

cells/gmcell.spice: designs/gmcell/sizing.toml cells/gmcell.spice.j2 cells/gmcore.spice.j2 obelta/netlist.py
	obelta netlist gmcell

build/gds/%.gds: designs/gmcell/sizing.toml cells/%.spice.j2 $(wildcard obelta/*.py obelta/layout/*.py)
	obelta layout $*

extract: layouts
	signoff extract signoff/gmcell.toml gmcore

# each bench at the corners and at the crossings, on the schematic or the extracted netlist
ac loop: netlists
	mkdir -p build/bench
	obelta bench gmcore $@ --csv build/bench/gmcore_$@.csv
	obelta bench gmcore $@ --crossings --csv build/bench/gmcore_$@_crossings.csv

ac-extracted loop-extracted: extract
	mkdir -p build/bench
	obelta bench gmcore $(@:-extracted=) --netlist build/extracted/gmcore.spice --workers 2 --csv build/bench/gmcore_$(subst -,_,$@).csv
	obelta bench gmcore $(@:-extracted=) --crossings --netlist build/extracted/gmcore.spice --workers 2 --csv build/bench/gmcore_$(subst -,_,$@)_crossings.csv

# the gm cell's benches at the corners and at the crossings, on cells/gmcell.spice
dc cm startup supply ring cmloop:
	mkdir -p build/bench
	obelta bench gmcell $@ --workers 2 --csv build/bench/gmcell_$@.csv
	obelta bench gmcell $@ --crossings --workers 2 --csv build/bench/gmcell_$@_crossings.csv

# the core's ac and loop benches on the whole cell, at the corners and at the crossings
cell-ac cell-loop:
	mkdir -p build/bench
	obelta bench gmcell $(@:cell-%=%) --workers 2 --csv build/bench/gmcell_$(@:cell-%=%).csv
	obelta bench gmcell $(@:cell-%=%) --crossings --workers 2 --csv build/bench/gmcell_$(@:cell-%=%)_crossings.csv

# the plain decks that signoff reads, committed, and the copies its [[rebuilt]] check compares
benches:
	$(PYTHON) -m obelta.decks

build-benches:
	$(PYTHON) -m obelta.decks --out build/benches/gmcell

gmid:
	$(PYTHON) -m obelta.sizing.gmid

hand:
	$(PYTHON) designs/gmcell/hand.py

test:
	$(PYTHON) -m pytest -q

signoff: netlists build-benches
	obelta signoff gmcell

clean:
	rm -rf build
