PYTHON ?= python3
SPEC := specs/sar10.toml
BUILD := build/sar10

# the sources of this folder, not an installed copy, so a planted fault reaches every view
export PYTHONPATH := $(CURDIR)

.PHONY: all install build rules weights energy ron test clean

all: install build

install:
	$(PYTHON) -m pip install -e .

build:
	$(PYTHON) -m rovsar size $(SPEC)

rules:
	$(PYTHON) -m rovsar.layout.rules shield $(BUILD)/cdac.gds --cell cdac

weights:
	signoff extract signoff/sar10.toml cdac
	$(PYTHON) -m rovsar.model.weights build/extracted/cdac.spice --budget --loads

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
