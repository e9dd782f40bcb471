# PEMSYN MCML electrical benches (ngspice, IHP SG13G2 lv devices).
#   make test       verify every row of tech/sizes.json at the check corners of
#                   the process view: every level and drive, the bias cell
#                   (start-up, supply step, loop gain) and every drive of the
#                   converters; exits non-zero when a corner misses a target
#   make all        size by simulation at every corner; writes
#                   tech/sizes.json and reports/sizing.md
#   make blocks     as 'all', but keep the gate levels of tech/sizes.json
#                   (verified at every corner, not searched again); sizes the
#                   bias cell and the converters
#   make estimate   pre-layout estimate of the chain targets of issue 10 at tt
#                   (MUX2 X1 fanout-4 delay, toggle rate, ripple; DFF X4
#                   divide-by-two) into build/spice/estimate.md; a benchmark
#   make check-bad  a missing model file, process view or netlist, or a
#                   non-converging deck stops with a message naming the file,
#                   or deck and corner, and writes no table
#   make unit       unit tests of the measurement arithmetic
# Corners, drives and finger limits come from the process view TECH, which
# the root Makefile writes with `pemsyn tech`.  Decks, logs and raw output
# go to build/spice/ only.

export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
TECH ?= $(abspath ../build/tech.json)
JOBS ?= $(shell nproc)
SIZE := $(PYTHON) size.py --tech $(TECH) --jobs $(JOBS)

.PHONY: test all blocks estimate check-bad unit
test:
	$(SIZE) test

all:
	$(SIZE) all

blocks:
	$(SIZE) all --keep-levels

estimate:
	$(SIZE) estimate

check-bad:
	TECH=$(TECH) $(PYTHON) -m unittest -v test_size

unit:
	$(PYTHON) -m unittest -v test_measure
