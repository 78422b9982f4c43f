VENV ?= build/venv
PYTHON := $(VENV)/bin/python
# The tree's own code runs from the working folder, also in a copy of the project that signoff
# plants a fault in (the installed console script would import the original tree).
HOWL := $(PYTHON) -m howl.cli
CONFIGS := $(wildcard signoff/*_*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install cells decks views signoff test clean

all: cells decks

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

cells: install
	$(HOWL) cell q10p --kit sky130 --out build/sky130

decks: install
	$(HOWL) decks --kit sky130 --out build/sky130

# The committed views are copies of what cells writes, and signoff's rebuilt check compares them.
views: cells
	mkdir -p views/sky130
	cp build/sky130/*.lef build/sky130/*.sym build/sky130/*_sizing.md build/sky130/*.spice views/sky130/

# Every configuration runs even when one fails, and the target fails if any did.
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all
	$(PYTHON) -m pytest -q; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 5 ] || exit $$status
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build/sky130 build/sg13g2 build/signoff build/work
