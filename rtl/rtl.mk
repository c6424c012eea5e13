# rtl.mk: make rules for the phase sequencer (included by the top Makefile;
# paths are from the project's root).
#
#   make rtl        build/rtl/sickle_seq_cosim.vvp, the Icarus image (sequencer
#                   in its d_cosim wrapper) that benches/seq_frame.spice loads
#   make tb-seq     the self-checking testbench; prints "N passed, M failed"
#   make synth-seq  Yosys (read_slang) synthesis check; build/rtl/sickle_seq.synth.log

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL_DIR   := rtl
TB_DIR    := tb
RTL_BUILD := build/rtl
SEQ_SRC   := $(RTL_DIR)/sickle_seq.sv
SEQ_WRAP  := $(RTL_DIR)/sickle_seq_cosim.sv
SEQ_VVP   := $(RTL_BUILD)/sickle_seq_cosim.vvp
SEQ_TB    := $(TB_DIR)/tb_sickle_seq.sv
SEQ_TBVVP := $(RTL_BUILD)/tb_sickle_seq.vvp

.PHONY: rtl tb-seq synth-seq

rtl: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_WRAP) $(SEQ_SRC) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s sickle_seq_cosim -o $@ $(SEQ_WRAP) $(SEQ_SRC)

$(SEQ_TBVVP): $(SEQ_SRC) $(SEQ_TB) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_sickle_seq -o $@ $(SEQ_TB) $(SEQ_SRC)

tb-seq: $(SEQ_TBVVP)
	@$(VVP) -n $(SEQ_TBVVP)

synth-seq: | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/sickle_seq.synth.log \
	  -p "read_slang $(SEQ_SRC); synth -top sickle_seq; stat"

$(RTL_BUILD):
	mkdir -p $@
