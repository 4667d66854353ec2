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
GEN     := build/gen/gen

GDS      := $(patsubst %,build/gds/%.gds,$(CELLS))
SUMMARY  := $(patsubst %,build/summary/%.json,$(CELLS))
LEF      := $(patsubst %,build/lef/%.lef,$(CELLS)) build/lef/ipcalm_site.lef
CHECKED  := $(patsubst %,build/checked/%.ok,$(CELLS))
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(CELLS))

# stage timer: prints the seconds a recipe took
define timed
@start=$$(date +%s); $(2); status=$$?; \
 echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all setup gen cells checks extract views test unit benchtest signoff bench clean
.SECONDARY:

all: setup cells checks extract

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
	cmake -S gen -B build/gen -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/gen -j $(JOBS)

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

cells: $(GDS) $(LEF)

build/gds/%.gds build/summary/%.json build/lef/%.lef: sym/%.sym $(GEN)
	$(GEN) $< --gds build/gds --lef build/lef --summary build/summary

build/lef/ipcalm_site.lef: $(GEN)
	$(GEN) --site-lef $@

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

# copy the generated abstracts over the committed ones
views: $(LEF)
	cp $(LEF) lef/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(call timed,1 build gen and unit tests,$(MAKE) --no-print-directory unit)
	$(call timed,2 generate read back and extract,$(MAKE) --no-print-directory all)
	$(call timed,3 bench tests on extracted netlists,$(MAKE) --no-print-directory benchtest)
	$(call timed,5 signoff run,$(MAKE) --no-print-directory signoff)

unit: $(GEN) | $(PYTHON_READY)
	ctest --test-dir build/gen --output-on-failure
	$(PYTHON) -m pytest -q setup/tests gen/check/tests bench/tests/test_figures.py

benchtest: $(EXTRACTED) | $(PYTHON_READY)
	$(PYTHON) -m pytest -q bench/tests/test_tap.py

signoff: all
	signoff run $(CONFIG)

bench: $(GEN)
	build/gen/gen_bench 200 $(SOURCES)

clean:
	rm -rf build
