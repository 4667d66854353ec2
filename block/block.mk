# ============================================================================
# block.mk            platform and flow of the routed block
# ============================================================================

BLOCK_BUILD    := build/block
BLOCK_PLATFORM := $(BLOCK_BUILD)/platform
BLOCK_WORK     := $(BLOCK_BUILD)/work
BLOCK_RESULTS  := $(BLOCK_WORK)/results/ipcalm/ipcalm_block/base
BLOCK_ODB      := $(BLOCK_RESULTS)/6_final.odb
BLOCK_GDS      := $(BLOCK_RESULTS)/6_final.gds
KIT_TECH_LEF   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_PLATFORM   := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_FLOW_FILES := sg13g2.lyt sg13g2.map setRC.tcl rcx_patterns.rules

BLOCK_SOURCES  := $(wildcard block/*.v block/*.sdc block/*.tcl block/config.mk block/platform/*)

ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_DIR=$(CURDIR)/block \
	PLATFORM_DIR=$(CURDIR)/$(BLOCK_PLATFORM) WORK_HOME=$(CURDIR)/$(BLOCK_WORK)

.PHONY: block block-platform

block: $(BLOCK_BUILD)/block.ok

# ----------------------------------------------------------------------------
# Platform
# ----------------------------------------------------------------------------

# The platform holds copies, so that a rebuilt cell or Liberty file reaches
# the flow only through this rule.
$(BLOCK_BUILD)/platform.ok: $(LEF) $(GDS) $(TYP_BUILT_LIB) $(BLOCK_SOURCES) block/block.mk
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	@test -f "$(KIT_TECH_LEF)" || { echo "block: no technology LEF at $(KIT_TECH_LEF)"; exit 1; }
	rm -rf $(BLOCK_PLATFORM)
	mkdir -p $(BLOCK_PLATFORM)/lef $(BLOCK_PLATFORM)/lib $(BLOCK_PLATFORM)/gds
	cp $(KIT_TECH_LEF) $(BLOCK_PLATFORM)/lef/
	cp $(LEF) $(BLOCK_PLATFORM)/lef/
	cp $(GDS) $(BLOCK_PLATFORM)/gds/
	cp $(TYP_BUILT_LIB) $(BLOCK_PLATFORM)/lib/
	cp block/platform/* $(BLOCK_PLATFORM)/
	cd $(KIT_PLATFORM) && cp $(KIT_FLOW_FILES) $(CURDIR)/$(BLOCK_PLATFORM)/
	sed -i 's|<map-file>sg13g2.map</map-file>|<map-file>$(CURDIR)/$(BLOCK_PLATFORM)/sg13g2.map</map-file>|' $(BLOCK_PLATFORM)/sg13g2.lyt
	grep -q '<map-file>/' $(BLOCK_PLATFORM)/sg13g2.lyt
	@touch $@

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Resizing and clock tree synthesis are skipped by handing the placed
# database on unchanged, because the resizer would buffer the pairs and
# the block has no clock.
$(BLOCK_BUILD)/block.ok: $(BLOCK_BUILD)/platform.ok block/check/via_location.py
	rm -rf $(BLOCK_WORK)
	@echo "block: flow log in $(BLOCK_BUILD)/flow.log"
	@( set -e; \
	  $(ORFS) synth; \
	  $(ORFS) do-floorplan; \
	  $(ORFS) do-3_1_place_gp_skip_io do-3_2_place_iop do-3_3_place_gp; \
	  cp $(BLOCK_RESULTS)/3_3_place_gp.odb $(BLOCK_RESULTS)/3_4_place_resized.odb; \
	  $(ORFS) do-3_5_place_dp do-3_place do-3_place.sdc; \
	  cp $(BLOCK_RESULTS)/3_place.odb $(BLOCK_RESULTS)/4_cts.odb; \
	  cp $(BLOCK_RESULTS)/3_place.sdc $(BLOCK_RESULTS)/4_cts.sdc; \
	  $(ORFS) do-route; \
	  $(ORFS) do-finish; \
	  $(ORFS) do-gds ) > $(BLOCK_BUILD)/flow.log 2>&1 || \
	  { tail -40 $(BLOCK_BUILD)/flow.log; echo "block: the flow failed"; exit 1; }
	@$(ORFS) elapsed | grep -v '^/'
	python3 block/check/via_location.py --odb $(BLOCK_ODB) --out $(BLOCK_BUILD)/via_location.rpt
	@touch $@

# ----------------------------------------------------------------------------
# Datasheet page and picture
# ----------------------------------------------------------------------------

BLOCK_LOGS    := $(BLOCK_WORK)/logs/ipcalm/ipcalm_block/base
BLOCK_REPORTS := $(BLOCK_WORK)/reports/ipcalm/ipcalm_block/base
KIT_LYP       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PICTURE_LIMIT := 204800

.PHONY: block-views

block-views: $(BLOCK_BUILD)/block.ok
	python3 block/report.py --odb $(BLOCK_ODB) --route-log $(BLOCK_LOGS)/5_2_route.log \
		--drc $(BLOCK_REPORTS)/5_route_drc.rpt --out doc/block.rst \
		--run "make views at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes') on $$(nproc) cores"
	klayout -b -r block/picture.py -rd gds=$(BLOCK_GDS) -rd png=doc/block.png -rd lyp=$(KIT_LYP)
	@size=$$(stat -c %s doc/block.png); test $$size -lt $(PICTURE_LIMIT) || \
		{ echo "doc/block.png is $$size bytes, over $(PICTURE_LIMIT)"; exit 1; }
