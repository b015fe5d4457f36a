# ORFS design configuration: the 6x6 multiplier of our cells on ihp-sg13g2 (`make block` runs it)
ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
SULVO_CELLS ?= XX2_1 MUX2T_1 MAJ3_1 CMPR42_1

export DESIGN_NAME = mult6x6
export DESIGN_NICKNAME = mult6x6
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/block/mult6x6/mult6x6.v
export SDC_FILE = $(ROOT)/block/mult6x6/constraint.sdc

# our cells from the committed views and the layouts just built; only their instances in the
# netlist use them, never synthesis or the resizer
export ADDITIONAL_LEFS = $(foreach cell,$(SULVO_CELLS),$(ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(SULVO_CELLS),$(ROOT)/build/cells/$(cell)/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(ROOT)/lib/sulvo_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(ROOT)/lib/sulvo_slow_1p08V_125C.lib
export DONT_USE_CELLS += $(SULVO_CELLS)

export MAKE_TRACKS = $(ROOT)/block/make_tracks.tcl
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
