# flow.mk: the sequencer's OpenROAD flow (included by the top Makefile;
# paths are from the project's root).
#
#   make flow   rtl/sickle_seq.sv through OpenROAD-flow-scripts (sky130hd) in
#               build/flow, then setup_slack_ns (ss), hold_slack_ns (ff) and
#               violations (routing DRC and antenna nets)

.PHONY: flow

flow:
	bash flow/run.sh
