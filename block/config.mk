# subcell_demo on a run-time copy of the sky130hs platform that holds our library alone
BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SUBCELL_BUILD ?= $(abspath $(BLOCK_HOME)/../build/block)

export DESIGN_NAME = subcell_demo
export DESIGN_NICKNAME = subcell_demo
export PLATFORM = sky130hs
export PLATFORM_DIR = $(SUBCELL_BUILD)/platform
export SYNTH_NETLIST_FILES = $(SUBCELL_BUILD)/subcell_demo.v
export SDC_FILE = $(BLOCK_HOME)/subcell_demo.sdc

# FLOORPLAN
# A 40 um core holds one met4 and one met5 strap of the platform's grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 9.6 9.99 50.4 49.95
export PLACE_DENSITY = 0.45
export OR_SEED = 1
