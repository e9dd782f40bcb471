# PEMSYN upset bench (docs/upset.md): the critical charge of every node of
# every latch and flip-flop after extraction, at the check corners, beside
# the kit latch. Included from the root Makefile after char/char.mk (uses B,
# TECH, CHAR, CHAR_PY, CHAR_T, STORAGE_CELLS).
#
#   make upset       every node of every cell and corner, the tail-current
#                    sweep, the capacitance study, the storage spacing; writes
#                    char/data/upset.json, docs/upset.md, $(U)/qcrit_<corner>.png
#   make upset-test  CI: the unit tests, then for the latch and the flip-flop at
#                    the CI drives the weakest strike of the committed data
#                    again at the first check corner (its consistency check, and
#                    within 2 % of the data), docs/upset.md regenerated from the
#                    data and compared
#
# The jobs (one a cell, corner and node; make -j runs them side by side) are
# listed in $(U)/jobs.mk, which char/upset.py writes from the cell views and
# the extracted netlists, so make reads it only for the goals that need it.

U := $(B)/upset
UPSET_PY := $(CHAR_PY) char/upset.py --build $(B) --tech $(TECH)
UPSET_SRC := char/upset.py char/upset_nodes.py char/upset_measure.py char/upset_search.py \
  char/strike.py char/stimulus.py char/common.py char/measure.py
# The flip-flop at this drive is the issue's target (as hard as the kit
# latch) and the cell swept over tail current at fixed devices.
UPSET_SWEEP_DRIVE := X4
# Tail current set by the bias, as a multiple of nominal. Not 2: with the
# loads' gates at VSS the swing doubles with the current, the stack leaves
# saturation and a stored 0 no longer holds without a strike (measured, the
# X4 flip-flop at tt).
UPSET_SCALES := 0.5 1.5
UPSET_CI_DRIVES := X1 X4
UPSET_DATA := char/data/upset.json

.PHONY: upset upset-test

# (Only once $(B)/cells.mk is read, so that STORAGE_CELLS is known.)
ifneq ($(filter upset upset-test test,$(MAKECMDGOALS)),)
ifneq ($(CELLS),)
UPSET_KITS := $(shell $(CHAR_PY) char/upset.py kits)
$(U)/jobs.mk: $(B)/cells/.stamp $(TECH) $(UPSET_SRC) char/upset.mk \
  $(foreach c,$(STORAGE_CELLS),$(CHAR)/$(c)/extracted.spice) \
  $(foreach c,$(UPSET_KITS),$(CHAR)/kit/$(c)/extracted.spice)
	@mkdir -p $(@D)
	$(UPSET_PY) jobs --out $@ --sweep-drive $(UPSET_SWEEP_DRIVE) --scales $(UPSET_SCALES) \
	  --ci-drives $(UPSET_CI_DRIVES)
include $(U)/jobs.mk
endif
endif

# $(U)/<set>/<cell>/<corner>/<node>.json: word $(1) of a job's path stem.
UPSET_W = $(word $(1),$(subst /, ,$(2)))

$(U)/nominal/%.json: $$(UPSET_NET_$$(call UPSET_W,1,$$*)) $(CHAR)/bias_$$(call UPSET_W,2,$$*).json \
  $(B)/cells/.stamp $(UPSET_SRC)
	$(CHAR_T) upset-$(subst /,-,$*) $(UPSET_PY) node --set nominal --cell $(call UPSET_W,1,$*) \
	  --corner $(call UPSET_W,2,$*) --node $(call UPSET_W,3,$*) --out $@

# Tail sweep: $(U)/tail<scale>/<cell>/<corner>/<node>.json, Vn from tailbias.
$(U)/tail%.json: $$(UPSET_NET_$$(call UPSET_W,2,$$*)) \
  $(U)/vn/$$(call UPSET_W,2,$$*).$$(call UPSET_W,3,$$*).json $(UPSET_SRC)
	$(CHAR_T) upset-tail$(subst /,-,$*) $(UPSET_PY) node --set tail$(call UPSET_W,1,$*) \
	  --cell $(call UPSET_W,2,$*) --corner $(call UPSET_W,3,$*) --node $(call UPSET_W,4,$*) \
	  --tailbias $(U)/vn/$(call UPSET_W,2,$*).$(call UPSET_W,3,$*).json --out $@

# $(U)/vn/<cell>.<corner>.json and $(U)/study/<cell>.<corner>.json
UPSET_CELL = $(basename $(1))
UPSET_CORNER = $(subst .,,$(suffix $(1)))

$(U)/vn/%.json: $$(UPSET_NET_$$(call UPSET_CELL,$$*)) $(CHAR)/bias_$$(call UPSET_CORNER,$$*).json \
  $(UPSET_SRC) char/upset.mk
	$(UPSET_PY) tailbias --cell $(call UPSET_CELL,$*) --corner $(call UPSET_CORNER,$*) \
	  --scales $(UPSET_SCALES) --out $@

$(U)/study/%.json: $$(filter $(U)/nominal/$$(call UPSET_CELL,$$*)/$$(call UPSET_CORNER,$$*)/%,$$(UPSET_NOMINAL)) \
  $(UPSET_SRC)
	$(CHAR_T) upset-study-$* $(UPSET_PY) study --cell $(call UPSET_CELL,$*) \
	  --corner $(call UPSET_CORNER,$*) --results $(U)/nominal --out $@

$(U)/spacing.json: $(B)/cells/.stamp $(TECH) scripts/storage_spacing.py
	@mkdir -p $(@D)
	klayout -zz -r scripts/storage_spacing.py -rd tech=$(TECH) -rd dir=$(B)/cells -rd out=$@

upset: $(UPSET_NOMINAL) $(UPSET_SWEEP) $(UPSET_STUDY) $(U)/spacing.json
	$(UPSET_PY) report --spacing $(U)/spacing.json --data $(UPSET_DATA) --doc docs/upset.md \
	  --png $(U) --target-drive $(UPSET_SWEEP_DRIVE) \
	  $(UPSET_NOMINAL) $(UPSET_SWEEP) $(UPSET_STUDY) $(UPSET_VN)

# CI: $(U)/ci/<cell>.<corner>.ok
$(U)/ci/%.ok: $$(UPSET_NET_$$(call UPSET_CELL,$$*)) $(CHAR)/bias_$$(call UPSET_CORNER,$$*).json \
  $(UPSET_DATA) $(UPSET_SRC)
	@mkdir -p $(@D)
	$(CHAR_T) upset-ci-$* $(UPSET_PY) ci --cell $(call UPSET_CELL,$*) \
	  --corner $(call UPSET_CORNER,$*) --data $(UPSET_DATA)
	@touch $@

$(U)/doc.ok: $(UPSET_DATA) $(UPSET_SRC) char/upset_report.py
	@mkdir -p $(@D)
	$(UPSET_PY) doc --data $(UPSET_DATA) --out $(U)/upset.md
	@cmp -s docs/upset.md $(U)/upset.md || { diff -u docs/upset.md $(U)/upset.md | head -20; \
	  echo "upset: FAIL: docs/upset.md differs from the one written from $(UPSET_DATA) (make upset)" >&2; \
	  exit 1; }
	@echo "upset: docs/upset.md equals the one written from $(UPSET_DATA)"
	@touch $@

upset-test: $(CHAR)/unit.ok $(UPSET_CI) $(U)/doc.ok
	@echo "upset-test: pass ($(words $(UPSET_CI)) cells)"
