# ------------------------------------------------------------------
# Makefile: build, sign off and test the Eldgrain library
# ------------------------------------------------------------------
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS  := signoff/primitives.toml signoff/ota.toml
# neither the check nor the OTA's sizes draw a primitive
SOURCES  := $(filter-out eldgrain/sizing.py,\
              $(wildcard eldgrain/*.py eldgrain/primitives/*.py))
BLOCK_SOURCES := $(wildcard eldgrain/blocks/*.py)
TEMPLATES := $(filter-out eldgrain/templates/ota.spice.j2,$(wildcard eldgrain/templates/*.j2))

# The cell list's rule stands first, so the goal is named
.DEFAULT_GOAL := all

# The cell and block lists come from the package, so make builds the
# environment and writes them before it reads any other rule, then
# restarts. Only clean and pending run without them. A block is a
# design point of the OTA, drawn as a cell of the point's name.
CELL_LIST := $(BUILD)/cells.mk
ifneq ($(filter-out clean pending,$(or $(MAKECMDGOALS),all)),)
include $(CELL_LIST)
endif
DRAWN     = $(CELLS) $(BLOCKS)
SIZES    := $(foreach block,$(BLOCKS),$(BUILD)/size/$(block).json)
BLOCK_NETLISTS := $(foreach block,$(BLOCKS),$(BUILD)/spice/$(block).spice)
BLOCK_LAYOUTS  := $(foreach block,$(BLOCKS),$(BUILD)/tcl/$(block).tcl)
BLOCK_INTENTS  := $(foreach block,$(BLOCKS),$(BUILD)/intent/$(block).json)

$(CELL_LIST): $(VENV)/.installed eldgrain/cells.py eldgrain/build.py eldgrain/sizing.py
	@mkdir -p $(BUILD)
	cells=$$($(PY) -m eldgrain.build cells) && blocks=$$($(PY) -m eldgrain.build blocks) && \
	  printf 'CELLS  := %s\nBLOCKS := %s\n' "$$cells" "$$blocks" > $@

.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all test environment build cells netlists scripts draw extract geometry \
        sizes blocks sizing sizing-drawn views signoff pending clean

# ------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------
# Sub-makes keep the stages in order under make -j.
all: environment
	$(MAKE) build
	$(MAKE) signoff

test: environment
	$(MAKE) build
	$(MAKE) sizing
	$(PY) -m pytest -q tests
	$(MAKE) signoff
	$(MAKE) pending

environment: $(VENV)/.installed

# The package goes in editable through setuptools' develop command,
# which needs no wheel package from the registry. Its deprecation
# warnings are silenced.
$(VENV)/.installed: requirements.txt pyproject.toml
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PY) -W ignore -c "import setuptools; setuptools.setup()" --quiet develop --no-deps
	touch $@

# ------------------------------------------------------------------
# Stages, in the plan's order
# ------------------------------------------------------------------
# 7 views and 9 datasheet come later.
# The geometric check runs on every call, as its fault command.
build: sizes netlists blocks scripts draw extract geometry views

# An empty cell or block list is a broken package, never a pass.
cells:
	@test -n "$(strip $(CELLS))" || { echo "make: empty cell list in $(CELL_LIST)"; exit 1; }
	@test -n "$(strip $(BLOCKS))" || { echo "make: empty block list in $(CELL_LIST)"; exit 1; }

netlists: cells $(foreach cell,$(CELLS),$(BUILD)/spice/$(cell).spice)
scripts:  cells $(foreach cell,$(DRAWN),$(BUILD)/tcl/$(cell).tcl)
draw:     cells $(foreach cell,$(DRAWN),$(BUILD)/gds/$(cell).gds)
extract:  cells $(foreach cell,$(DRAWN),$(BUILD)/ext/$(cell).ext)
geometry: cells extract
	@status=0; \
	for cell in $(DRAWN); do \
	  $(PY) -m eldgrain.geometry $$cell --build $(BUILD) \
	    --out $(BUILD)/geometry/$$cell.txt > /dev/null || status=1; \
	  grep -H -E 'centroid: |centroid off|ring: |FAIL ring|ERROR' $(BUILD)/geometry/$$cell.txt; \
	done; \
	exit $$status
views:

# 1 sizing, and each design point's netlist from its sizes
sizes: cells $(SIZES)
blocks: cells $(BLOCK_NETLISTS)

$(SIZES): $(BUILD)/size/%.json: eldgrain/sizing.py
	$(PY) -m eldgrain.sizing write --point $* $@

$(BLOCK_NETLISTS): $(BUILD)/spice/%.spice: $(BUILD)/size/%.json eldgrain/blocks/ota.py \
                   eldgrain/templates/ota.spice.j2 eldgrain/build.py
	$(PY) -m eldgrain.build netlist $* --build $(BUILD)

$(BUILD)/spice/%.spice: $(SOURCES) $(TEMPLATES)
	$(PY) -m eldgrain.build netlist $* --build $(BUILD)

$(BUILD)/tcl/%.tcl $(BUILD)/intent/%.json: $(SOURCES)
	$(PY) -m eldgrain.build layout $* --build $(BUILD)

# a block's layout also reads its sizes and its own generator
$(BLOCK_LAYOUTS): $(BUILD)/tcl/%.tcl: $(BUILD)/size/%.json $(BLOCK_SOURCES)
$(BLOCK_INTENTS): $(BUILD)/intent/%.json: $(BUILD)/size/%.json $(BLOCK_SOURCES)

$(BUILD)/gds/%.gds $(BUILD)/mag/%.mag: $(BUILD)/tcl/%.tcl
	@mkdir -p $(BUILD)/gds $(BUILD)/mag $(BUILD)/log
	rm -f $(BUILD)/gds/$*.gds $(BUILD)/mag/$*.mag
	$(MAGIC) $< > $(BUILD)/log/$*.draw.log 2>&1 < /dev/null
	@test -s $(BUILD)/gds/$*.gds || { echo "draw: no GDS for $*, see $(BUILD)/log/$*.draw.log"; exit 1; }
	@test -s $(BUILD)/mag/$*.mag || { echo "draw: no .mag for $*"; exit 1; }

# Magic extracts the GDS that the geometric check reads, never the .mag,
# in a scratch folder, so that no sub-cell's .ext is written over
$(BUILD)/ext/%.ext: $(BUILD)/gds/%.gds eldgrain/magic.py
	$(PY) -m eldgrain.build extract $* --build $(BUILD)

# Drawn q of both tails and constraint (9), read back from signoff's
# extraction of the OTA. sizing-drawn reads Magic's own netlist of
# the drawn top, which stands where LVS refuses a faulted layout.
sizing: $(BUILD)/gds/ota.gds
	signoff extract signoff/ota.toml ota
	$(PY) -m eldgrain.sizing check $(BUILD)/extracted/ota.spice

sizing-drawn: $(BUILD)/ext/ota.ext
	$(PY) -m eldgrain.sizing check $(BUILD)/ext/ota.spice

# ------------------------------------------------------------------
# Sign-off and lists
# ------------------------------------------------------------------
# Each run ends with its verdict. FAIL and ERROR exit non-zero.
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending: what is not met or not built"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf $(BUILD)
