# PEMSYN characterization: post-layout checks and library views.
# Included from the root Makefile (run from the repository root); uses B, SIZES,
# PDK_ROOT, PYTHON_EXE, TECH, CELLS and CHAR_CORNERS from there (the last two
# from $(B)/cells.mk, which the root Makefile has pemsyn write).
#
#   make char-test  CI: extract every cell with parasitics, check it against its
#                   Verilog model at every corner (swing too; DC test for
#                   cells without logic), re-simulate the sample of table points
#                   (docs/characterization.md) against char/data, check every
#                   table's structure, planted faults (select swap, a halved
#                   delay) must be caught, views regenerate to the committed
#                   bytes, OpenSTA reads the Liberty files with no warning
#   make char-all   full characterization of every cell at each Liberty corner
#                   and the summary at the others, into char/data, then
#                   lib/pemsyn_<kit corner name>.lib, docs/datasheet/
#   make char-views Liberty and datasheets from the committed char/data
#   make compare    every drive of MUX2, XOR2, DLAT beside sg13g2_mux2_1, xor2_1,
#                   dlhq_1 (extracted alike), the DFF's divide-by-two, at
#                   COMPARE_CORNER: reports/compare.md, plots in $(B)/compare
#                   (the root Makefile's `make bench` reports the stage times)
# The corners are the process view's ($(TECH), `pemsyn tech`): CHAR_CORNERS
# its liberty_corners (tt ss ff: full tables, Liberty), CHAR_SUMMARY_CORNERS
# its summary_corners (sf fs: model check and the datasheet's summary), and
# CHAR_LIB_<corner> the library named as the kit names the corner.
# CHAR_BIAS=cell (default) biases with the operating point of spice/mcml_bias.sp
# at each corner; CHAR_BIAS=sizes with the tt "bias" of the sizing table.
# Everything simulated lands in $(B)/char; stage times in $(B)/times.

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
SIZES ?= tech/sizes.json
B ?= build
CHAR_BIAS ?= cell

CHAR := $(B)/char
CHAR_PY := $(PYTHON_EXE)
CHAR_T := $(T)
# The comparison's and the upset bench's modules (their own targets) are not
# the characterization's.
CHAR_SRC := $(filter-out char/test_%.py char/report.py char/compare.py char/plot.py char/upset%.py char/strike.py,\
  $(wildcard char/*.py)) char/extract.tcl
CHAR_BENCH := $(CHAR_PY) char/bench.py --build $(B) --tech $(TECH)
CHAR_VIEWS := $(CHAR_PY) char/views.py --data char/data --build $(B) --tech $(TECH)
CHAR_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# The cell views name the Verilog files of each cell; make cannot read them,
# so every check depends on all models.
CHAR_V := $(wildcard cells/*/*.v)
# One Liberty file per corner and slice height: lib/pemsyn_<kit corner>.lib
# (two kit rows), lib/pemsyn_r1_<kit corner>.lib (one kit row).
CHAR_LIBS_OF = $(foreach k,$(CHAR_CORNERS),lib/$(CHAR_LIB_H$(1)_$(k)).lib)
CHAR_LIBS = $(foreach h,$(HEIGHTS),$(call CHAR_LIBS_OF,$(h)))
CHAR_MODEL_CORNERS = $(CHAR_CORNERS) $(CHAR_SUMMARY_CORNERS)
# Planted faults, both on the MUX2 X1 at the first check corner: its select
# pair swapped in the layout; the fall delay of its S -> Z arc halved at
# 25 ps / 32 fF (the fastest input, the largest load of the X1 axes), the
# point the CI sample re-simulates for that arc (tables.py plant refuses
# any other).
CHAR_FAULT_CELL := mcml_mux2_x1
CHAR_FAULT_SIG := S
CHAR_FAULT_KEY := fall_delay
CHAR_FAULT_SLEW := 25
CHAR_FAULT_LOAD := 32
CHAR_FAULT_CORNER = $(firstword $(CHAR_CORNERS))

.SECONDEXPANSION:
.PHONY: char-test char-all char-views compare

# Extraction with parasitics: Magic, the kit's magicrc, devices + C.
# $(1) GDS, $(2) cell, into the target's folder.
define CHAR_EXTRACT
	@mkdir -p $(@D)
	@echo "extract $(2) -> $@"
	@CHAR_GDS=$(abspath $(1)) CHAR_CELL=$(2) CHAR_DIR=$(abspath $(@D)/ext) \
	CHAR_OUT=$(abspath $@).tmp $(CHAR_T) extract-$(2) \
	$(CHAR_MAGIC) char/extract.tcl >$(@D)/extract.log 2>&1 || \
	  { echo "char: error: extraction of $(2) failed, see $(@D)/extract.log" >&2; exit 1; }
	@test -s $@.tmp || { echo "char: error: extraction of $(2) wrote no netlist, see $(@D)/extract.log" >&2; exit 1; }
	@mv $@.tmp $@
endef

$(CHAR)/%/extracted.spice: $(B)/cells/.stamp char/extract.tcl
	$(call CHAR_EXTRACT,$(B)/cells/$*/$*.gds,$*)

# Extractions are kept after the run that needed them (make would delete
# them as intermediate files), for the benches and for reading.
.PRECIOUS: $(CHAR)/%/extracted.spice $(CHAR)/kit/%/extracted.spice

# Kit cells, extracted by the same flow to be measured beside ours (the
# comparison and upset benches); read from the kit's GDS, never copied.
CHAR_KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
$(CHAR)/kit/%/extracted.spice: char/extract.tcl
	$(call CHAR_EXTRACT,$(CHAR_KIT_GDS),$*)

# Bias point of a corner, shared by every bench of that corner.
$(CHAR)/bias_%.json: $(TECH) $(SIZES) spice/mcml_bias.sp $(CHAR_SRC)
	$(CHAR_T) bias-$* $(CHAR_BENCH) bias --corner $* --mode $(CHAR_BIAS) --sizes $(SIZES)

# One cell at one corner: $(CHAR)/<cell>/<corner>.<stage>.ok, so $(*D) is the
# cell and $(*F) the corner.
CHAR_DEPS = $(CHAR)/$$(*D)/extracted.spice $(CHAR)/bias_$$(*F).json $(B)/cells/.stamp $(TECH) \
  $(CHAR_V) $(CHAR_SRC)

$(CHAR)/%.check.ok: $(CHAR_DEPS)
	$(CHAR_T) check-$(*D)-$(*F) $(CHAR_BENCH) check --corner $(*F) --cell $(*D)
	@touch $@

# CI re-simulates the sample of table points and compares it with char/data.
$(CHAR)/%.sample.ok: $(CHAR_DEPS) char/data/$$(*D).$$(*F).json
	$(CHAR_T) sample-$(*D)-$(*F) $(CHAR_BENCH) sample --corner $(*F) --cell $(*D) \
	  --data char/data/$(*D).$(*F).json
	@touch $@

$(CHAR)/%.full.ok: $(CHAR_DEPS)
	$(CHAR_T) full-$(*D)-$(*F) $(CHAR_BENCH) full --corner $(*F) --cell $(*D) \
	  --out char/data/$(*D).$(*F).json
	@touch $@

$(CHAR)/%.summary.ok: $(CHAR_DEPS)
	$(CHAR_T) summary-$(*D)-$(*F) $(CHAR_BENCH) summary --corner $(*F) --cell $(*D) \
	  --out char/data/$(*D).$(*F).json
	@touch $@

char/data/%.json:
	@echo "char: error: $@ missing; run make char-all" >&2; exit 1

# Planted fault: the P and N pins of the select pair swapped in a copy of the
# layout; the model check must fail on it (a mismatch, not just any failure).
$(CHAR)/fault/fault.ok: $(B)/cells/.stamp $(CHAR)/bias_$(CHAR_FAULT_CORNER).json $(CHAR_SRC)
	@rm -rf $(@D) && mkdir -p $(@D)
	$(CHAR_PY) char/gds.py swap --gds $(B)/cells/$(CHAR_FAULT_CELL)/$(CHAR_FAULT_CELL).gds \
	  --out $(@D)/$(CHAR_FAULT_CELL).gds --cell $(CHAR_FAULT_CELL) --signal $(CHAR_FAULT_SIG)
	CHAR_GDS=$(abspath $(@D)/$(CHAR_FAULT_CELL).gds) CHAR_CELL=$(CHAR_FAULT_CELL) \
	CHAR_DIR=$(abspath $(@D)/ext) CHAR_OUT=$(abspath $(@D)/extracted.spice) \
	$(CHAR_MAGIC) char/extract.tcl >$(@D)/extract.log 2>&1 || \
	  { echo "char: error: extraction of the fault copy failed, see $(@D)/extract.log" >&2; exit 1; }
	$(CHAR_T) fault $(CHAR_BENCH) check --corner $(CHAR_FAULT_CORNER) --cell $(CHAR_FAULT_CELL) \
	  --netlist $(@D)/extracted.spice --work $(@D)/check --expect-mismatch
	@echo "fault: $(CHAR_FAULT_CELL) with $(CHAR_FAULT_SIG)_P/$(CHAR_FAULT_SIG)_N swapped fails its model check, as it must"
	@touch $@

# Planted Liberty fault: a delay halved in a copy of char/data, at a sampled
# point (tables.py plant refuses any other). The sample passes on the
# committed data first, then must fail on the copy, on that very entry.
CHAR_LFAULT_DATA = $(CHAR)/liberty_fault/$(CHAR_FAULT_CELL).$(CHAR_FAULT_CORNER).json
$(CHAR)/liberty_fault/fault.ok: $(CHAR)/$(CHAR_FAULT_CELL)/$(CHAR_FAULT_CORNER).sample.ok
	@rm -rf $(@D) && mkdir -p $(@D)
	$(CHAR_PY) char/tables.py plant --data char/data/$(CHAR_FAULT_CELL).$(CHAR_FAULT_CORNER).json \
	  --out $(CHAR_LFAULT_DATA) --build $(B) --tech $(TECH) --arc $(CHAR_FAULT_SIG) \
	  --key $(CHAR_FAULT_KEY) --slew $(CHAR_FAULT_SLEW) --load $(CHAR_FAULT_LOAD)
	! $(CHAR_T) liberty-fault $(CHAR_BENCH) sample --corner $(CHAR_FAULT_CORNER) \
	  --cell $(CHAR_FAULT_CELL) --data $(CHAR_LFAULT_DATA) --work $(@D)/sample >$(@D)/sample.log 2>&1
	@grep "FAIL: .* $(CHAR_FAULT_SIG) -> .* $(CHAR_FAULT_KEY) at $(CHAR_FAULT_SLEW) ps, $(CHAR_FAULT_LOAD) fF: .* off" \
	  $(@D)/sample.log || \
	  { cat $(@D)/sample.log; echo "char: FAIL: the sample did not catch the halved delay" >&2; exit 1; }
	@echo "liberty fault: the halved delay of $(CHAR_FAULT_CELL) fails the sample, as it must"
	@touch $@

# Views from char/data: $(1) folder of the Liberty files, $(2) of the datasheets.
define CHAR_VIEWS_CMDS
	@mkdir -p $(1) $(2)
	@$(foreach h,$(HEIGHTS),$(foreach k,$(CHAR_CORNERS),\
	  $(CHAR_VIEWS) liberty --corner $(k) --out $(1)/$(CHAR_LIB_H$(h)_$(k)).lib $(CELLS_H$(h)) &&)) true
	@for c in $(CELLS); do \
	  $(CHAR_VIEWS) datasheet --out $(2)/$$c.md $$c || exit 1; done
endef

# Views regenerated from char/data must equal the committed files.
$(CHAR)/views.ok: $(CHAR_SRC) $(wildcard char/data/*.json) $(B)/cells/.stamp $(TECH)
	@rm -rf $(CHAR)/views
	$(call CHAR_VIEWS_CMDS,$(CHAR)/views,$(CHAR)/views/datasheet)
	@for f in $(CHAR_LIBS) $(CELLS:%=docs/datasheet/%.md); do \
	  g=$(CHAR)/views/$$(echo $$f | sed 's|^lib/||; s|^docs/||'); \
	  cmp -s $$f $$g || { diff -u $$f $$g | head -20; \
	    echo "char: FAIL: $$f differs from the file regenerated from char/data (make char-views)" >&2; \
	    exit 1; }; done
	@echo "views: Liberty and datasheets equal the ones regenerated from char/data"
	@touch $@

# Every table of char/data well formed (delays positive and rising with load,
# transitions positive and inside their measuring window, no missing value).
$(CHAR)/tables.ok: char/tables.py char/common.py $(wildcard char/data/*.json) $(TECH)
	@mkdir -p $(@D)
	$(CHAR_PY) char/tables.py check --data char/data --tech $(TECH) $(CELLS)
	@touch $@

# OpenSTA reads every Liberty file with no warning and no error, finds every
# cell, and times a path through both rails of a differential pair.
$(CHAR)/sta.ok: $(CHAR_LIBS) char/sta.tcl char/sta_chain.v
	@mkdir -p $(@D)
	CHAR_LIBS="$(CHAR_LIBS)" CHAR_SETS="$(foreach h,$(HEIGHTS),$(foreach f,$(call CHAR_LIBS_OF,$(h)),$(f) $(CELLS_H$(h)) ;))" $(CHAR_T) sta \
	  sta -no_init -exit char/sta.tcl >$(CHAR)/sta.log 2>&1 || \
	  { cat $(CHAR)/sta.log; echo "char: FAIL: OpenSTA stopped" >&2; exit 1; }
	@if grep -E "Warning|Error" $(CHAR)/sta.log; then \
	  echo "char: FAIL: OpenSTA warns or errs reading $(CHAR_LIBS), see $(CHAR)/sta.log" >&2; exit 1; fi
	@grep -q "^PASS" $(CHAR)/sta.log || { cat $(CHAR)/sta.log; exit 1; }
	@grep "^PASS" $(CHAR)/sta.log
	@touch $@

# Unit tests: measurements on hand-made waveforms, the logic expressions,
# the sample and table checks, bad input.
$(CHAR)/unit.ok: $(wildcard char/*.py)
	@mkdir -p $(@D)
	$(CHAR_PY) -m unittest discover -s char -p 'test_*.py'
	@touch $@

char-test: $(CHAR)/unit.ok $(CHAR)/tables.ok \
  $(foreach c,$(CELLS),$(foreach k,$(CHAR_MODEL_CORNERS),$(CHAR)/$(c)/$(k).check.ok $(CHAR)/$(c)/$(k).sample.ok)) \
  $(CHAR)/fault/fault.ok $(CHAR)/liberty_fault/fault.ok $(CHAR)/views.ok $(CHAR)/sta.ok
	@echo "char-test: pass ($(words $(CELLS)) cells at $(CHAR_MODEL_CORNERS))"

# Full characterization at the Liberty corners and the summary at the
# others, one job per cell and corner, straight into char/data.
char-all: $(foreach c,$(CELLS),$(foreach k,$(CHAR_CORNERS),$(CHAR)/$(c)/$(k).full.ok) \
  $(foreach k,$(CHAR_SUMMARY_CORNERS),$(CHAR)/$(c)/$(k).summary.ok))
	$(call CHAR_VIEWS_CMDS,lib,docs/datasheet)

char-views: $(B)/cells/.stamp $(TECH)
	$(call CHAR_VIEWS_CMDS,lib,docs/datasheet)

# Side by side with the kit (a benchmark, not part of char-test): one job a
# cell, MCML (every drive of COMPARE_FUNCTIONS, by their folders) or kit
# (COMPARE_KIT, extracted from the kit's GDS by the rule above), then the
# report. The three variables come from char/compare.py through cells.mk.
COMPARE := $(B)/compare
COMPARE_CELLS = $(foreach c,$(CELLS),$(if $(filter $(COMPARE_FUNCTIONS:%=cells/%),$(DIR_$(c))),$(c)))
COMPARE_PY := $(CHAR_PY) char/compare.py --build $(B) --tech $(TECH)
COMPARE_DEPS = char/compare.py $(CHAR_SRC) $(TECH) $(B)/cells/.stamp $(CHAR)/bias_$(COMPARE_CORNER).json
COMPARE_DATA = $(COMPARE_CELLS:%=$(COMPARE)/%.json) $(COMPARE_KIT:%=$(COMPARE)/kit/%.json)

$(COMPARE)/kit/%.json: $(CHAR)/kit/%/extracted.spice $(COMPARE_DEPS)
	$(CHAR_T) compare-$* $(COMPARE_PY) measure --kit $* --out $@

$(COMPARE)/%.json: $(CHAR)/%/extracted.spice $(COMPARE_DEPS) $(CHAR_V)
	$(CHAR_T) compare-$* $(COMPARE_PY) measure --cell $* --out $@

reports/compare.md: $$(COMPARE_DATA) char/compare.py char/plot.py
	$(COMPARE_PY) report --out $@ --plots $(COMPARE) --times $(CHAR)/times $(COMPARE_DATA)

compare: reports/compare.md
