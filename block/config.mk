# dalyx_block flow settings for OpenROAD-flow-scripts

export DESIGN_NAME = dalyx_block
export PLATFORM = ihp-sg13g2

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME := $(abspath $(BLOCK_HOME)/..)

# Check the cell list
# The project's Makefile passes BLOCK_CELLS, the dalyx cells that the block instantiates.
ifeq ($(strip $(BLOCK_CELLS)),)
  $(error BLOCK_CELLS is empty, so run make block from the project's root)
endif

# Read the design
# Each listed cell defines a macro of its name in capitals, which switches on its stages.
export VERILOG_FILES = $(BLOCK_HOME)/dalyx_block.v
export VERILOG_DEFINES = $(addprefix -D,$(shell echo $(BLOCK_CELLS) | tr a-z A-Z))
export SDC_FILE = $(BLOCK_HOME)/dalyx_block.sdc

# Add the dalyx views
# The platform leaves ADDITIONAL_LIBS out of LIB_FILES, so they are added here.
export ADDITIONAL_LEFS = $(BLOCK_CELLS:%=$(PROJECT_HOME)/build/lef/%.lef)
export ADDITIONAL_GDS = $(BLOCK_CELLS:%=$(PROJECT_HOME)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(PROJECT_HOME)/lib/dalyx_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES) $(ADDITIONAL_LIBS)

# Size the core
# The platform's power grid puts a pair of TopMetal1 stripes from 13.6 um into the core, which needs
# a core about 54 um wide, so the utilisation is low. CORE_MARGIN stays at the platform's 17.5 um,
# which its power ring needs.
export CORE_UTILIZATION = 12
export PLACE_DENSITY = 0.60

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(BLOCK_HOME)/make_tracks.tcl

# Write the delays for block-sim
export POST_FINAL_REPORT_TCL = $(BLOCK_HOME)/write_sdf.tcl
