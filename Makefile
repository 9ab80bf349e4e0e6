PYTHON ?= python3
SPEC := specs/sar10.toml
BUILD := build/sar10

# the sources of this folder, not an installed copy, so a planted fault reaches every view
export PYTHONPATH := $(CURDIR)

.PHONY: all install build rules test clean

all: install build

install:
	$(PYTHON) -m pip install -e .

build:
	$(PYTHON) -m rovsar size $(SPEC)

rules:
	$(PYTHON) -m rovsar.layout.rules shield $(BUILD)/cdac.gds --cell cdac

test:
	$(PYTHON) -m pytest -q
	$(MAKE) rules
	signoff run signoff/sar10.toml

clean:
	rm -rf build
