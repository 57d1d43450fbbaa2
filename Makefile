# obelta build targets
PYTHON ?= python3
CELLS := gmcore

.PHONY: install all netlists layouts extract ac ac-extracted loop loop-extracted gmid hand test signoff clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

all: install layouts signoff

netlists layouts: $(CELLS:%=build/gds/%.gds)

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

gmid:
	$(PYTHON) -m obelta.sizing.gmid

hand:
	$(PYTHON) designs/gmcell/hand.py

test:
	$(PYTHON) -m pytest -q

signoff: layouts
	obelta signoff gmcell

clean:
	rm -rf build
