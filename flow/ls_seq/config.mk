# ==============================================================================
# config.mk: ls_seq through the stock OpenROAD flow, sky130hd
# ==============================================================================
# run by tools/flow.py; paths count from this file
LS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LS_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ls_seq
export DESIGN_NICKNAME = ls_seq
export PLATFORM        = sky130hd

# ---- sources -----------------------------------------------------------------
export VERILOG_FILES      = $(LS_ROOT)/rtl/ls_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LS_ROOT)/flow/ls_seq/constraint.sdc

# ---- corners: slowest and fastest views at -40 C -----------------------------
# ss is slower cold than at 100 C at 1.60 V (temperature inversion)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LS_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LS_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan ---------------------------------------------------------------
# 64 cells, 690 um2: a fixed 50 um core holds two straps of the stock
# grid each way (27 um pitch), 35 % full once routed
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60

# ---- repair ------------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1   # 100 ps over the derated hold checks
export TNS_END_PERCENT   = 100
