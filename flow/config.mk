export DESIGN_NAME     = sram_seq
export DESIGN_NICKNAME = sram_seq
export PLATFORM        = sky130hd

export FLOW_DIR      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT  := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_seq.sv
export SDC_FILE      = $(FLOW_DIR)/sram_seq.sdc

# SDC_FILE is gone by the clock tree stage, so the SDC is passed again under this name.
export SEQUENCER_SDC = $(FLOW_DIR)/sram_seq.sdc

# CORNERS
SKY130_LIBS      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Synthesis maps against the slow corner, where every path is critical, rather than the kit's
# typical one. The platform sets LIB_FILES after this file, hence the override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# SLOW CELLS
# Every macro line must leave its flop and reach its pin within 1.7 ns at ss, -40 C and 1.4 V. There
# the set flops take 2.4 to 2.9 ns from clock to output, the set and reset flop 2.0 ns or more, and
# the enable flop, which synthesis would take for a, col_sel and d, 1.8 ns into 20 fF.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* \
                         sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_* \
                         sky130_fd_sc_hd__edfxtp_* sky130_fd_sc_hd__edfxbp_*

# READ WINDOW
# wl_en at the macro pin to the decoder's gated enable, less the longest line path that the
# replica races, from late_address on the whole macro: at ff_hot the shorter of -20 and 85 C at
# 1.95 V, 0.180 ns in the sign-off run of commit c8b6e99. The SDC holds the slow corner's, and
# flow/figures.tcl both. At ss_cold that run measured 0.650 ns at 85 C and 0.750 ns at -20 C; the
# lines are still held to 0.469 ns, an earlier and tighter window, so the SDC and the routed
# sequencer stay as they were.
export READ_WINDOW_FAST_NS = 0.180
export READ_WINDOW_SLOW_NS = 0.469

# PORTS
# The macro lines leave their flops with no port buffer, which would add about 0.5 ns at the slow
# corner to the 1.7 ns launch.
export BUFFER_PORTS_ARGS = -inputs

# FLOORPLAN
export DIE_AREA          = 0 0 90 90
export CORE_AREA         = 10 10 80 80
export PLACE_DENSITY     = 0.55

# TIMING REPAIR
# Port budgets count from the built tree, so repair waits for the SDC to be read again after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.02
export TNS_END_PERCENT        = 100

# FIGURES
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
export FIGURES_FILE          = $(WORK_HOME)/figures.txt

export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
