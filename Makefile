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

ac: netlists
	mkdir -p build/bench
	obelta bench gmcore ac --csv build/bench/gmcore_ac.csv
	obelta bench gmcore ac --crossings --csv build/bench/gmcore_ac_crossings.csv

ac-extracted: extract
	mkdir -p build/bench
	obelta bench gmcore ac --netlist build/extracted/gmcore.spice --workers 2 --csv build/bench/gmcore_ac_extracted.csv
	obelta bench gmcore ac --crossings --netlist build/extracted/gmcore.spice --workers 2 --csv build/bench/gmcore_ac_extracted_crossings.csv

loop: netlists
	mkdir -p build/bench
	obelta bench gmcore loop --csv build/bench/gmcore_loop.csv
	obelta bench gmcore loop --crossings --csv build/bench/gmcore_loop_crossings.csv

loop-extracted: extract
	mkdir -p build/bench
	obelta bench gmcore loop --netlist build/extracted/gmcore.spice --workers 2 --csv build/bench/gmcore_loop_extracted.csv
	obelta bench gmcore loop --crossings --netlist build/extracted/gmcore.spice --workers 2 --csv build/bench/gmcore_loop_extracted_crossings.csv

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
