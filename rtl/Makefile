# ============================================================================
#  Makefile
#  Builds the guasm_cosim library for d_cosim
# ============================================================================

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL      := $(ROOT)/rtl
BUILD    := $(ROOT)/build/cosim
NGSPICE  ?= ngspice
SCRIPTS  ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)
SOURCES  := $(filter-out $(RTL)/guasm_cosim.sv,$(wildcard $(RTL)/guasm_*.sv))
LIBRARY  := $(BUILD)/guasm_cosim.so
JOBS     ?= 2

.PHONY: all cosim lint synth clean

all: cosim

cosim: $(LIBRARY)

# The shim shipped with vlnggen shifts an int when it packs port bits, which
# corrupts every bit above 31. Both vectors here are wider, so a copy of the
# shim is patched to shift 64-bit values and put first on the search path.
# vlnggen names its output after the first .v argument, hence the link.
$(LIBRARY): $(SOURCES) $(RTL)/guasm_cosim.sv $(RTL)/Makefile
	rm -rf $(BUILD)/shim $(BUILD)/guasm_cosim_obj_dir $(LIBRARY)
	mkdir -p $(BUILD)/shim
	cp -r $(SCRIPTS)/src $(BUILD)/shim/src
	sed -i 's/(1 << /(1ULL << /g' $(BUILD)/shim/src/verilator_shim.cpp
	! grep -q '(1 << ' $(BUILD)/shim/src/verilator_shim.cpp
	printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' \
	  'set sourcepath = ( $(BUILD)/shim $$sourcepath )' > $(BUILD)/.spiceinit
	ln -sf $(RTL)/guasm_cosim.sv $(BUILD)/guasm_cosim.v
	cd $(BUILD) && $(NGSPICE) vlnggen -- -j $(JOBS) --top-module guasm_cosim \
	  $(SOURCES) guasm_cosim.v
	test -f $(LIBRARY)

lint:
	verilator --lint-only -Wall --top-module guasm_cosim $(SOURCES) $(RTL)/guasm_cosim.sv

synth:
	cd $(ROOT) && yosys -q -p "read_slang rtl/*.sv; synth -top guasm_logic; check -assert; tee -o /dev/stdout stat"

clean:
	rm -rf $(BUILD)
