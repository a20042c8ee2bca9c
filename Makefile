PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# one whole-macro run a core, and at most five, which fit in 24 GB
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 5 ? cores : 5 )))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all pattern generate check-generated pytest layout signoff read-margin read-energy-convergence test clean

all: pattern

pattern: generate layout
	$(SIGNOFF) sim signoff/bittle.toml pattern --corner tt

generate:
	$(PYTHON) spice/generate_levels.py
	$(PYTHON) benches/generate_stimulus.py
	$(PYTHON) benches/tile_pattern.py
	$(PYTHON) benches/read_margin.py
	$(PYTHON) benches/model/generate_decks.py

check-generated:
	$(PYTHON) spice/generate_levels.py --check
	$(PYTHON) benches/generate_stimulus.py --check
	$(PYTHON) benches/tile_pattern.py --check
	$(PYTHON) benches/read_margin.py --check
	$(PYTHON) benches/model/generate_decks.py --check

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# magic reads commands from stdin once the script stops, so a failed script ends at /dev/null
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bittle_tile.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/bittle_tile.gds

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# 40 seeds at every corner, outside CI; each corner's figures land in build/read_margin/CORNER/spec
read-margin: layout
	@status=0; for corner in tt ss ff sf fs; do \
	    $(SIGNOFF) sim benches/read_margin.toml read_margin --corner $$corner -j $(JOBS) \
	        --out build/read_margin/$$corner || status=1; \
	done; exit $$status

# the pattern testbench at tt against the same deck with the trapezoidal rule, outside CI: the read energies must
# agree within 1 %. Two whole-macro runs side by side, 35 to 40 minutes each
CONVERGENCE := build/read_energy_convergence
read-energy-convergence: layout
	rm -rf $(CONVERGENCE)
	$(PYTHON) benches/read_energy_convergence.py write $(CONVERGENCE)
	@$(SIGNOFF) sim signoff/bittle.toml pattern --corner tt --out $(CONVERGENCE)/gear > $(CONVERGENCE)/gear.log 2>&1 & gear=$$!; \
	$(SIGNOFF) sim benches/read_energy_convergence.toml pattern_trapezoidal --corner tt \
	    --out $(CONVERGENCE)/trapezoidal > $(CONVERGENCE)/trapezoidal.log 2>&1; trapezoidal=$$?; \
	wait $$gear; gear=$$?; cat $(CONVERGENCE)/gear.log $(CONVERGENCE)/trapezoidal.log; \
	[ $$gear -eq 0 ] && [ $$trapezoidal -eq 0 ] || { echo "a run of read-energy-convergence failed" >&2; exit 1; }
	$(PYTHON) benches/read_energy_convergence.py compare $(CONVERGENCE)/gear.log $(CONVERGENCE)/trapezoidal.log

test: check-generated pytest signoff

clean:
	rm -rf build
