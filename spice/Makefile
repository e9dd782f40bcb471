# PEMSYN MCML electrical benches (ngspice, IHP SG13G2 lv devices).
#   make test       verify tech/sizes.json at tt and ss, every level and drive;
#                   exits non-zero when a corner misses a target
#   make all        size by simulation at all five corners; writes
#                   tech/sizes.json and reports/sizing.md
#   make check-bad  a missing model file or a non-converging deck stops with a
#                   message naming deck and corner, and writes no table
# Decks, logs and raw output go to build/spice/ only.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
JOBS ?= 2

.PHONY: test all check-bad
test:
	$(PYTHON) size.py test --corners tt,ss --jobs $(JOBS)

all:
	$(PYTHON) size.py all --jobs $(JOBS)

check-bad:
	$(PYTHON) -m unittest -v test_size
