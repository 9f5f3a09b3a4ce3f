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
# At ss, -40 C and 1.4 V the set flop's clock to output is 2.7 ns and the enable flop's setup
# 1.3 ns, so neither fits a 2.5 ns period, and the set and reset flop that would replace the
# set flop is 0.6 ns slower than a reset flop. Synthesis then builds them from reset flops,
# inverters and inverting muxes, because the select path of mux2 alone took 1.6 ns there.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* \
                         sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_* \
                         sky130_fd_sc_hd__edfxtp_* sky130_fd_sc_hd__edfxbp_* sky130_fd_sc_hd__mux2_*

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
