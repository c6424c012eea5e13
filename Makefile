# sickle-zero: top-level make targets.
#
#   make signoff   the stage's main job: every bench at every corner and the
#                  specification's rows, judged by `signoff run` (its last line
#                  is the verdict; only SIGNOFF PASS is signed off)
#   make test      the tests: pytest over the measurement scripts
#                  (tests/cases/) and the sequencer's self-checking testbench
#   make rtl       the sequencer's Icarus image the benches load in d_cosim
#   make sim BENCH=offset CORNER=tt   one bench at one corner, while working

PYTHON ?= python3
BENCH  ?= offset
CORNER ?= tt

.PHONY: all signoff test sim clean

all: signoff

include rtl/rtl.mk

signoff: rtl
	signoff run signoff/sickle.toml

sim: rtl
	signoff sim signoff/sickle.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory tb-seq

clean:
	rm -rf build
