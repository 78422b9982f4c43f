SHELL := bash
VENV ?= build/venv
JOBS ?= $(shell nproc)
PYTHON := $(VENV)/bin/python
# The tree's own code runs from the working folder, also in a copy of the project that signoff
# plants a fault in (the installed console script would import the original tree).
HOWL := $(PYTHON) -m howl.cli
CONFIGS := $(wildcard signoff/*_*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install cells array sa decks views signoff test clean

all: cells array sa decks

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

cells: install
	$(HOWL) cell q10p --kit sky130 --out build/sky130
	$(HOWL) cell q10p --kit ihp-sg13g2 --out build/sg13g2

# The array rewrites the bitcell's views that cells writes, so under make -j it waits for cells.
array: install cells
	$(HOWL) array q10p --rows 16 --cols 16 --kit sky130 --out build/sky130
	$(HOWL) array q10p --rows 16 --cols 16 --kit ihp-sg13g2 --out build/sg13g2 --no-drc

sa: install
	$(HOWL) cell sa_latch --kit sky130 --out build/sky130
	$(HOWL) cell sa_latch --kit ihp-sg13g2 --out build/sg13g2

decks: install
	$(HOWL) decks --kit sky130 --out build/sky130
	$(HOWL) decks --kit ihp-sg13g2 --out build/sg13g2

# The committed views are copies of what cells writes, and signoff's rebuilt check compares them.
views: cells
	for kit in sky130 sg13g2; do \
		mkdir -p views/$$kit && \
		cp build/$$kit/*.lef build/$$kit/*.sym build/$$kit/*_sizing.md build/$$kit/*.spice views/$$kit/ || exit 1; \
	done

# Every configuration runs even when one fails, and the target fails if any did. The configurations
# run side by side, each in its own build/signoff/NAME, so that one's serial checks and fault builds
# fill the cores that another leaves idle. bash's time counts each run's children, and howl.profile
# reads the line it leaves in build/signoff/NAME.cpu.
signoff: all
	@$(MAKE) --no-print-directory -k -O -j$(JOBS) $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

# signoff runs without this make's flags, so that a fault's build in its copy of the project is a
# plain make there and does not take job slots from this one.
signoff-%:
	@mkdir -p build/signoff; TIMEFORMAT='wall %R s, user %U s, sys %S s'; \
	{ time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml 2>&1; } 2> build/signoff/$*.cpu; status=$$?; \
	echo "signoff $*: $$(tail -n 1 build/signoff/$*.cpu)"; exit $$status

.PHONY: profile
profile: install
	$(PYTHON) -m howl.profile $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

test: all
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile --durations=10; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 5 ] || exit $$status
	$(MAKE) --no-print-directory rules lvs-klayout
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
		$(MAKE) --no-print-directory -k pelgrom symmetry wiring profile || status=1; exit $$status

# The sense amplifier's offset spread from the last signoff run against the Pelgrom hand figures of
# its input pair and of every pair, at each supply end. The second runs the offset bench on the
# extracted netlist with a threshold shift on one side of each pair.
.PHONY: pelgrom
pelgrom: install
	$(PYTHON) -m howl.benches.sa.pelgrom build/signoff/sa_sky130/spec/values.csv

# Every extracted coupling of one half of the sense amplifier against its mirror's.
.PHONY: symmetry
symmetry: install
	$(PYTHON) -m howl.benches.sa.symmetry build/signoff/sa_sky130/netlists/howl_sa_latch.spice
	$(PYTHON) -m howl.benches.sa.symmetry build/signoff/sa_sg13g2/netlists/howl_sa_latch.spice

# The extracted wiring of each SG13G2 storage node, to every net and to the substrate. A node over
# the strike target is marked without failing make, because strike_1to0 in signoff judges the cell.
.PHONY: wiring
wiring: install
	$(PYTHON) -m howl.benches.cell.wiring build/signoff/q10p_sg13g2/netlists/howl_q10p.spice

# LU.b and wide-line spacing are written for SG13G2 layer numbers, so another kit is refused.
# Each cell is checked in its row, between two taps, as the array places it, and then the whole array.
KIT ?= ihp-sg13g2
ARRAY := howl_q10p_16x16

.PHONY: rules
rules: install
	@[ "$(KIT)" = ihp-sg13g2 ] || { echo "rules: the checks in howl/rules are written for ihp-sg13g2, not $(KIT)" >&2; exit 2; }
	@folder=$$($(PYTHON) -c "from howl import kits; print(kits.get('$(KIT)').build)") || exit 2; \
	files=$$(find $$folder -maxdepth 1 -name '*_row.gds' 2>/dev/null | sort); \
	[ -n "$$files" ] || { echo "rules: no row GDS in $$folder, so nothing was checked" >&2; exit 1; }; \
	[ -f $$folder/$(ARRAY).gds ] || { echo "rules: no $$folder/$(ARRAY).gds (make array builds it), so the array was not checked" >&2; exit 1; }; \
	status=0; for file in $$files $$folder/$(ARRAY).gds; do $(PYTHON) -m howl.rules $$file || status=1; done; exit $$status

# The kit's own KLayout LVS on the cell between two taps, on the array and on the sense amplifier,
# beside signoff's netgen LVS.
# Its reader takes MOS devices as M elements, so the device calls are renamed for it, and the cell and
# tap calls of the array stay subcircuit calls.
LVS_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

# Arguments: top cell, run folder under build/sg13g2, run mode
define lvs_klayout
rm -rf build/sg13g2/$(2) && mkdir -p build/sg13g2/$(2)
sed -E 's/^X(M[A-Z0-9_]+) /M\1 /' build/sg13g2/$(1).spice > build/sg13g2/$(2)/$(1).cdl
$(PYTHON) $(LVS_KLAYOUT) --layout=build/sg13g2/$(1).gds --netlist=build/sg13g2/$(2)/$(1).cdl \
	--topcell=$(1) --run_mode=$(3) --run_dir=build/sg13g2/$(2) > build/sg13g2/$(2)/run.out 2>&1; \
	status=$$?; grep -H 'Outcome' build/sg13g2/$(2)/run.out; \
	grep -q 'netlists match' build/sg13g2/$(2)/run.out && [ $$status -eq 0 ]
endef

# The array is compared in deep mode. Flattened, the cell's own BL, BLB and WL labels join the array's
# on every net (BL,BL0), so no top net keeps its port name and the compare pairs the interchangeable
# bitlines at random, which flag_missing_ports then reports.
.PHONY: lvs-klayout
lvs-klayout: array sa
	$(call lvs_klayout,howl_q10p_row,lvs_klayout,flat)
	$(call lvs_klayout,$(ARRAY),lvs_klayout_array,deep)
	$(call lvs_klayout,howl_sa_latch,lvs_klayout_sa,flat)

clean:
	rm -rf build/sky130 build/sg13g2 build/signoff build/work
