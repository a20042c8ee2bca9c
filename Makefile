PYTHON ?= python3
SIGNOFF ?= signoff
# one whole-macro run a core, and at most five, which fit in 24 GB
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 5 ? cores : 5 )))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all pattern generate check-generated pytest signoff test clean

all: pattern

pattern: generate
	$(SIGNOFF) sim signoff/bittle.toml pattern --corner tt

generate:
	$(PYTHON) spice/generate_levels.py
	$(PYTHON) benches/generate_stimulus.py

check-generated:
	$(PYTHON) spice/generate_levels.py --check
	$(PYTHON) benches/generate_stimulus.py --check

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: check-generated pytest signoff

clean:
	rm -rf build
