# ORFS design configuration: the same tree of kit cells alone, the reference for mult6x6 (`make block` runs it)
ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = mult6x6_kit
export DESIGN_NICKNAME = mult6x6_kit
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/block/mult6x6/mult6x6_kit.v
export SDC_FILE = $(ROOT)/block/mult6x6/constraint.sdc

export MAKE_TRACKS = $(ROOT)/block/make_tracks.tcl
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
