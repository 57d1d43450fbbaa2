# obelta build targets
PYTHON ?= python3
CELLS := gmcore

.PHONY: install all netlists layouts gmid hand test signoff clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

all: install layouts signoff

netlists layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: designs/gmcell/sizing.toml cells/%.spice.j2 $(wildcard obelta/*.py obelta/layout/*.py)
	obelta layout $*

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
