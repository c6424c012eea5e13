# rtl.mk: make rules for the phase sequencer (included by the top Makefile;
# paths are from the project's root).
#
#   make rtl        build/rtl/sickle_seq_cosim.vvp, the Icarus image (sequencer
#                   in its d_cosim wrapper) that benches/seq_frame.spice loads
#   make lint-seq   the sequencer, the model and their benches (tb/) compiled
#                   by Icarus with every warning; any warning fails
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
MODEL     := model/sickle_model.sv

.PHONY: rtl lint-seq synth-seq

rtl: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_WRAP) $(SEQ_SRC) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s sickle_seq_cosim -o $@ $(SEQ_WRAP) $(SEQ_SRC)

lint-seq: | $(RTL_BUILD)
	@for top in tb_sickle tb_model; do \
	  $(IVERILOG) -g2012 -Wall -s $$top -o $(RTL_BUILD)/$$top.vvp \
	    $(TB_DIR)/$$top.sv $(MODEL) $(SEQ_SRC) > $(RTL_BUILD)/$$top.lint 2>&1; \
	  rc=$$?; cat $(RTL_BUILD)/$$top.lint; \
	  if [ $$rc -ne 0 ] || [ -s $(RTL_BUILD)/$$top.lint ]; then \
	    echo "lint-seq: $$top does not compile cleanly"; exit 1; fi; \
	  echo "lint-seq: $$top compiles with no warning"; \
	done

synth-seq: | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/sickle_seq.synth.log \
	  -p "read_slang $(SEQ_SRC); synth -top sickle_seq; stat"

$(RTL_BUILD):
	mkdir -p $@
