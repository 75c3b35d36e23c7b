# ------------------------------------------------------------------------------
# Makefile: GUASM build, simulation and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all deps cosim sim test pytest signoff tables lint synth clean

all: cosim

# Python packages of the scripts and tests
deps:
	$(PYTHON) -m pip install -q numpy pytest

# d_cosim library of the logic
cosim:
	$(MAKE) -C rtl cosim

# Whole circuit at one corner
sim: cosim
	signoff sim signoff/guasm.toml whole --corner $(CORNER)

# Project tests, then the whole sign-off on every configuration
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Sizing tables
tables: deps
	$(PYTHON) sizing/make_tables.py --jobs 2

lint:
	$(MAKE) -C rtl lint

synth:
	$(MAKE) -C rtl synth

clean:
	rm -rf build
