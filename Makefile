SPEC ?= specs/obs8.yaml
PYTHON_VERSION ?= 3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
NAME := $(basename $(notdir $(SPEC)))
BUILD := build/$(NAME)
CONFIG := signoff/obs8.toml
SOURCES := $(wildcard kirtile/*.py kirtile/layout/*.py kirtile/templates/*)

.PHONY: all cells netlist test clean
.DELETE_ON_ERROR:

all: cells netlist

$(VENV)/ready: requirements.txt
	python$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(BUILD)/spec.json: $(SPEC) kirtile/spec.py $(VENV)/ready
	$(PYTHON) -m kirtile.spec $(SPEC) --out $@

cells: $(BUILD)/cells/.done
$(BUILD)/cells/.done: $(BUILD)/spec.json $(SOURCES)
	rm -rf $(BUILD)/cells.tmp
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd spec_path=$< -rd out=$(BUILD)/cells.tmp -r kirtile/layout/cells.py
	rm -rf $(BUILD)/cells && mv $(BUILD)/cells.tmp $(BUILD)/cells
	touch $@

netlist: $(BUILD)/spice/.done
$(BUILD)/spice/.done: $(BUILD)/spec.json $(SOURCES)
	$(PYTHON) -m kirtile.netlist $(SPEC) --out $(BUILD)/spice
	touch $@

VARIANTS := tests/cases/ring_ptap.yaml tests/cases/ring_nwell.yaml tests/cases/size_small.yaml tests/cases/size_wide.yaml tests/cases/size_odd.yaml

test: all
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff
	for variant in $(VARIANTS); do \
		$(MAKE) --no-print-directory SPEC=$$variant all || exit 1; \
		signoff run $(CONFIG) --only drc,lvs -D build=$$(basename $$variant .yaml) || exit 1; \
	done
	signoff run $(CONFIG)
	$(PYTHON) -m pytest -q tests/after_signoff

clean:
	rm -rf build
