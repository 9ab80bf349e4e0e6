PYTHON ?= python3
SPEC := specs/sar10.toml
BUILD := build/sar10

# the sources of this folder, not an installed copy, so a planted fault reaches every view
export PYTHONPATH := $(CURDIR)

.PHONY: all install build views blocks logic rules extract weights energy ron mc test clean

all: install build logic

install:
	$(PYTHON) -m pip install -e .

build:
	$(PYTHON) -m rovsar size $(SPEC)

# every netlist, layout and the logic's include again from the sizing record that build wrote
views:
	@test -f $(BUILD)/sizing.json || { echo "make: no $(BUILD)/sizing.json; make build writes it" >&2; exit 1; }
	$(PYTHON) -m rovsar views $(BUILD)/sizing.json

# the block rows whose limits the sizing sets; signoff holds the committed copy equal to the built one
blocks:
	@test -f $(BUILD)/sar10.blocks.toml || { echo "make: no $(BUILD)/sar10.blocks.toml; make build writes it" >&2; exit 1; }
	cp $(BUILD)/sar10.blocks.toml signoff/sar10.blocks.toml

# d_cosim library of the SAR logic, built by the vlnggen script of the ngspice on PATH
NGSPICE_SCRIPTS = $(abspath $(dir $(realpath $(shell command -v ngspice)))../share/ngspice/scripts)
LOGIC := $(abspath $(BUILD))

logic: $(LOGIC)/sar_logic.so

$(LOGIC)/sar_timing.vh:
	@echo "make: no $@; make build writes it" >&2; exit 1

# ngspice 45's verilator_shim.cpp frees the Verilator context when Cosim_setup returns, and every later
# step reads it (valgrind: invalid reads and writes in step). The library is built from a copy of the
# shim that keeps the context, found first on the sourcepath that the run folder's .spiceinit sets.
# ngspice folds a `set` value to lower case, so that path is relative to the run folder; with the
# clone's folder in it, a clone under capitals would compile the stock shim without a word.
SHIM_FREED := const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};
SHIM_KEPT := VerilatedContext *contextp{new VerilatedContext};

# vlnggen refuses a folder that holds an inputs.h, and it exits with 0 when Verilator fails, so the
# library is removed first and looked for afterwards.
$(LOGIC)/sar_logic.so: rtl/sar_logic.v $(LOGIC)/sar_timing.vh
	@test -f $(NGSPICE_SCRIPTS)/vlnggen || { echo "make: no vlnggen beside the ngspice on PATH" >&2; exit 1; }
	rm -rf $(LOGIC)/logic $@
	mkdir -p $(LOGIC)/logic/shim
	cp -r $(NGSPICE_SCRIPTS)/src $(LOGIC)/logic/shim/src
	@grep -qF '$(SHIM_FREED)' $(LOGIC)/logic/shim/src/verilator_shim.cpp || \
	    { echo "make: verilator_shim.cpp of this ngspice does not hold the known context line" >&2; exit 1; }
	sed -i -e 's/$(SHIM_FREED)/$(SHIM_KEPT)/' -e 's/contextp\.get()/contextp/' \
	    $(LOGIC)/logic/shim/src/verilator_shim.cpp
	@grep -qF '$(SHIM_KEPT)' $(LOGIC)/logic/shim/src/verilator_shim.cpp
	echo 'set sourcepath = ( ./shim $$sourcepath )' > $(LOGIC)/logic/.spiceinit
	cd $(LOGIC)/logic && ngspice $(NGSPICE_SCRIPTS)/vlnggen -- --timing -j 2 -I$(LOGIC) $(CURDIR)/rtl/sar_logic.v
	@test -f $(LOGIC)/logic/sar_logic.so || { echo "make: vlnggen built no sar_logic.so" >&2; exit 1; }
	@grep -qF 'shim/src/verilator_shim.cpp' $(LOGIC)/logic/sar_logic_obj_dir/verilator_shim.d || \
	    { echo "make: vlnggen did not compile the shim copy of $(LOGIC)/logic/shim" >&2; exit 1; }
	cp $(LOGIC)/logic/sar_logic.so $@

rules:
	$(PYTHON) -m rovsar.layout.rules shield $(BUILD)/cdac.gds --cell cdac

extract:
	signoff extract signoff/sar10.toml cdac

weights: extract
	$(PYTHON) -m rovsar.model.weights build/extracted/cdac.spice --budget --loads

# 500 mismatch samples of the linearity bench outside CI, two at a time; rewrites its block of doc/linearity.md
mc:
	$(PYTHON) -m rovsar.checks.linearity --samples 500 --cores 2 --out build/mc --doc doc/linearity.md

energy:
	$(PYTHON) -m pytest -q tests/test_switching_energy.py

ron:
	$(PYTHON) -m pytest -q tests/test_bootstrap_ngspice.py -k "ron or boost"

test:
	$(PYTHON) -m pytest -q
	$(MAKE) rules
	$(MAKE) weights
	signoff run signoff/sar10.toml

clean:
	rm -rf build
