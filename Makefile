# Perwa build, simulation and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all build trim-table sim test pytest signoff review

all: build

build: trim-table

# Trim table, rebuilt from fifteen process points
trim-table:
	$(PYTHON) -m perwa.trim table

# Main job at the typical corner
sim:
	$(SIGNOFF) sim signoff/perwa.toml sp --corner tt
	$(SIGNOFF) sim signoff/perwa.toml noise --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, each closing on its verdict
signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  echo "$$config: $$(tail -n 1 build/$$(basename $$config .toml).signoff.log)"; \
	done; exit $$status

test: build pytest signoff
