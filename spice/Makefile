# PEMSYN MCML electrical benches (ngspice, IHP SG13G2 lv devices).
#   make test       verify tech/sizes.json at tt and ss: every level and drive,
#                   the bias cell (start-up, supply step, loop gain) and the
#                   converters; exits non-zero when a corner misses a target
#   make all        size by simulation at all five corners; writes
#                   tech/sizes.json and reports/sizing.md
#   make blocks     as 'all', but keep the gate levels of tech/sizes.json
#                   (verified at all corners, not searched again); sizes the
#                   bias cell and the converters
#   make check-bad  a missing model file or a non-converging deck stops with a
#                   message naming deck and corner, and writes no table
# Decks, logs and raw output go to build/spice/ only.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
JOBS ?= 2

.PHONY: test all blocks check-bad
test:
	$(PYTHON) size.py test --corners tt,ss --jobs $(JOBS)

all:
	$(PYTHON) size.py all --jobs $(JOBS)

blocks:
	$(PYTHON) size.py all --keep-levels --jobs $(JOBS)

check-bad:
	$(PYTHON) -m unittest -v test_size
