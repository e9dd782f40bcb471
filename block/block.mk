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
BLOCK_LIBS = $(call CHAR_LIBS_OF,2)
KIT_V := $(KIT_REF)/verilog/sg13g2_stdcell.v $(KIT_REF)/verilog/sg13g2_udp.v
# Every model and wrapper of our cells (the netlist names which it uses).
CELL_V := $(sort $(wildcard cells/*/*.v))
BLOCK_PY := $(wildcard block/*.py) char/common.py char/logic.py
BLOCK_VIEWS := $(B)/cells/.stamp $(TECH)

.PHONY: block block-unit block-netlist block-update block-check block-sim block-equiv block-flow block-faults

block: block-unit block-check block-sim block-equiv block-flow block-faults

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
