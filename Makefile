# ------------------------------------------------------------------------------
# Makefile: GUASM build, simulation and tests
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYEXE   ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all deps cosim gds plot sweep curves sim test pytest signoff tables crossings lint synth clean

all: cosim gds

# Python packages of the scripts and tests
deps:
	$(PYTHON) -m pip install -q numpy pytest gdstk

# d_cosim library of the logic
cosim:
	$(MAKE) -C rtl cosim

# Drawn core and shaper
gds: deps
	$(PYTHON) layout/guasm_core.py build/gds/guasm_core.gds
	$(PYTHON) layout/guasm_shaper.py build/gds/guasm_shaper.gds

# Layout pictures for the documents
plot: gds
	$(PYEXE) layout/plot_layout.py guasm_core guasm_shaper

# Model fitted at every corner, then the reading from 1.62 to 1.98 V in
# 10 mV steps and a droop trace, outside CI
SWEEP := build/signoff/sweep

sweep: cosim gds
	signoff sim signoff/guasm.toml model --samples 0 -j 3 --out $(SWEEP)
	$(PYTHON) model/sweep.py $(SWEEP)

# Datasheet curves from the sweep's runs
curves: deps
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py $(SWEEP)

# Whole circuit at one corner
sim: cosim gds
	signoff sim signoff/guasm.toml whole --corner $(CORNER)

# Project tests, then the whole sign-off on every configuration
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, the monitor's first because it is the
# longest, each into its own log. Each log is printed whole, and each run
# must exit 0 with SIGNOFF PASS or SIGNOFF OPEN as its last line.
LOGS := build/logs

signoff: cosim gds
	@mkdir -p $(LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status ) & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat $(LOGS)/$$name.log; \
	  verdict=$$(tail -n 1 $(LOGS)/$$name.log); \
	  status=$$(cat $(LOGS)/$$name.status 2>/dev/null || echo none); \
	  case "$$status $$verdict" in \
	    "0 SIGNOFF PASS"|"0 SIGNOFF PASS "*|"0 SIGNOFF OPEN"|"0 SIGNOFF OPEN "*) ;; \
	    *) echo "$$config: exit $$status, last line '$$verdict'"; failed=1 ;; \
	  esac; \
	done; \
	exit $$failed

# Short benches at the crossing corners, outside CI
CROSSINGS := benches/crossings/guasm_crossings.toml

crossings: gds
	signoff sim $(CROSSINGS) ring duty active disabled startup powerup header_offset -j 3 --out build/signoff/crossings
	signoff sim $(CROSSINGS) header_reverse --corner ff_hot_vss1_100 -j 1 --out build/signoff/crossings_reverse

# Sizing tables
tables: deps
	$(PYTHON) sizing/make_tables.py --jobs 2

lint:
	$(MAKE) -C rtl lint

synth:
	$(MAKE) -C rtl synth

clean:
	rm -rf build
