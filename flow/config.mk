# vr_ctrl through the kit's stock OpenROAD flow (ORFS, platform sky130hd); run by flow/run.py
#
# ORFS synthesises rtl/vr_ctrl.sv itself with its own Yosys script; the netlist that the analog
# benches simulate is synth/vr_ctrl.tcl's (make logic), from the same RTL.

VETREF_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = vr_ctrl
export DESIGN_NICKNAME = vr_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(VETREF_ROOT)/rtl/vr_ctrl.sv
export SDC_FILE      = $(VETREF_ROOT)/flow/constraint.sdc

# About 16 cells (90 um2): a 40 x 40 um core leaves room for the 26 pins on the edge and crosses
# one met4 and one met5 stripe of the platform's grid (pitch 27 um).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.30

# The flow repairs at both ends of the specification's supply and temperature range: the slow view
# at 1.60 V, 100 C and the fast one at 1.95 V, -40 C are the kit's nearest outside 1.62 to 1.98 V
# and 0 to 100 C (the kit has no 0 C or 1.98 V view); ss at 100 C is slower than at -40 C at 1.60 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# No clock tree: the paths are pin to pin against a virtual clock
export SKIP_CTS_REPAIR_TIMING = 1
