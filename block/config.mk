# Flow configuration of the pipeline stage, platform ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = spk_pipeline_stage
export DESIGN_NICKNAME = spk_pipeline_stage
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/pipeline_stage.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# library views as built from the current layouts, for the cells of the
# catalogue that the project's Makefile passes in SPOKE_CELLS
ifeq ($(strip $(SPOKE_CELLS)),)
$(error SPOKE_CELLS must list the library's row cells)
endif
export ADDITIONAL_LEFS = $(foreach cell,$(SPOKE_CELLS),$(PROJECT_DIR)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(SPOKE_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/build/lib/typ_1p20V_25C/spoke_gates_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/build/lib/slow_1p08V_125C/spoke_gates_slow_1p08V_125C.lib

# The fast corner is not characterised yet, so the library adds nothing to
# the platform's fast Liberty.
export ADDITIONAL_FAST_LIBS =

# floorplan
# The platform power grid pairs TopMetal1 straps 37.8 um apart from 13.6 um,
# so the core must be at least 54 um wide whatever the cell area.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60
