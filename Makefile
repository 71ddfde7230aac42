# AGLO build, views and checks. `make` builds every view; `make check` is what CI runs.

SHELL := /bin/bash
ROOT := $(CURDIR)
CMAKE_DIR := build/cmake
AGLO := $(CMAKE_DIR)/aglo
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
# The cells drawn are the ones signed off, as listed in signoff/ag.toml.
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/ag.toml | tr -d '",')

# Routed blocks, each with block/NAME.tcl, and the cells of ours each one streams in
BLOCKS := library_block driver_logic_segmented driver_logic_segmented_kit
STREAMED_library_block = $(CELLS)
STREAMED_driver_logic_segmented = ag_pdslice_2
STREAMED_driver_logic_segmented_kit =

export CCACHE_BASEDIR := $(ROOT)
export CCACHE_DIR ?= $(ROOT)/build/ccache

.PHONY: all aglo draw views slice-schematic equal-drive blocks $(BLOCKS) unit checks signoff check venv clean

all: draw

# BUILD
# A build folder copied from another tree (as in a fault copy) names that tree in its cache,
# so it is configured afresh.
aglo:
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(ROOT)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  rm -rf $(CMAKE_DIR); fi
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target aglo

# VIEWS
# Once characterised, the Verilog view keeps its specify delays from the typical Liberty.
TYPICAL_LIB := build/views/lib/ag_typ_1p20V_25C.lib

draw: aglo
	@mkdir -p build/dump
	@for cell in $(CELLS); do \
	  $(AGLO) draw $$cell --root . --dump build/dump/$$cell.json || exit 1; done
	$(AGLO) verilog $(CELLS) --root . $(if $(wildcard $(TYPICAL_LIB)),--lib $(TYPICAL_LIB))

views: characterise block-study
	@for view in lef cdl; do \
	  mkdir -p $$view && rm -f $$view/*.$$view && \
	  for cell in $(CELLS); do cp build/views/$$view/$$cell.$$view $$view/ || exit 1; done; done
	@mkdir -p verilog && cp build/views/verilog/ag_cells.v verilog/
	@mkdir -p lib && rm -f lib/*.lib && cp build/views/lib/*.lib lib/
	@mkdir -p reports && cp build/reports/block.md reports/
	@echo "copied build/views/{lef,cdl,verilog,lib} into lef/, cdl/, verilog/ and lib/"

# BLOCKS
# One OpenROAD flow for every block, then KLayout streams the GDS with the cells' layouts in.
# The flow's own lines start with FLOW, the router's counts with [INFO DRT-0199].
blocks: $(BLOCKS)

$(BLOCKS): draw venv
	@mkdir -p build/block/$@
	@DESIGN=$@ openroad -no_init -exit block/flow.tcl > build/block/$@/flow.log 2>&1; status=$$?; \
	  grep -E '^FLOW|DRT-0199' build/block/$@/flow.log; \
	  if [ $$status -ne 0 ]; then tail -20 build/block/$@/flow.log; exit $$status; fi
	$(PYTHON) block/stream.py $@ --cells $(STREAMED_$@)

driver_logic_segmented driver_logic_segmented_kit: dls-netlist

# BLOCK NETLISTS
# driver_logic_segmented's Verilog and pnr_params.tcl from the specification's JSON in
# tests/fixtures, and the same with kit_pdslice (block/kit_slice.v) for the kit-gate copy
.PHONY: dls-netlist
dls-netlist: aglo
	$(AGLO) netlist driver_logic_segmented --root . --out build/netlist/driver_logic_segmented.v \
	  --params build/netlist/driver_logic_segmented.params.tcl
	$(AGLO) netlist driver_logic_segmented --root . --slice kit_pdslice --module driver_logic_segmented_kit \
	  --out build/netlist/driver_logic_segmented_kit.v --params build/netlist/driver_logic_segmented_kit.params.tcl

# SLICE AT SCHEMATIC LEVEL
# ag_pdslice_2's schematic and model for signoff/slice_schematic.toml, beside the extracted runs.
# They go to build/slice, apart from the views that signoff/ag.toml compares with lef/ and cdl/.
slice-schematic: aglo
	$(AGLO) schematic ag_pdslice_2 --root . --out build/slice/ag_pdslice_2.cdl
	$(AGLO) verilog ag_pdslice_2 --root . --out build/slice/ag_pdslice_2.v

# COMPARISONS WITH THE KIT
# The split cells against their kit references at equal drive, on extracted netlists.
equal-drive: draw
	python3 benches/equal_drive.py --jobs $(JOBS)
	@mkdir -p reports && cp build/reports/equal_drive.md reports/
	@echo "copied build/reports/equal_drive.md into reports/"

# The central cells beside their references at equal drive, on fresh extractions at tt
.PHONY: score
score: aglo
	$(AGLO) score ag_nand3_4 ag_nor3_4 ag_a21oi_4 ag_o21ai_4 ag_pdslice_2 --root .
	@mkdir -p reports && cp build/reports/score.md reports/
	@echo "copied build/reports/score.md into reports/"

# LIBERTY
# Every cell at every corner of signoff/ag.toml, on fresh extractions, into build/views/lib
# (ag_CORNER.lib, and dls_CORNER.lib with the slice alone), and the Verilog view again with
# specify delays from the typical corner.
.PHONY: characterise
characterise: draw
	$(AGLO) characterise $(CELLS) --root . --jobs $(JOBS)
	$(AGLO) verilog $(CELLS) --root . --lib $(TYPICAL_LIB)

# TESTS
venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet klayout==0.30.12 gdstk==1.0.2 pytest==9.2.0

unit: aglo
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure -LE drawn

# Unit cases that need the drawn cells (ctest label drawn), then the Python checks
checks: draw venv
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure -L drawn
	$(PYTHON) -m pytest -q tests/checks

signoff: draw
	signoff run signoff/ag.toml

check:
	@bash tests/check.sh

clean:
	rm -rf build

# BLOCK EXTRACTION
# Magic extracts each routed block with its wiring capacitance into build/block/DESIGN/DESIGN.spice,
# and netgen matches that against the routed Verilog and the cells' CDL (block/extract.sh).
EXTRACTED := driver_logic_segmented driver_logic_segmented_kit

# It reads the GDS that `make blocks` wrote and does not route again; a missing GDS fails.
.PHONY: block-extract
block-extract:
	@for design in $(EXTRACTED); do bash block/extract.sh $$design || exit 1; done

# BLOCK STUDY
# Our extracted block beside its kit copy at every corner, code and slew of the cross-leg rows,
# into build/reports/block.md (doc/block.md, Study); it reads what block-extract wrote.
.PHONY: block-study
block-study: aglo
	$(AGLO) study --root . --jobs $(JOBS)

