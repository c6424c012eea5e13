# datasheet.mk: the datasheet's generated parts (included by the top Makefile;
# paths are from the project's root).
#
#   make datasheet   doc/plots/*.png and the generated sections of
#                    doc/datasheet.md (rows, curves, tester limits) from the
#                    run folders of `make signoff`. DATASHEET_LABEL names the
#                    run in the text (default: the checkout's commit and the
#                    reports' date), e.g. DATASHEET_LABEL="CI run at ee6023c"

PYTHON ?= python3
DATASHEET_RUNS  ?= build/signoff/sickle build/signoff/sickle_op build/signoff/sickle_core build/signoff/sickle_cross
DATASHEET_LABEL ?=

.PHONY: datasheet

datasheet:
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUNS) \
	  $(if $(DATASHEET_LABEL),--label "$(DATASHEET_LABEL)")
