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

.PHONY: all cells plan tile netlist rings shields rules test clean
.DELETE_ON_ERROR:

all: cells plan tile netlist

$(VENV)/ready: requirements.txt
	python$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(BUILD)/spec.json: $(SPEC) kirtile/spec.py $(VENV)/ready
	$(PYTHON) -m kirtile.spec $(SPEC) --out $@

cells: $(BUILD)/cells/.done
$(BUILD)/cells/.done: $(BUILD)/spec.json $(SOURCES)
	rm -rf $(BUILD)/cells.tmp
	# the kit's PCell library writes its preprocessed modules under TMPDIR by fixed names,
	# so parallel builds (signoff's faults) each get their own folder
	scratch=$$(mktemp -d) && \
	KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$scratch $(KLAYOUT) -zz -rd spec_path=$< -rd out=$(BUILD)/cells.tmp -r kirtile/layout/cells.py; \
	status=$$?; rm -rf $$scratch; exit $$status
	rm -rf $(BUILD)/cells && mv $(BUILD)/cells.tmp $(BUILD)/cells
	touch $@

PLACEMENTS := $(BUILD)/placement.json $(BUILD)/abut.json

plan: $(PLACEMENTS)
$(BUILD)/placement.json: $(BUILD)/cells/.done kirtile/planner.py
	$(PYTHON) -m kirtile.planner $(SPEC) --cells $(BUILD)/cells --out $@
$(BUILD)/abut.json: $(BUILD)/cells/.done kirtile/planner.py
	$(PYTHON) -m kirtile.planner $(SPEC) --cells $(BUILD)/cells --channels 3 --name kt_abut --out $@

tile: $(BUILD)/gds/.done
$(BUILD)/gds/.done: $(PLACEMENTS) kirtile/layout/tiler.py kirtile/layout/geometry.py
	rm -rf $(BUILD)/gds
	for placement in $(PLACEMENTS); do \
		$(KLAYOUT) -zz -rd placement_path=$$placement -rd cells=$(BUILD)/cells -rd out=$(BUILD)/gds -r kirtile/layout/tiler.py || exit 1; \
	done
	touch $@

netlist: $(BUILD)/spice/.done
$(BUILD)/spice/.done: $(BUILD)/spec.json $(PLACEMENTS) $(SOURCES)
	$(PYTHON) -m kirtile.netlist $(SPEC) --out $(BUILD)/spice $(addprefix --placement ,$(PLACEMENTS))
	touch $@

VARIANTS := tests/cases/mux2.yaml tests/cases/mux16.yaml tests/cases/plain.yaml tests/cases/ring_ptap.yaml tests/cases/ring_nwell.yaml \
	tests/cases/size_small.yaml tests/cases/size_wide.yaml tests/cases/size_odd.yaml tests/cases/short.yaml
# the matched pairs are signed off as cells alone, as no block places them yet
PAIR := tests/cases/pair.yaml
PAIR_CONFIG := tests/cases/pair.toml
RING_RULE = $(PYTHON) -c "import json, sys; ring = json.load(open(sys.argv[1]))['ring']; print(ring['style'], ring['tap_pitch_um'])"
BLOCK_NAME = $(PYTHON) -c "import json, sys; print(json.load(open(sys.argv[1]))['name'])"

DIGITAL_CELLS = $(PYTHON) -c "import json, sys; plan = json.load(open(sys.argv[1])); print(' '.join(f'--digital {cell}' for cell in sorted({each['cell'] for each in plan['instances']} & {'kt_slice', 'kt_addr'})))"
LAID_OUT = $(PYTHON) -c "import json, sys; plan = json.load(open(sys.argv[1])); print('' if any(each['cell'] == 'kt_slice' for each in plan['instances']) else '-D slice= -D addr=')"

# the decoder's standard cells, drivers and timer are no switches and have no rings of their own
rings: all
	set -- $$($(RING_RULE) $(BUILD)/spec.json); \
	for gds in $(BUILD)/cells/kt_channel.gds $(BUILD)/cells/kt_mirror_n.gds $(BUILD)/cells/kt_mirror_p.gds $(BUILD)/cells/kt_rails.gds \
		$(BUILD)/cells/kt_guard.gds $(wildcard $(BUILD)/cells/kt_pair_*.gds); do \
		$(PYTHON) -m kirtile.checks.rings $$gds --style $$1 --pitch $$2 || exit 1; \
	done; \
	digital=$$($(DIGITAL_CELLS) $(BUILD)/placement.json) || exit 1; \
	for gds in $(BUILD)/gds/*.gds; do \
		$(PYTHON) -m kirtile.checks.rings $$gds --style $$1 --pitch $$2 $$digital || exit 1; \
	done

shields: all
	for gds in $(BUILD)/cells/kt_channel.gds $(BUILD)/cells/kt_mirror_n.gds $(BUILD)/cells/kt_mirror_p.gds $(BUILD)/cells/kt_rails.gds; do \
		$(PYTHON) -m kirtile.checks.shields $$gds || exit 1; \
	done
	# a tee block holds at least one decoder row per channel
	for placement in $(PLACEMENTS); do \
		rule=$$($(PYTHON) -c "import json, sys; spec, plan = (json.load(open(path)) for path in sys.argv[1:]); channels = sum(each['cell'] == 'kt_channel' for each in plan['instances']); print(plan['name'], channels if spec['switch']['topology'] == 'tee' else 0)" $(BUILD)/spec.json $$placement) || exit 1; \
		set -- $$rule; \
		$(PYTHON) -m kirtile.checks.shields $(BUILD)/gds/$$1.gds --rows $$2 || exit 1; \
	done

# every cell and block of a build against LU.b
rules: all
	for gds in $(BUILD)/cells/*.gds $(wildcard $(BUILD)/gds/*.gds); do \
		$(PYTHON) -m kirtile.checks.rules $$gds || exit 1; \
	done

test: rings shields rules
	for variant in $(VARIANTS); do $(MAKE) --no-print-directory SPEC=$$variant rings shields rules || exit 1; done
	$(MAKE) --no-print-directory SPEC=$(PAIR) rings rules
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff
	for variant in $(VARIANTS); do \
		build=$$(basename $$variant .yaml); \
		signoff run $(CONFIG) --only drc,lvs -D build=$$build -D mux=$$($(BLOCK_NAME) build/$$build/placement.json) \
			$$($(LAID_OUT) build/$$build/placement.json) || exit 1; \
	done
	signoff run $(PAIR_CONFIG) --only drc,lvs
	signoff run $(CONFIG)
	$(PYTHON) -m pytest -q tests/after_signoff

clean:
	rm -rf build
