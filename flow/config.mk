# sickle_seq on sky130hd: configuration for OpenROAD-flow-scripts.
# flow/run.sh passes it as DESIGN_CONFIG, with WORK_HOME in build/flow.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sickle_seq
export PLATFORM    = sky130hd

# The RTL is SystemVerilog: read by slang, built into Yosys.
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sickle_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# ABC's delay target, in ps: ORFS would read "-period $period" from the SDC
# as text and leave the target empty.
export ABC_CLOCK_PERIOD_IN_PS = 62500

# 47 flops (the modes step: the 4-bit mode and gain synchroniser, the wake
# count, the gain and the six group lines), 2,142 um^2 of cells after the
# flow (bash flow/run.sh, 2026-12-26): 45 % of this core, 69 x 68 um once
# snapped to the rows, with room for the tree and repair buffers (the 80 um
# die of 27 flops held 34 %); VDD-VSS straps of met4 and met5 cross it.
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80

# Port buffers: buf_4 in place of the stock pick, a delay cell
# (clkdlybuf4s15_1) that gave the phase lines 0.78 ns edges into 50 fF at ss.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Repair at both corners that the sign-off script reads (signoff help
# closing, "Every kit"): the stock flow repairs one corner otherwise.
SKY130HD_LIB      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repaired to 0.1 ns, on top of the SDC's 5 % derates: room for the
# step from the flow's wire estimates to the extracted wires.
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree runs in post_cts.tcl, with the SDC read again
# once the tree is built (signoff help closing); SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQ_SDC                = $(SDC_FILE)

# Two cores at most: other workers share the machine.
export NUM_CORES = 2
