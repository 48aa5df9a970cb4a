# slot_seq through the kit's stock ORFS flow, platform sky130hd, 25 MHz.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.py sets FLOW_SRC (this folder's parent)
# and WORK_HOME (a build folder), so nothing is written into the source tree.
export DESIGN_NAME     = slot_seq
export DESIGN_NICKNAME = slot_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FLOW_SRC)/rtl/slot_seq.sv
export SDC_FILE        = $(FLOW_SRC)/flow/constraint.sdc
# SystemVerilog (enum, always_ff, casts): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Timing corners: slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, both repaired.
# 1.60 V is the slowest library at or below the logic supply's 1.62 V minimum.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the clock tree with the SDC sourced again (propagated clocks): flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL   = $(FLOW_SRC)/flow/post_cts.tcl
export SEQ_SDC        = $(FLOW_SRC)/flow/constraint.sdc

# About 40 flops and 150 cells: a fixed 90 x 90 um die holds them and two met4/met5 straps each way.
export DIE_AREA       = 0 0 90 90
export CORE_AREA      = 10 10 80 80
export PLACE_DENSITY  = 0.50
