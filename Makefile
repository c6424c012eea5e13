# sickle-zero: top-level make targets.
#
#   make signoff   the stage's main job, judged by `signoff run` in three
#                  configurations: the drawn core alone (DRC, LVS, extraction;
#                  signoff/sickle_core.toml), the operating points on the
#                  schematic (signoff/sickle_op.toml) and every bench at every
#                  corner with the extracted core (signoff/sickle.toml). Each
#                  run's last line is its verdict; only SIGNOFF PASS is
#                  signed off
#   make test      the tests: pytest over the measurement scripts
#                  (tests/cases/) and the sequencer's self-checking testbench
#   make rtl       the sequencer's Icarus image the benches load in d_cosim
#   make sim BENCH=offset CORNER=tt   one bench at one corner, while working
#   make layout    the drawn core's GDS (build/layout/sickle_core.gds) and its
#                  picture (doc/sickle_core_layout.png), with klayout.db

PYTHON ?= python3
PYTHON_EXE ?= python3
BENCH  ?= offset
CORNER ?= tt

.PHONY: all signoff test sim layout clean

all: signoff

include rtl/rtl.mk

CONFIGS := sickle_core sickle_op sickle

signoff: rtl layout
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  echo "== signoff run signoff/$$c.toml"; \
	  signoff run signoff/$$c.toml 2>&1 | tee build/signoff-$$c.log; \
	done

layout:
	$(PYTHON_EXE) layout/sickle_core.py

sim: rtl
	signoff sim signoff/sickle.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory tb-seq

clean:
	rm -rf build
