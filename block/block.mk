# The demonstrator block and the RTL-to-MCML path (docs/block.md).
# Included from the root Makefile; uses B, TECH, PDK_ROOT and CHAR_LIBS_OF
# (the block is built of the two-row cells: BLOCK_LIBS).
#
#   make block-netlist  RTL -> $(BLK)/pemsyn_demo.v through the path
#   make block-update   copy it to block/netlist/ (committed)
#   make block-check    the committed netlist equals the regenerated one
#   make block-sim      the bench on the RTL and on the committed netlist
#   make block-equiv    the committed netlist proved equivalent to the RTL
#   make block-flow     an RTL full of inversions through the path: swaps, no
#                       inverter cell, proved equivalent
#   make block-faults   planted faults each check must catch
#   make block-unit     unit tests of the Liberty reader and the expressions
#   make block-pnr      the physical flow: OpenROAD places and routes the
#                       committed netlist, KLayout merges the GDS, the kit's
#                       DRC and LVS check it, the pairs are measured
#                       (block-route, block-gds, block-drc, block-lvs, block-pairs)
#   make block-report   build/block/report.md from all of it (copy to reports/block.md)
#   make block-spice    the routed block extracted (Magic) and simulated a few
#                       cycles in ngspice at tt against Icarus on the netlist
#   make block          all of them (part of make test)

BLK := $(B)/block
BLOCK_TOP := pemsyn_demo
BLOCK_RTL := block/rtl/$(BLOCK_TOP).v
BLOCK_NETLIST := block/netlist/$(BLOCK_TOP).v
BLOCK_TB := block/tb/$(BLOCK_TOP)_tb.v
KIT_REF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
# The kit's cells at the typical corner: what Yosys maps the CMOS part to and
# reads the functions and pin loads from.
KIT_LIB := $(KIT_REF)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# Liberty of the cells the block uses: the two-row slice's.
# The block's slice height, in kit rows (block/views.py: Library.HALF_ROWS).
BLOCK_HALF_ROWS := 2
BLOCK_LIBS = $(call CHAR_LIBS_OF,$(BLOCK_HALF_ROWS))
KIT_V := $(KIT_REF)/verilog/sg13g2_stdcell.v $(KIT_REF)/verilog/sg13g2_udp.v
# Every model and wrapper of our cells (the netlist names which it uses).
CELL_V := $(sort $(wildcard cells/*/*.v))
BLOCK_PY := $(wildcard block/*.py) char/common.py char/logic.py
BLOCK_VIEWS := $(B)/cells/.stamp $(TECH)

.PHONY: block block-unit block-netlist block-update block-check block-sim block-equiv block-flow block-faults \
	block-pnr block-route block-gds block-drc block-lvs block-pairs block-tap-pitch block-spice block-report

block: block-unit block-check block-sim block-equiv block-flow block-faults block-pnr block-spice block-report

block-unit:
	python3 block/test_block.py

# The single-rail view the mapper reads, and the formal models, from the views.
$(BLK)/pemsyn_sr.lib: $(BLOCK_VIEWS) $(BLOCK_PY)
	python3 block/srlib.py --build $(B) --tech $(TECH) --out $@

$(BLK)/formal_cells.v: $(BLOCK_VIEWS) $(BLOCK_PY)
	python3 block/formal.py --build $(B) --tech $(TECH) --out $@

# RTL -> single-rail mapped JSON -> MCML netlist. $(1) RTL, $(2) top, $(3) folder.
define BLOCK_PATH
	@mkdir -p $(3)
	@echo "yosys: $(1) -> $(3)/$(2).json"
	@RTL=$(1) TOP=$(2) SRLIB=$(BLK)/pemsyn_sr.lib KITLIB=$(KIT_LIB) OUT=$(3)/$(2).json \
	  $(T) block-synth-$(2) yosys -q -l $(3)/synth.log -c block/synth.tcl >/dev/null 2>&1 || \
	  { echo "block: error: Yosys failed on $(1), see $(3)/synth.log" >&2; exit 1; }
	python3 block/expand.py --json $(3)/$(2).json --build $(B) --tech $(TECH) \
	  $(foreach l,$(BLOCK_LIBS),--lib $(l)) --cmos-lib $(KIT_LIB) --out $(3)/$(2).v
endef

$(BLK)/$(BLOCK_TOP).v: $(BLOCK_RTL) $(BLK)/pemsyn_sr.lib block/synth.tcl $(BLOCK_PY) $(BLOCK_LIBS)
	$(call BLOCK_PATH,$<,$(BLOCK_TOP),$(BLK))

block-netlist: $(BLK)/$(BLOCK_TOP).v

block-update: $(BLK)/$(BLOCK_TOP).v
	cp $< $(BLOCK_NETLIST)

block-check: $(BLK)/$(BLOCK_TOP).v
	@cmp $(BLOCK_NETLIST) $< || { echo "block-check: $(BLOCK_NETLIST) differs from the" \
	  "netlist the path writes from $(BLOCK_RTL) ($<); run make block-update" >&2; exit 1; }
	@echo "block-check: $(BLOCK_NETLIST) is what the path writes from $(BLOCK_RTL)"

# The bench on a design: $(1) its Verilog files, $(2) a name for the run.
# The kit's models carry specify paths Icarus does not support ("sorry"
# lines, timing only); the compile log keeps them.
define BLOCK_BENCH
	@mkdir -p $(BLK)/sim
	@echo "iverilog: $(2)"
	@iverilog -g2005 -o $(BLK)/sim/$(2).vvp $(BLOCK_TB) $(1) >$(BLK)/sim/$(2).compile.log 2>&1 || \
	  { cat $(BLK)/sim/$(2).compile.log; exit 1; }
	@$(T) block-sim-$(2) vvp -n $(BLK)/sim/$(2).vvp >$(BLK)/sim/$(2).log 2>&1; \
	  grep "^block-sim" $(BLK)/sim/$(2).log | sed 's/^/$(2): /'; grep -q "^block-sim: PASS" $(BLK)/sim/$(2).log
endef

block-sim:
	$(call BLOCK_BENCH,$(BLOCK_RTL),rtl)
	$(call BLOCK_BENCH,$(BLOCK_NETLIST) $(CELL_V) $(KIT_V),netlist)

# Equivalence of a netlist to its RTL: $(1) RTL, $(2) top, $(3) netlist, $(4) work folder.
define BLOCK_EQUIV
	@mkdir -p $(4)
	@RTL=$(1) TOP=$(2) NETLIST=$(3) CELLS=$(BLK)/formal_cells.v KITLIB=$(KIT_LIB) WORK=$(4) \
	  $(T) block-equiv-$(notdir $(4)) yosys -c block/equiv.tcl >$(4)/equiv.log 2>&1; \
	  grep "^equiv:" $(4)/equiv.log || echo "equiv: Yosys failed, see $(4)/equiv.log"; \
	  grep -q "^equiv: .* is equivalent" $(4)/equiv.log
endef

block-equiv: $(BLK)/formal_cells.v
	$(call BLOCK_EQUIV,$(BLOCK_RTL),$(BLOCK_TOP),$(BLOCK_NETLIST),$(BLK)/equiv)

# The path on a design of inversions (tests/cases/rtl_inversion.v): the
# mapper must have used the free inversion, the netlist must hold no cell
# whose function is a wire or an inversion, and it must prove equivalent.
BLOCK_INV := $(BLK)/inversion
block-flow: $(BLK)/pemsyn_sr.lib $(BLK)/formal_cells.v
	$(call BLOCK_PATH,tests/cases/rtl_inversion.v,rtl_inversion,$(BLOCK_INV))
	python3 block/flowcheck.py --json $(BLOCK_INV)/rtl_inversion.json \
	  --netlist $(BLOCK_INV)/rtl_inversion.v --build $(B) --tech $(TECH)
	$(call BLOCK_EQUIV,tests/cases/rtl_inversion.v,rtl_inversion,$(BLOCK_INV)/rtl_inversion.v,$(BLOCK_INV)/equiv)

# Planted faults, each in a copy: one DFF with its D rails swapped, one with
# its clock rails swapped, one MUX2 input whose N rail is another net's (an
# invalid pair); the bench and the equivalence must both fail on each. A
# swap undone in the inversion design must fail the equivalence; a
# truncated JSON must stop expand.py with an error naming it.
BF := $(BLK)/fault
BLOCK_SWAP_D := / u_core_rb_3 (/s/\.D_P(\([^)]*\)_P), \.D_N(\([^)]*\)_N)/.D_P(\2_N), .D_N(\1_P)/
BLOCK_SWAP_CK := / u_core_ra_5 (/s/\.CK_P(\([^)]*\)_P), \.CK_N(\([^)]*\)_N)/.CK_P(\2_N), .CK_N(\1_P)/
BLOCK_BAD_PAIR := / u_core_ra_2 (/s/\.D_N([^)]*)/.D_N(core_rb_2_N)/
BLOCK_UNSWAP := 0,/\.\([A-Z0-9]*\)_P(\([A-Za-z0-9_]*\)_N), \.\1_N(\2_P)/s//.\1_P(\2_P), .\1_N(\2_N)/
block-faults: $(BLK)/formal_cells.v block-flow
	@rm -rf $(BF) && mkdir -p $(BF)
	@for f in swap_d:'$(BLOCK_SWAP_D)' swap_ck:'$(BLOCK_SWAP_CK)' bad_pair:'$(BLOCK_BAD_PAIR)'; do \
	  n=$${f%%:*}; sed "$${f#*:}" $(BLOCK_NETLIST) >$(BF)/$$n.v; \
	  ! cmp -s $(BLOCK_NETLIST) $(BF)/$$n.v || { echo "block-faults: $$n planted nothing" >&2; exit 1; }; \
	done
	$(call BLOCK_BENCH,$(BF)/swap_d.v $(CELL_V) $(KIT_V),swap_d) && exit 1 || true
	$(call BLOCK_BENCH,$(BF)/swap_ck.v $(CELL_V) $(KIT_V),swap_ck) && exit 1 || true
	$(call BLOCK_BENCH,$(BF)/bad_pair.v $(CELL_V) $(KIT_V),bad_pair) && exit 1 || true
	grep -q "^block-sim: FAIL" $(BLK)/sim/swap_d.log
	grep -q "^block-sim: FAIL" $(BLK)/sim/swap_ck.log
	grep -q "^block-sim: FAIL" $(BLK)/sim/bad_pair.log
	$(call BLOCK_EQUIV,$(BLOCK_RTL),$(BLOCK_TOP),$(BF)/swap_d.v,$(BF)/swap_d) && exit 1 || true
	$(call BLOCK_EQUIV,$(BLOCK_RTL),$(BLOCK_TOP),$(BF)/swap_ck.v,$(BF)/swap_ck) && exit 1 || true
	$(call BLOCK_EQUIV,$(BLOCK_RTL),$(BLOCK_TOP),$(BF)/bad_pair.v,$(BF)/bad_pair) && exit 1 || true
	sed '$(BLOCK_UNSWAP)' $(BLOCK_INV)/rtl_inversion.v >$(BF)/unswap.v
	! cmp -s $(BLOCK_INV)/rtl_inversion.v $(BF)/unswap.v
	$(call BLOCK_EQUIV,tests/cases/rtl_inversion.v,rtl_inversion,$(BF)/unswap.v,$(BF)/unswap) && exit 1 || true
	for f in swap_d swap_ck bad_pair unswap; do grep -q "NOT equivalent" $(BF)/$$f/equiv.log || exit 1; done
	head -c 300 $(BLOCK_INV)/rtl_inversion.json >$(BF)/truncated.json
	! python3 block/expand.py --json $(BF)/truncated.json --build $(B) --tech $(TECH) \
	  $(foreach l,$(BLOCK_LIBS),--lib $(l)) --cmos-lib $(KIT_LIB) --out $(BF)/truncated.v \
	  2>$(BF)/truncated.log
	grep -q "$(BF)/truncated.json: not valid JSON" $(BF)/truncated.log
	test ! -e $(BF)/truncated.v
	@echo "block-faults: all planted faults caught"

# ---------------------------------------------------------------- physical flow
# docs/block.md, Physical flow. The committed netlist is placed and routed
# by block/pnr.tcl; its parameters:
#   BLOCK_TAP_PITCH  tap columns every this many pemsyn_mcml sites (docs/block.md, Taps)
#   BLOCK_UTIL       target utilisation of the rows
#   BLOCK_KIT_ROWS   apart (kit rows in their own region) or mixed (kit row
#                    pairs abutting MCML rows, for a slice with the kit's rails)
BLOCK_TAP_PITCH ?= 67
BLOCK_UTIL ?= 0.6
BLOCK_KIT_ROWS ?= mixed
BPNR := $(BLK)/pnr
KIT_TECH_LEF := $(KIT_REF)/lef/sg13g2_tech.lef
KIT_CELL_LEF := $(KIT_REF)/lef/sg13g2_stdcell.lef
BLOCK_LEFS = $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).lef)
BLOCK_GDS = $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).gds) $(KIT_REF)/gds/sg13g2_stdcell.gds
# The least clearance between a kit row and an MCML row that do not abut:
# the NWell space between wells of different potential (NW.b1, the largest
# NWell space) plus our NWell's overhang past the cell's edge (none when the
# NWell lies inside the slice), from the process view.
BLOCK_KIT_GAP = $(shell python3 -c 'import json,sys; t=json.load(open(sys.argv[1])); \
	s=next(h for h in t["heights"] if h["half_rows"] == int(sys.argv[2])); \
	o=max([0] + [max(y1 - s["height_nm"], -y0) for y0, y1 in s["nwells_nm"]]); \
	print(round(t["rules"]["NW_b1"] + o / 1000, 3))' $(TECH) $(BLOCK_HALF_ROWS))

# The storage rails of every cell (the views' `storage` lists): cell, P rail,
# N rail, separation in nm, for the routing rule of pnr.tcl.
BLOCK_STORAGE = $(shell python3 -c 'import glob,json,sys; \
	vs=[json.load(open(p)) for p in sorted(glob.glob(sys.argv[1] + "/*/*.json"))]; \
	print(" ".join(" ".join([v["cell"]] + r["rails"] + [str(r["min_nm"])]) \
	for v in vs if isinstance(v, dict) for r in v.get("storage", [])))' $(B)/cells)

$(BPNR)/.ok: $(BLOCK_NETLIST) $(BLOCK_VIEWS) $(BLOCK_LIBS) block/pnr.tcl block/taps.tcl tech/pemsyn_bias.tcl
	@mkdir -p $(BPNR)
	@echo "openroad: $(BLOCK_NETLIST) -> $(BPNR) (log $(BPNR)/pnr.log)"
	@TECH_LEF=$(KIT_TECH_LEF) KIT_LEF=$(KIT_CELL_LEF) SITE_LEF=$(B)/cells/pemsyn_site.lef \
	  LEFS="$(BLOCK_LEFS)" LIBS="$(firstword $(BLOCK_LIBS)) $(KIT_LIB)" NETLIST=$(BLOCK_NETLIST) TOP=$(BLOCK_TOP) \
	  BIAS=tech/pemsyn_bias.tcl TAPS=block/taps.tcl OUT=$(BPNR) TAP_PITCH=$(BLOCK_TAP_PITCH) UTIL=$(BLOCK_UTIL) \
	  KIT_GAP_UM=$(BLOCK_KIT_GAP) KIT_ROWS=$(BLOCK_KIT_ROWS) STORAGE="$(BLOCK_STORAGE)" \
	  $(T) block-pnr openroad -no_init -threads 2 -exit block/pnr.tcl >$(BPNR)/pnr.log 2>&1; \
	  rc=$$?; grep "^pnr:" $(BPNR)/pnr.log; [ $$rc -eq 0 ] && ! grep -q "^\[ERROR" $(BPNR)/pnr.log
	touch $@

$(BLK)/gds/$(BLOCK_TOP).gds: $(BPNR)/.ok block/merge.py
	$(T) block-merge $(KLAYOUT) block/merge.py -rd tech=$(TECH) -rd def=$(BPNR)/$(BLOCK_TOP).def \
	  -rd lefs="$(KIT_TECH_LEF) $(KIT_CELL_LEF) $(BLOCK_LEFS)" -rd gds="$(BLOCK_GDS)" -rd top=$(BLOCK_TOP) \
	  -rd out=$@ -rd sheet=$(BLK)/gds/sheet.json

# Kit DRC without density on the merged GDS; zero violations.
$(BLK)/drc/.ok: $(BLK)/gds/$(BLOCK_TOP).gds scripts/drc.sh scripts/drc_verdict.py
	$(T) block-drc-kit scripts/drc.sh $< $(BLOCK_TOP) $(BLK)/drc/run
	$(KLAYOUT) scripts/drc_verdict.py -rd sheet=$(BLK)/gds/sheet.json -rd report=$(BLK)/drc/run/drc.lyrdb -rd outdir=$(BLK)/drc
	touch $@

# Kit LVS (deep) of the merged GDS against the netlist's CDL.
$(BLK)/lvs/$(BLOCK_TOP).cdl: $(BLOCK_NETLIST) $(wildcard cells/*/*.cdl) block/cdl.py $(TECH)
	python3 block/cdl.py --netlist $(BLOCK_NETLIST) --top $(BLOCK_TOP) --tech $(TECH) \
	  --cdl $(wildcard cells/*/*.cdl) --kit-cdl $(KIT_REF)/cdl/sg13g2_stdcell.cdl --out $@

$(BLK)/lvs/.ok: $(BLK)/gds/$(BLOCK_TOP).gds $(BLK)/lvs/$(BLOCK_TOP).cdl scripts/lvs.sh block/lvs_verdict.py
	$(T) block-lvs-kit scripts/lvs.sh $< $(BLK)/lvs/$(BLOCK_TOP).cdl $(BLOCK_TOP) $(BLK)/lvs/run
	$(KLAYOUT) block/lvs_verdict.py -rd lvsdb=$(BLK)/lvs/run/lvs.lvsdb -rd log=$(BLK)/lvs/run/run.log \
	  -rd top=$(BLOCK_TOP) -rd out=$(BLK)/lvs/result
	touch $@

# The verdict must fail on the same layout against a netlist with one
# converter's output rails swapped.
$(BLK)/lvs-fault/.ok: $(BLK)/lvs/.ok
	rm -rf $(@D) && mkdir -p $(@D)
	sed '/^Xc2m_d_r_0 /s/ d_r_0_P d_r_0_N / d_r_0_N d_r_0_P /' $(BLK)/lvs/$(BLOCK_TOP).cdl >$(@D)/swap.cdl
	! cmp -s $(BLK)/lvs/$(BLOCK_TOP).cdl $(@D)/swap.cdl
	$(T) block-lvs-fault scripts/lvs.sh $(BLK)/gds/$(BLOCK_TOP).gds $(@D)/swap.cdl $(BLOCK_TOP) $(@D)/run
	! $(KLAYOUT) block/lvs_verdict.py -rd lvsdb=$(@D)/run/lvs.lvsdb -rd log=$(@D)/run/run.log \
	  -rd top=$(BLOCK_TOP) -rd out=$(@D)/result
	grep -q "^mismatch" $(@D)/result
	@echo "block-lvs-fault: swapped rails of c2m_d_r_0 caught"
	touch $@

# Every pair's routed length and spacing; storage pairs against the separation.
$(BLK)/pairs.json: $(BPNR)/.ok block/pairs.py
	$(T) block-pairs $(KLAYOUT) block/pairs.py -rd tech=$(TECH) -rd views=$(B)/cells -rd def=$(BPNR)/$(BLOCK_TOP).def \
	  -rd lefs=$(KIT_TECH_LEF) -rd wl=$(BPNR)/wirelength.csv -rd out=$@

# The report (copy it to reports/block.md after a run worth keeping).
$(BLK)/report.md: $(BLK)/drc/.ok $(BLK)/lvs/.ok $(BLK)/pairs.json $(BLK)/spice/.ok block/report.py
	python3 block/report.py --blk $(BLK) --times $(B)/times --out $@

# The routed block extracted (Magic: devices and net capacitance, as the
# cells are, char/extract.tcl) and a few cycles in ngspice at tt against
# the same cycles in Icarus on the netlist.
$(BLK)/ext/$(BLOCK_TOP).spice: $(BLK)/gds/$(BLOCK_TOP).gds char/extract.tcl
	@mkdir -p $(@D)
	CHAR_GDS=$(abspath $<) CHAR_CELL=$(BLOCK_TOP) CHAR_DIR=$(abspath $(@D)) CHAR_OUT=$(abspath $@).tmp \
	  $(T) block-extract $(CHAR_MAGIC) char/extract.tcl >$(@D)/extract.log 2>&1 || \
	  { echo "block: error: extraction failed, see $(@D)/extract.log" >&2; exit 1; }
	mv $@.tmp $@

$(BLK)/spice/.ok: $(BLK)/ext/$(BLOCK_TOP).spice $(BLOCK_NETLIST) block/spice_check.py
	$(T) block-spice python3 block/spice_check.py --build $(B) --tech $(TECH) --netlist $(BLOCK_NETLIST) \
	  --models "$(CELL_V) $(KIT_V)" --extracted $< --out $(@D)
	touch $@

block-spice: $(BLK)/spice/.ok

# How far apart tap columns may stand (docs/block.md, Taps): a measurement,
# not part of make test (about 2.5 min, one ngspice at a time).
block-tap-pitch: $(BLOCK_VIEWS) block/tap_pitch.py
	$(T) block-tap-pitch python3 block/tap_pitch.py --build $(B) --tech $(TECH) --sizes $(SIZES) --out $(BLK)/tap_pitch.json

block-route: $(BPNR)/.ok
block-gds: $(BLK)/gds/$(BLOCK_TOP).gds
block-drc: $(BLK)/drc/.ok
block-lvs: $(BLK)/lvs/.ok $(BLK)/lvs-fault/.ok
block-pairs: $(BLK)/pairs.json
block-pnr: block-route block-gds block-drc block-lvs block-pairs
block-report: $(BLK)/report.md
