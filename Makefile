# PEMSYN: build the MCML library and prove it.
#   make lib    generate every cell (GDS, LEF, report) into build/cells
#   make test   unit and property tests, read-back (every LEF against its GDS),
#               kit DRC of every cell and of the abutment array (one run), kit
#               LVS of every cell against its CDL (one run), planted faults, no
#               cell equal to a kit cell, a row routed in OpenROAD (lef-bias),
#               electrical benches, post-layout model checks and views (char-test),
#               the demonstrator block (block: path from RTL, bench, equivalence)
#   make char-all  full characterization into char/data, lib/, docs/datasheet/
#   make lef-update  copy regenerated LEF into cells/ (committed; CI compares)
#   make lef-bias  OpenROAD routes a row; VN and VP stay special nets (docs/slice.md, Pins)
#   make bench  generation wall time and characterization times into $(B)/bench.md
#   make report $(B)/cells.md from the last test build
#   make release-check  fails while reports/unmet.md lists an unmet figure
#   make block-sim  the demonstrator's bench on its RTL and netlist (block/block.mk)
#   make compare  MUX2, XOR2, DLAT beside the kit's cells, the DFF's divide-by-two:
#               reports/compare.md (a benchmark, not part of test)
#   make upset  critical charge of every latch and flip-flop node into
#               char/data/upset.json and docs/upset.md (char/upset.mk)
# Stages are timed into $(B)/times/ (the last run of each); `make times` summarises them in $(B)/times.md.

export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
SIZES ?= tech/sizes.json
B ?= build
# Slice heights to generate, as pemsyn options: every height (docs/slice.md)
# unless given, e.g. HEIGHT_ARGS="--height 2" for the two-row cells alone.
HEIGHT_ARGS ?=
PEMSYN := target/release/pemsyn
TECH := $(B)/tech.json
DESCS := $(sort $(wildcard cells/*/*.cell))
SRC := $(wildcard src/*.rs) Cargo.toml Cargo.lock
T := scripts/timed.sh $(B)/times

# The cells the descriptions give (one per drive or fill width, at every
# slice height), their class and their function's folder, as pemsyn lists
# them: CELLS, PASSIVE_CELLS (fill, tap: no devices), STORAGE_CELLS
# (latches, flip-flops), DIR_<cell>, HEIGHT_<cell> (its half-rows) and
# CELLS_H<n> (the cells of n half-rows, docs/slice.md); CHAR_CORNERS, CHAR_SUMMARY_CORNERS and CHAR_LIB_<corner>, the
# process view's Liberty corners, the others and the library names (char/char.mk);
# COMPARE_FUNCTIONS, COMPARE_KIT and COMPARE_CORNER, what `make compare`
# measures (char/compare.py). Make builds pemsyn and this file first, then
# reads it.
$(B)/cells.mk: $(PEMSYN) $(DESCS) $(TECH) char/bench.py char/compare.py
	@mkdir -p $(@D)
	$(PEMSYN) list $(HEIGHT_ARGS) $(DESCS) >$@.list
	awk '{print "CELLS += " $$1; print "DIR_" $$1 " := " $$3; print "HEIGHT_" $$1 " := " $$4; \
	  print "CELLS_H" $$4 " += " $$1; if ($$2 == "passive") print "PASSIVE_CELLS += " $$1; \
	  if ($$2 == "latch" || $$2 == "flipflop") print "STORAGE_CELLS += " $$1}' $@.list >$@.tmp
	$(CHAR_PY) char/bench.py make-vars --build $(B) --tech $(TECH) >>$@.tmp
	$(CHAR_PY) char/compare.py make-vars >>$@.tmp
	mv $@.tmp $@
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(B)/cells.mk
endif
# The kit LVS drops nets that touch no device, so cells without devices get
# a connectivity check (scripts/frame_check.py) instead.
LVS_CELLS := $(filter-out $(PASSIVE_CELLS),$(CELLS))
# Each cell with its function's folder, for shell loops: cell:folder.
CELL_DIRS = $(foreach c,$(CELLS),$(c):$(DIR_$(c)))
# Slice heights (half-rows) and the abutment array of each: the two-row
# slice's is pemsyn_array, the one-row slice's pemsyn_array_r1.
HEIGHTS := $(sort $(foreach c,$(CELLS),$(HEIGHT_$(c))))
ARRAY_NAME_2 := pemsyn_array
ARRAY_NAME_1 := pemsyn_array_r1
ARRAYS = $(foreach h,$(HEIGHTS),$(B)/array/$(ARRAY_NAME_$(h)).gds)

.SECONDEXPANSION:

# The cell views pemsyn writes, by cell name.
view = $(foreach c,$(1),$(B)/cells/$(c)/$(c).json)
# Processes (run_drc.py --mp) and threads (run_drc.py --density_thr, which
# it passes to every deck) of one kit DRC run. 1 each: make -j already
# keeps every core busy (CI: 2 cores, -j2); raise them for a lone `make drc`.
export KIT_MP ?= 1
export KIT_THREADS ?= 1
KLAYOUT := klayout -zz -r

.PHONY: all lib test unit readback drc lvs storage faults lef-faults kit-xor lef-check lef-openroad lef-bias lef-update spice-test bench times report clean release-check release-check-test
all: lib

$(PEMSYN): $(SRC)
	$(T) cargo-build cargo build --release --locked

# One pemsyn run builds every cell; the stamp stands for all of them.
$(B)/cells/.stamp: $(PEMSYN) $(DESCS) $(SIZES)
	rm -rf $(B)/cells
	$(T) generate $(PEMSYN) build --out $(B)/cells --sizes $(SIZES) $(HEIGHT_ARGS) $(DESCS)
	$(PEMSYN) site --out $(B)/cells/pemsyn_site.lef
	touch $@

lib: $(B)/cells/.stamp $(TECH)

# The process view every Python and Tcl tool reads (docs/views.md).
$(TECH): $(PEMSYN) $(SIZES)
	@mkdir -p $(@D)
	$(PEMSYN) tech --sizes $(SIZES) >$@.tmp
	mv $@.tmp $@

unit:
	$(T) cargo-test cargo test --release --locked

# Read-back of what pemsyn wrote, then every LEF against its GDS.
readback: lib
	$(T) readback klayout -zz -r scripts/readback.py -rd dir=$(B)/cells
	$(T) lef-gds klayout -zz -r scripts/lef_gds.py -rd tech=$(TECH) -rd dir=$(B)/cells

$(B)/array/pemsyn_array.gds: $(B)/cells/.stamp $(TECH) scripts/array.py scripts/pemsyn_views.py
	$(T) array $(KLAYOUT) scripts/array.py -rd tech=$(TECH) -rd dir=$(B)/cells -rd height=2 -rd out=$@

$(B)/array/pemsyn_array_r1.gds: $(B)/cells/.stamp $(TECH) scripts/array.py scripts/pemsyn_views.py
	$(T) array-r1 $(KLAYOUT) scripts/array.py -rd tech=$(TECH) -rd dir=$(B)/cells -rd height=1 -rd out=$@

# DRC: one kit run over a sheet of every cell placed apart and the abutment
# array of each height beside them; every marker is attributed to its cell
# or to its array (build/drc/<unit>.errors).
$(B)/drc/sheet.gds: $(B)/cells/.stamp $(TECH) $$(ARRAYS) scripts/sheet.py scripts/pemsyn_views.py
	$(T) drc-sheet $(KLAYOUT) scripts/sheet.py -rd tech=$(TECH) -rd views="$(call view,$(CELLS))" \
	  -rd units="$(ARRAYS)" -rd top=pemsyn_drc -rd out=$@

$(B)/drc/run/drc.lyrdb: $(B)/drc/sheet.gds scripts/drc.sh
	$(T) drc-kit scripts/drc.sh $< pemsyn_drc $(@D)

$(B)/drc/.ok: $(B)/drc/run/drc.lyrdb scripts/drc_verdict.py
	$(T) drc-verdict $(KLAYOUT) scripts/drc_verdict.py -rd sheet=$(B)/drc/sheet.json -rd report=$< -rd outdir=$(B)/drc
	touch $@

# LVS: one deep kit run over a sheet of every cell with devices against one
# CDL of all their CDLs (build/lvs/<cell>.result).
$(B)/lvs/sheet.gds: $(B)/cells/.stamp $(TECH) $(wildcard cells/*/*.cdl) scripts/sheet.py scripts/pemsyn_views.py
	$(T) lvs-sheet $(KLAYOUT) scripts/sheet.py -rd tech=$(TECH) -rd views="$(call view,$(LVS_CELLS))" \
	  -rd cdl=$(B)/lvs/sheet.cdl -rd top=pemsyn_lvs -rd out=$@

$(B)/lvs/run/lvs.lvsdb: $(B)/lvs/sheet.gds scripts/lvs.sh
	$(T) lvs-kit scripts/lvs.sh $< $(B)/lvs/sheet.cdl pemsyn_lvs $(@D)

$(B)/lvs/.ok: $(B)/lvs/run/lvs.lvsdb scripts/lvs_verdict.py
	$(T) lvs-verdict $(KLAYOUT) scripts/lvs_verdict.py -rd sheet=$(B)/lvs/sheet.json -rd lvsdb=$< \
	  -rd log=$(B)/lvs/run/run.log -rd outdir=$(B)/lvs
	touch $@

$(B)/frame/%.ok: $(B)/cells/.stamp $(TECH)
	$(T) frame-$* $(KLAYOUT) scripts/frame_check.py -rd tech=$(TECH) -rd dir=$(B)/cells -rd cell=$*
	mkdir -p $(@D) && touch $@

drc: $(B)/drc/.ok
lvs: $(B)/lvs/.ok $(PASSIVE_CELLS:%=$(B)/frame/%.ok)

# No cell, and no half of one, equal to a kit standard cell.
$(B)/kit-xor.ok: $(B)/cells/.stamp $(TECH) scripts/kit_xor.py scripts/pemsyn_views.py
	$(T) kit-xor $(KLAYOUT) scripts/kit_xor.py -rd tech=$(TECH) -rd views="$(call view,$(CELLS))" -rd out=$(B)/kit_xor.txt
	touch $@

kit-xor: $(B)/kit-xor.ok

# Planted faults (docs/checks.md): each check must catch its fault, in a
# copy under build/fault, or the test fails. DRC and LVS faults are new
# cells placed beside their undamaged originals (the controls) in one kit
# run each; the verdict names the cell and, for DRC, the rule.
F := $(B)/fault
PLANT_DRC = $(KLAYOUT) scripts/plant_drc.py -rd tech=$(TECH) -rd dst=$(F)/drc
PLANT_LVS = $(KLAYOUT) scripts/plant_lvs.py -rd tech=$(TECH) -rd dst=$(F)/lvs
DRC_FAULTS := fault_buf_x1_m1 fault_mux2_x1_m2 fault_mux2_x1_gatpoly fault_inv_x1_abut
DRC_CONTROLS := mcml_buf_x1 mcml_mux2_x1 mcml_inv_x1
LVS_FAULTS := fault_inv_x1_contact fault_mux2_x1_cut fault_mux2_x1_swap fault_buf_x1_cdl
LVS_CONTROLS := mcml_inv_x1 mcml_mux2_x1 mcml_buf_x1
FAULT_SRC := $(B)/cells/.stamp $(TECH) scripts/sheet.py scripts/pemsyn_views.py

$(F)/drc/.ok: $(FAULT_SRC) scripts/plant_drc.py scripts/drc.sh scripts/drc_verdict.py
	rm -rf $(F)/drc && mkdir -p $(F)/drc
	$(PLANT_DRC) -rd kind=space -rd src=$(call view,mcml_buf_x1) -rd name=fault_buf_x1_m1 -rd layer=Metal1 -rd rule=M1_b
	$(PLANT_DRC) -rd kind=space -rd src=$(call view,mcml_mux2_x1) -rd name=fault_mux2_x1_m2 -rd layer=Metal2 -rd rule=Mn_b
	$(PLANT_DRC) -rd kind=space -rd src=$(call view,mcml_mux2_x1) -rd name=fault_mux2_x1_gatpoly -rd layer=GatPoly -rd rule=Gat_b
	$(PLANT_DRC) -rd kind=abut -rd src=$(call view,mcml_inv_x1) -rd name=fault_inv_x1_abut -rd layer=Metal1 -rd rule=M1_b
	$(KLAYOUT) scripts/sheet.py -rd tech=$(TECH) -rd top=pemsyn_drc_faults -rd out=$(F)/drc/sheet.gds \
	  -rd views="$(foreach c,$(DRC_FAULTS),$(F)/drc/$(c)/$(c).json) $(call view,$(DRC_CONTROLS))"
	$(T) fault-drc scripts/drc.sh $(F)/drc/sheet.gds pemsyn_drc_faults $(F)/drc/run
	$(KLAYOUT) scripts/drc_verdict.py -rd sheet=$(F)/drc/sheet.json -rd report=$(F)/drc/run/drc.lyrdb -rd outdir=$(F)/drc \
	  -rd expect="fault_buf_x1_m1:M1.b fault_mux2_x1_m2:M2.b fault_mux2_x1_gatpoly:Gat.b fault_inv_x1_abut:M1.b"
	touch $@

$(F)/lvs/.ok: $(FAULT_SRC) $(wildcard cells/*/*.cdl) scripts/plant_lvs.py scripts/lvs.sh scripts/lvs_verdict.py
	rm -rf $(F)/lvs && mkdir -p $(F)/lvs
	$(PLANT_LVS) -rd kind=contact -rd src=$(call view,mcml_inv_x1) -rd name=fault_inv_x1_contact
	$(PLANT_LVS) -rd kind=cut -rd src=$(call view,mcml_mux2_x1) -rd name=fault_mux2_x1_cut
	$(PLANT_LVS) -rd kind=labels -rd src=$(call view,mcml_mux2_x1) -rd name=fault_mux2_x1_swap -rd swap="A_P:S_P A_N:S_N"
	$(PLANT_LVS) -rd kind=cdl -rd src=$(call view,mcml_buf_x1) -rd name=fault_buf_x1_cdl -rd from="M1P Z_N A_P" -rd to="M1P Z_P A_P"
	$(KLAYOUT) scripts/sheet.py -rd tech=$(TECH) -rd top=pemsyn_lvs_faults -rd out=$(F)/lvs/sheet.gds -rd cdl=$(F)/lvs/sheet.cdl \
	  -rd views="$(foreach c,$(LVS_FAULTS),$(F)/lvs/$(c)/$(c).json) $(call view,$(LVS_CONTROLS))"
	$(T) fault-lvs scripts/lvs.sh $(F)/lvs/sheet.gds $(F)/lvs/sheet.cdl pemsyn_lvs_faults $(F)/lvs/run
	$(KLAYOUT) scripts/lvs_verdict.py -rd sheet=$(F)/lvs/sheet.json -rd lvsdb=$(F)/lvs/run/lvs.lvsdb -rd log=$(F)/lvs/run/run.log \
	  -rd outdir=$(F)/lvs -rd expect="$(LVS_FAULTS)"
	touch $@

# A fill cell with VDD shorted to VSS must fail the frame check.
$(F)/frame/.ok: $(FAULT_SRC) scripts/plant_short.py scripts/frame_check.py
	rm -rf $(F)/frame && mkdir -p $(F)/frame
	$(KLAYOUT) scripts/plant_short.py -rd tech=$(TECH) -rd src=$(B)/cells/mcml_fill2 -rd dst=$(F)/frame/mcml_fill2
	! $(T) fault-frame $(KLAYOUT) scripts/frame_check.py -rd tech=$(TECH) -rd dir=$(F)/frame -rd cell=mcml_fill2 >$(F)/frame/check.log
	grep "VDD and VSS are one net (short)" $(F)/frame/check.log
	touch $@

# A latch with one storage rail brought nearer the other than the rule must
# fail the storage-node spacing check: a routed wire stretched, and a pin
# stub widened.
$(F)/storage/.ok: $(FAULT_SRC) scripts/plant_storage_fault.py scripts/storage_spacing.py
	rm -rf $(F)/storage && mkdir -p $(F)/storage
	for c in wire pin; do \
	  $(KLAYOUT) scripts/plant_storage_fault.py -rd tech=$(TECH) -rd src=$(B)/cells/mcml_dlat_x1 \
	    -rd dst=$(F)/storage/$$c/mcml_dlat_x1 -rd case=$$c || exit 1; \
	  ! $(T) fault-storage-$$c $(KLAYOUT) scripts/storage_spacing.py -rd tech=$(TECH) -rd dir=$(F)/storage/$$c \
	    >$(F)/storage/$$c.log || exit 1; \
	  grep "mcml_dlat_x1 .*VIOLATION" $(F)/storage/$$c.log || exit 1; done
	touch $@

# A kit cell copied, renamed and mirrored must be found by kit-xor, and
# none of ours beside it.
$(F)/kit-xor/.ok: $(FAULT_SRC) scripts/plant_kit_copy.py scripts/kit_xor.py
	rm -rf $(F)/kit-xor && mkdir -p $(F)/kit-xor
	$(KLAYOUT) scripts/plant_kit_copy.py -rd kit_cell=sg13g2_nand2_1 -rd name=fault_kit_copy -rd dst=$(F)/kit-xor
	$(T) fault-kit-xor $(KLAYOUT) scripts/kit_xor.py -rd tech=$(TECH) -rd out=$(F)/kit-xor/report.txt -rd expect=fault_kit_copy \
	  -rd views="$(F)/kit-xor/fault_kit_copy/fault_kit_copy.json $(call view,$(CELLS))"
	touch $@

faults: $(F)/drc/.ok $(F)/lvs/.ok $(F)/frame/.ok $(F)/storage/.ok $(F)/kit-xor/.ok lef-faults
	@echo "faults: every planted fault caught by its check"

# Planted LEF faults, each caught for its own reason: a PIN port moved one
# column onto the next pin's metal, a metal shape dropped from OBS, and VN
# and VP joined as ordinary signal nets.
LF := $(F)/lef
lef-faults: lib
	rm -rf $(LF) && mkdir -p $(LF)
	klayout -zz -r scripts/plant_lef.py -rd src=$(B)/cells/mcml_buf_x1 -rd dst=$(LF)/moved/mcml_buf_x1 -rd fault=move -rd pin=A_P
	! klayout -zz -r scripts/lef_gds.py -rd tech=$(TECH) -rd dir=$(LF)/moved >$(LF)/moved.log
	grep "PIN A_P port .* lies on metal of net(s) A_N, not A_P" $(LF)/moved.log
	klayout -zz -r scripts/plant_lef.py -rd src=$(B)/cells/mcml_buf_x1 -rd dst=$(LF)/unblocked/mcml_buf_x1 -rd fault=unblock -rd layer=Metal2
	! klayout -zz -r scripts/lef_gds.py -rd tech=$(TECH) -rd dir=$(LF)/unblocked >$(LF)/unblocked.log
	grep "drawn Metal2 neither PIN nor OBS" $(LF)/unblocked.log
	! $(BIAS_ROW) BIAS=tests/cases/bias_as_signals.tcl OUT=$(LF)/bias $(OPENROAD) scripts/bias_row.tcl >$(LF)/bias.log 2>&1
	grep "bias_row: VN: not a special net" $(LF)/bias.log
	grep "bias_row: VN: detailed router took it" $(LF)/bias.log
	@echo "lef-faults: all planted LEF faults caught"

# Storage-node spacing of every latch and flip-flop, over every shape of
# both rails (docs/slice.md).
storage: lib
	$(T) storage klayout -zz -r scripts/storage_spacing.py -rd tech=$(TECH) -rd dir=$(B)/cells

# The committed LEF and Verilog wrapper of every cell and the site LEF equal
# the regenerated ones.
lef-check: lib
	@for cd in $(CELL_DIRS); do c=$${cd%%:*}; d=$${cd#*:}; \
	  cmp $$d/$$c.lef $(B)/cells/$$c/$$c.lef || exit 1; \
	  if [ -e $(B)/cells/$$c/$$c.v ]; then cmp $$d/$$c.v $(B)/cells/$$c/$$c.v || exit 1; fi; \
	done
	cmp tech/pemsyn_site.lef $(B)/cells/pemsyn_site.lef
	@echo "lef-check: the LEF and Verilog wrappers of $(words $(CELLS)) cells and the site LEF match"

# OpenROAD reads every cell LEF with the kit's technology LEF and our site.
KIT_LEFS := TECH=$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef SITE=$(B)/cells/pemsyn_site.lef \
	LEFS="$(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).lef)"
OPENROAD := openroad -no_init -threads 1 -exit
lef-openroad: lib
	$(KIT_LEFS) $(OPENROAD) scripts/read_lefs.tcl >$(B)/read_lefs.log 2>&1; \
	  rc=$$?; tail -1 $(B)/read_lefs.log; ! grep -E "ERROR|Error" $(B)/read_lefs.log && [ $$rc -eq 0 ]

# OpenROAD routes one row of cells with the bias convention of the library
# (tech/pemsyn_bias.tcl): VN and VP must stay special nets no router touches.
BIAS_ROW = $(KIT_LEFS) NETLIST=tests/cases/bias_row.v
lef-bias: lib
	$(BIAS_ROW) BIAS=tech/pemsyn_bias.tcl OUT=$(B)/bias $(T) lef-bias $(OPENROAD) scripts/bias_row.tcl >$(B)/bias_row.log 2>&1; \
	  rc=$$?; grep "^bias_row:" $(B)/bias_row.log; ! grep -E "ERROR|Error" $(B)/bias_row.log && [ $$rc -eq 0 ]

lef-update: lib
	for cd in $(CELL_DIRS); do c=$${cd%%:*}; d=$${cd#*:}; \
	  cp $(B)/cells/$$c/$$c.lef $$d/ || exit 1; \
	  if [ -e $(B)/cells/$$c/$$c.v ]; then cp $(B)/cells/$$c/$$c.v $$d/ || exit 1; fi; \
	done
	cp $(B)/cells/pemsyn_site.lef tech/

# The electrical benches (issue 3): every row of the sizing table verified at
# the check corners of the process view, bad input handled, the measurement
# arithmetic unit-tested.
spice-test: $(TECH)
	$(T) spice $(MAKE) -C spice test check-bad unit TECH=$(abspath $(TECH))

test: unit readback drc lvs storage faults kit-xor lef-check lef-openroad lef-bias spice-test char-test block upset-test release-check-test

# No release while reports/unmet.md lists a figure; the check itself is tested.
release-check:
	scripts/release_check.sh

release-check-test:
	scripts/test_release_check.sh

# Generation wall time, then the characterization stage times of the last
# char-test and char-all runs, into the build folder (copy into reports/ by
# hand after a run worth keeping).
bench: $(PEMSYN)
	mkdir -p $(B)
	scripts/bench.sh $(SIZES) $(DESCS) >$(B)/bench_gen.md
	$(CHAR_PY) char/report.py --times $(B)/times --tech $(TECH) --out $(B)/bench_char.md $(CELLS)
	cat $(B)/bench_gen.md $(B)/bench_char.md >$(B)/bench.md
	@echo "bench: $(B)/bench.md"

report:
	python3 scripts/cells_report.py $(B) >$(B)/cells.md
	@echo "report: $(B)/cells.md"

times:
	scripts/times.sh $(B)/times >$(B)/times.md
	@echo "times: $(B)/times.md"

clean:
	rm -rf $(B)

# Post-layout checks and library views (issue 6): extraction, model check at
# every corner, planted select swap, Liberty, datasheets, OpenSTA.
include char/char.mk

# The demonstrator block and the RTL-to-MCML path (docs/block.md).
include block/block.mk

# Upset tolerance: critical charge of every latch and flip-flop node.
include char/upset.mk
