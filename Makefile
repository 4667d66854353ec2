# ============================================================================
# Makefile            build, test and sign off the ipcalm library
# ============================================================================

CONFIG  := signoff/ipcalm.toml
JOBS    ?= $(shell nproc)

# packages installed by make, Python ones in a venv
DEBIAN_PACKAGES := cmake g++ libtomlplusplus-dev nlohmann-json3-dev libgtest-dev python3-venv
HOST_PYTHON     ?= python3
VENV            := build/venv
PYTHON          := $(VENV)/bin/python
DEBIAN_READY    := build/setup/debian.ok
PYTHON_READY    := build/setup/python.ok

SOURCES := $(wildcard sym/*.sym)
CELLS   := $(patsubst sym/%.sym,%,$(SOURCES))
GEN_DIR ?= build/gen
GEN     := $(GEN_DIR)/gen

GDS      := $(patsubst %,build/gds/%.gds,$(CELLS))
SUMMARY  := $(patsubst %,build/summary/%.json,$(CELLS))
LEF      := $(patsubst %,build/lef/%.lef,$(CELLS)) build/lef/ipcalm_site.lef
CHECKED  := $(patsubst %,build/checked/%.ok,$(CELLS))
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(CELLS))
ACCESS   := $(patsubst %,build/access/%.json,$(CELLS))

# Liberty of every corner, and the models whose specify blocks it sets
CORNERS  := typ_1p20V_25C slow_1p08V_125C
LIBS     := $(patsubst %,build/lib/ipcalm_%.lib,$(CORNERS))
TYP_LIB  := lib/ipcalm_typ_1p20V_25C.lib
TYP_BUILT_LIB := build/lib/ipcalm_typ_1p20V_25C.lib
MODELS   := $(wildcard verilog/*.v)
CHAR_SOURCES := $(filter-out char/paths.py,$(wildcard char/*.py)) bench/runner.py bench/figures.py

# kit cells for the pin access comparison, on the track grid that the OpenROAD
# flow's ihp-sg13g2 platform sets in make_tracks (offset and pitch in um)
KIT_LEF      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KIT_CELLS    := sg13g2_buf_1 sg13g2_and2_1 sg13g2_dlhq_1
KIT_M1_TRACK := 0,0.48
KIT_M2_TRACK := 0,0.42
KIT_ACCESS   := $(patsubst %,build/access/kit/%.json,$(KIT_CELLS))

# stage timer: prints the seconds a recipe took, once it has passed, so that
# a failed stage ends with make's own error lines
define timed
@start=$$(date +%s); $(2) && echo "stage $(1): $$(( $$(date +%s) - start )) s"
endef

.PHONY: all setup gen cells checks extract access lib later views test unit benchtest paths blocktest signoff bench headroom clean
.SECONDARY:

# The build runs in the order of the CI stages: the central cells are
# characterised, then the block is routed, then the later cells follow, so
# that a later cell's failure never hides the block's.
all:
	$(call timed,1 install and build gen,$(MAKE) --no-print-directory setup gen)
	$(call timed,2 generate read back extract and pin access,$(MAKE) --no-print-directory cells checks extract access)
	$(call timed,3 characterise central cells,$(MAKE) --no-print-directory lib)
	$(call timed,4 routed block,$(MAKE) --no-print-directory block)
	$(call timed,5 characterise later cells,$(MAKE) --no-print-directory later)

# ----------------------------------------------------------------------------
# Packages
# ----------------------------------------------------------------------------

setup: $(DEBIAN_READY) $(PYTHON_READY)

$(DEBIAN_READY): setup/debian.sh Makefile
	@setup/debian.sh $(DEBIAN_PACKAGES)
	@mkdir -p $(@D) && touch $@

$(PYTHON_READY): requirements.txt | $(DEBIAN_READY)
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

gen: $(GEN)

$(GEN): $(wildcard gen/src/*.cpp gen/src/*.hpp gen/tests/*.cpp) gen/CMakeLists.txt | $(DEBIAN_READY)
	cmake -S gen -B $(GEN_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(GEN_DIR) -j $(JOBS)

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

cells: $(GDS) $(LEF)

build/gds/%.gds build/summary/%.json build/lef/%.lef build/access/%.json: sym/%.sym $(GEN)
	$(GEN) $< --gds build/gds --lef build/lef --summary build/summary --access build/access

build/lef/ipcalm_site.lef: $(GEN)
	$(GEN) --site-lef $@

# pin access of every cell and of the kit cells, and its report
access: build/doc/pin_access.rst

build/access/kit/%.json: $(KIT_LEF) $(GEN)
	$(GEN) --access-lef $(KIT_LEF) --macro $* --m1-track $(KIT_M1_TRACK) --m2-track $(KIT_M2_TRACK) --out $@

build/doc/pin_access.rst: $(ACCESS) $(KIT_ACCESS) gen/check/pin_access.py gen/check/template_numbers.py | $(PYTHON_READY)
	@mkdir -p $(@D)
	$(PYTHON) gen/check/pin_access.py --ipcalm $(ACCESS) --kit $(KIT_ACCESS) --out $@

# read back and template check of every cell
checks: $(CHECKED)

build/checked/%.ok: build/gds/%.gds build/summary/%.json build/lef/%.lef | $(PYTHON_READY)
	@mkdir -p build/checked
	$(PYTHON) gen/check/readback.py build/gds/$*.gds build/summary/$*.json
	$(PYTHON) gen/check/template.py --gds build/gds/$*.gds --lef build/lef/$*.lef
	@touch $@

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(CHECKED)
	signoff extract $(CONFIG) $*

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

lib: $(LIBS)

# every cell built so far is a central one
later:
	@echo "no later cell is built yet"

$(LIBS) &: $(EXTRACTED) $(LEF) $(CHAR_SOURCES) $(CONFIG) signoff/ipcalm.limits.toml | $(PYTHON_READY)
	$(PYTHON) -m char.characterise --jobs $(JOBS)

# copy the generated abstracts, pin access report and Liberty over the
# committed ones, and set the models' specify blocks from the typical Liberty
views: $(LEF) build/doc/pin_access.rst $(LIBS) block-views
	cp $(LEF) lef/
	cp build/doc/pin_access.rst doc/
	cp $(LIBS) lib/
	$(PYTHON) -m char.specify $(TYP_LIB) $(MODELS)

include block/block.mk

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(call timed,6a unit tests,$(MAKE) --no-print-directory unit)
	$(call timed,6b bench tests on extracted netlists and Liberty,$(MAKE) --no-print-directory benchtest)
	$(call timed,6c whole paths against ngspice,$(MAKE) --no-print-directory paths)
	$(call timed,6d signoff run,$(MAKE) --no-print-directory signoff)

unit: $(GEN) | $(PYTHON_READY)
	ctest --test-dir $(GEN_DIR) --output-on-failure
	$(PYTHON) -m pytest -q setup/tests gen/check/tests bench/tests/test_figures.py bench/tests/test_rail.py bench/tests/test_buf_measure.py bench/tests/test_and2_measure.py verilog/tests char/tests block/tests --ignore=char/tests/test_liberty_transient.py

benchtest: $(EXTRACTED) $(LIBS) | $(PYTHON_READY)
	$(PYTHON) -m pytest -q bench/tests/test_tap.py bench/tests/test_fill.py bench/tests/test_buf_fast.py bench/tests/test_buf.py bench/tests/test_rbias.py bench/tests/test_rbias_fast.py bench/tests/test_rbias_crossings.py bench/tests/test_replica_mismatch.py \
		bench/tests/test_and2.py bench/tests/test_and2_fast.py bench/tests/test_and2_crossings.py bench/tests/test_and2_steering.py \
		bench/tests/test_headroom.py char/tests/test_liberty_transient.py

# OpenSTA with the committed Liberty against ngspice on chains of extracted
# cells; a path past its limit fails unless signoff/pending lists it
paths: $(EXTRACTED) | $(PYTHON_READY)
	$(PYTHON) -m char.paths --jobs $(JOBS)

signoff: all
	signoff run $(CONFIG)

bench: $(GEN)
	$(GEN_DIR)/gen_bench 200 $(SOURCES)

# two-level headroom, steering and skew studies: the tables on the terminal,
# the figures in build/headroom/figures.txt
headroom: $(EXTRACTED) | $(PYTHON_READY)
	@mkdir -p build/headroom
	$(PYTHON) bench/headroom.py all build/headroom/runs > build/headroom/figures.txt
	@echo "figures in build/headroom/figures.txt"

clean:
	rm -rf build
