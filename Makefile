# PDK_ROOT unset or empty: this machine's kit folder
PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
export PDK_ROOT
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh
PYTHON   := $(or $(PYTHON_EXE),python3)

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
# parts: small cells that only a composite places, with no Liberty or sign-off entry
PARTS := $(sort $(basename $(notdir $(wildcard cells/parts/*.tcl))))
source_of = $(if $(filter $(1),$(PARTS)),cells/parts/$(1).tcl,cells/$(1).tcl)
LIBSRC := $(wildcard lib/kavel/*.tcl) tech/kavel.tcl

GDS   := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF   := $(CELLS:%=$(BUILD)/views/lef/%.lef)
SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)

.PHONY: all cells route-cells extract lib views test signoff kit clean study-sizing datasheets
.DELETE_ON_ERROR:

all: cells

cells: $(GDS) $(LEF) $(SPICE)

# kit check
kit:
	@$(TCLSH) tools/kit.tcl

define draw
	@mkdir -p $(BUILD)
	CELL=$* BUILD=$(BUILD) $(MAGIC) tools/magic/draw_cell.tcl > $(BUILD)/draw_$*.log 2>&1 || { tail -20 $(BUILD)/draw_$*.log; exit 1; }
	@grep 'draw_cell.tcl:' $(BUILD)/draw_$*.log
endef

$(BUILD)/gds/%.gds $(BUILD)/views/lef/%.lef $(BUILD)/mag/%.mag: cells/%.tcl $(LIBSRC) tools/magic/draw_cell.tcl | kit
	$(draw)

$(BUILD)/gds/%.gds $(BUILD)/parts/lef/%.lef $(BUILD)/mag/%.mag: cells/parts/%.tcl $(LIBSRC) tools/magic/draw_cell.tcl | kit
	$(draw)

# The cells that the X lines of a cell's subcircuit name (a composite's), and of those the
# library's own and its parts. A composite places them, so they are drawn first.
x_cells = $(if $(wildcard cells/$(1).tcl),$(shell sed -n '/^[[:space:]]*\.subckt/I,/^[[:space:]]*\.ends/I s/^[[:space:]]*[Xx][^[:space:]]*[[:space:]].*[[:space:]]\([A-Za-z_][A-Za-z0-9_]*\)[[:space:]]*$$/\1/p' cells/$(1).tcl))
subcells = $(sort $(filter $(CELLS) $(PARTS),$(call x_cells,$(1))))
lef_of = $(if $(filter $(1),$(PARTS)),$(BUILD)/parts/lef/$(1).lef,$(BUILD)/views/lef/$(1).lef)
$(foreach cell,$(CELLS),$(eval $(BUILD)/gds/$(cell).gds $(BUILD)/views/lef/$(cell).lef $(BUILD)/mag/$(cell).mag: \
	$(foreach sub,$(call subcells,$(cell)),$(BUILD)/gds/$(sub).gds $(call lef_of,$(sub)) $(BUILD)/mag/$(sub).mag)))

$(BUILD)/spice/%.spice: cells/%.tcl $(LIBSRC) tools/emit_spice.tcl
	$(TCLSH) tools/emit_spice.tcl $* $@

# A composite's view holds the subcircuits of its parts.
$(foreach cell,$(CELLS),$(eval $(BUILD)/spice/$(cell).spice: \
	$(foreach part,$(filter $(PARTS),$(call x_cells,$(cell))),cells/parts/$(part).tcl)))

# Verilog models of the cells in the committed typical Liberty. The committed Liberty is a
# source here: no rule may make it, so that verilog never draws, extracts or characterises.
VERILOG_LIBERTY := liberty/kavel_typ_1p20V_25C.lib liberty/kavel_slow_1p08V_125C.lib
VERILOG_CELLS := $(shell sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"\{0,1\}\([A-Za-z0-9_]*\)"\{0,1\}[[:space:]]*).*/\1/p' $(firstword $(VERILOG_LIBERTY)) 2>/dev/null)
.PHONY: verilog
verilog: $(VERILOG_LIBERTY) $(VERILOG_CELLS:%=$(BUILD)/views/verilog/%.v)

$(BUILD)/views/verilog/%.v: cells/%.tcl $(VERILOG_LIBERTY) $(wildcard lib/kavel/*.tcl) tools/verilog.tcl
	$(TCLSH) tools/verilog.tcl $* $@

# A composite's model also depends on the sources of its library cells.
$(foreach cell,$(CELLS),$(eval $(BUILD)/views/verilog/$(cell).v: $(foreach sub,$(call subcells,$(cell)),$(call source_of,$(sub)))))

# ICARUS PROOF
# The divider's model with the models of the library cells it instantiates, and the kit's
# Verilog when its X lines name a kit cell.
DIV45_CELLS  := $(call x_cells,kv_div45_1)
DIV45_MODELS := $(patsubst %,$(BUILD)/views/verilog/%.v,kv_div45_1 $(filter $(CELLS),$(call subcells,kv_div45_1)))
KIT_VERILOG  := $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	$(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
DIV45_KIT    := $(if $(filter sg13g2_%,$(DIV45_CELLS)),$(KIT_VERILOG))
.PHONY: sim-div45
sim-div45: tb/div45_tb.v $(DIV45_MODELS) $(DIV45_KIT)
	@mkdir -p $(BUILD)/sim
	iverilog -g2012 -gspecify -o $(BUILD)/sim/div45_tb.vvp tb/div45_tb.v $(DIV45_MODELS) \
		$(DIV45_KIT:%=-l %) > $(BUILD)/sim/div45_iverilog.log 2>&1 \
		|| { cat $(BUILD)/sim/div45_iverilog.log; exit 1; }
	vvp -n $(BUILD)/sim/div45_tb.vvp

# ROUTING CHECK
# Each row cell between kit cells in a small OpenROAD design, every signal pin routed from
# both sides with the platform's router settings, and every Via1 cut of its GDS under its
# LEF's Metal1 and Metal2.
route-cells: $(GDS) $(LEF)
	PYTHON_EXE=$(PYTHON) $(TCLSH) tools/route_cells.tcl -lef $(BUILD)/views/lef -gds $(BUILD)/gds \
		-out $(BUILD)/route_cells $(CELLS)

# BLOCK
# The prescaler placed and routed by OpenROAD from its hand-written netlist, with the
# platform's tech LEF, cell LEF and layer map; then its GDS merged from the cells' own.
FLOW         := $(or $(FLOW_HOME),/opt/orfs/flow)
PLATFORM     := $(FLOW)/platforms/ihp-sg13g2
BLOCK_LEF    := $(sort $(wildcard lef/*.lef))
BLOCK_ROUTED := $(addprefix $(BUILD)/block/,final.odb final.def final.v final.spef \
	kv_presc64_79.v kv_presc64_79.lef)
BLOCK_GDS    := $(BUILD)/block/final.gds $(BUILD)/block/kv_presc64_79.gds
BLOCK_SPICE  := $(BUILD)/block/kv_presc64_79.spice
BLOCK_STA    := $(BUILD)/block/sta/typ_1p20V_25C.txt $(BUILD)/block/sta/slow_1p08V_125C.txt
.PHONY: block
block: $(BLOCK_ROUTED) $(BLOCK_GDS) $(BLOCK_SPICE) $(BLOCK_STA)

$(BLOCK_ROUTED) &: $(wildcard block/*.v) block/pnr.tcl block/pdn.tcl tools/openroad/wires.tcl \
		$(BLOCK_LEF) $(VERILOG_LIBERTY)
	@mkdir -p $(BUILD)/block
	BLOCK_DIR=$(BUILD)/block FLOW_HOME=$(FLOW) openroad -exit -no_init block/pnr.tcl \
		> $(BUILD)/block/pnr.log 2>&1 || { grep -E '^pnr:|ERROR|^Error' $(BUILD)/block/pnr.log | tail -20; exit 1; }
	@grep '^pnr:' $(BUILD)/block/pnr.log

$(BLOCK_GDS) &: $(BUILD)/block/final.def $(GDS) $(BLOCK_LEF) tools/klayout/merge_block.py
	$(PYTHON) tools/klayout/merge_block.py --def $(BUILD)/block/final.def \
		--lef $(PLATFORM)/lef/sg13g2_tech.lef --lef $(PLATFORM)/lef/sg13g2_stdcell.lef \
		$(BLOCK_LEF:%=--lef %) --map $(PLATFORM)/sg13g2.map \
		--gds $(PLATFORM)/gds/sg13g2_stdcell.gds $(GDS:%=--gds %) $(BLOCK_GDS:%=--out %)

# The block's schematic: one X line for each instance with devices, checked against the
# DEF's components.
$(BLOCK_SPICE): $(BUILD)/block/final.v $(BUILD)/block/final.def $(BUILD)/block/kv_presc64_79.lef \
		$(SPICE) tools/block_spice.tcl
	$(TCLSH) tools/block_spice.tcl -lef $(BUILD)/block/kv_presc64_79.lef $(BUILD)/block/final.v $@
	$(TCLSH) tools/block_spice.tcl -compare $(BUILD)/block/final.def $@

# Path-by-path timing at each corner on the routed parasitics, and each kavel output's
# routed load against the load its rate bench covers.
$(BUILD)/block/sta/%.txt: $(BUILD)/block/kv_presc64_79.v $(BUILD)/block/final.spef $(VERILOG_LIBERTY) \
		$(wildcard bench/rate_*.tcl) tools/sta/block.tcl tools/sta/budget.tcl
	BLOCK_CORNER=$* BLOCK_REPORT=$@ sta -no_init -no_splash -exit tools/sta/block.tcl

# GATE-LEVEL PROOF OF THE BLOCK
# The routed netlist with the kit's cell models and the models of the cells in the committed
# typical Liberty, all read as libraries. BLOCK_NETLIST may name another netlist of the
# block, e.g. the hand-written block/kv_presc64_79.v.
BLOCK_NETLIST ?= $(BUILD)/block/kv_presc64_79.v
BLOCK_MODELS  := $(VERILOG_CELLS:%=$(BUILD)/views/verilog/%.v)
.PHONY: sim-block
sim-block: tb/presc_tb.v tb/presc_start.vh $(BLOCK_NETLIST) $(BLOCK_MODELS) $(KIT_VERILOG)
	@mkdir -p $(BUILD)/sim
	iverilog -g2012 -gspecify -I tb -s presc_tb -o $(BUILD)/sim/presc_tb.vvp tb/presc_tb.v \
		$(BLOCK_NETLIST) $(BLOCK_MODELS:%=-l %) $(KIT_VERILOG:%=-l %) \
		> $(BUILD)/sim/presc_iverilog.log 2>&1 || { cat $(BUILD)/sim/presc_iverilog.log; exit 1; }
	vvp -n $(BUILD)/sim/presc_tb.vvp

# EXTRACTION AND CHARACTERISATION
# The netlists that signoff simulates, and the Liberty of both corners from them.
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY   := $(BUILD)/views/liberty/kavel_typ_1p20V_25C.lib $(BUILD)/views/liberty/kavel_slow_1p08V_125C.lib

extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds
	signoff extract signoff/kavel.toml $* > $(BUILD)/extract_$*.log 2>&1 || { tail -20 $(BUILD)/extract_$*.log; exit 1; }

lib: $(LIBERTY)

$(LIBERTY) &: $(EXTRACTED) $(LEF) $(wildcard lib/char/*.tcl) lib/kavel/rate.tcl tools/char.tcl \
		tools/char_job.tcl $(CELLS:%=bench/rate_%.tcl) signoff/kavel.limits.toml
	$(TCLSH) tools/char.tcl $(BUILD)/views/liberty

# VIEWS
# Only this target writes into committed folders. The Verilog is made again from the
# Liberty just copied, and the planted min_period fault from the typical Liberty.
views: $(LEF) $(LIBERTY)
	@mkdir -p lef liberty verilog doc/datasheets
	cp $(LEF) lef/
	cp $(LIBERTY) liberty/
	$(MAKE) verilog
	cp $(BUILD)/views/verilog/*.v verilog/
	$(TCLSH) tools/fault_min_period.tcl kv_tspc_dff_1 liberty/kavel_typ_1p20V_25C.lib tests/faults/liberty_min_period_halved.patch
	for page in $(wildcard $(BUILD)/views/doc/*.md); do cp $$page doc/datasheets/; done
	for picture in $(wildcard $(BUILD)/views/doc/*.png); do cp $$picture doc/datasheets/; done

test:
	$(TCLSH) tests/all.tcl

signoff: cells
	signoff run signoff/kavel.toml

# Long; never part of CI. The merged-AND flop's study compares it with the extracted flop.
# The 4/5's study draws its flops in its own folder and compares it with a 4/5 of kit cells.
study-sizing: $(BUILD)/extracted/kv_tspc_dff_1.spice | kit
	for cell in kv_tspc_dff_1 kv_tspc_dffand2_1 kv_tspc_div2_1 kv_div45_1; do \
		$(TCLSH) study/sizing/run.tcl $$cell || exit 1; \
	done

# DATASHEETS
# One page for every cell of the committed typical Liberty. SIGNOFF_RUN names the signoff
# run that wrote values.csv (e.g. SIGNOFF_RUN="signoff run on commit 8002b04").
TYP_LIB     := liberty/kavel_typ_1p20V_25C.lib
SLOW_LIB    := liberty/kavel_slow_1p08V_125C.lib
VALUES      := $(BUILD)/signoff/kavel/spec/values.csv
SHEET_CELLS := $(shell sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"*\([A-Za-z0-9_]*\)"*[[:space:]]*)[[:space:]]*{.*/\1/p' $(TYP_LIB) 2>/dev/null)
export SIGNOFF_RUN

datasheets: $(SHEET_CELLS:%=$(BUILD)/png/%.png) $(SHEET_CELLS:%=$(BUILD)/views/doc/%.md)
	@test -n "$(SHEET_CELLS)" || { echo "datasheets: $(TYP_LIB) is missing or holds no cell" >&2; exit 1; }

$(BUILD)/png/%.png: $(BUILD)/gds/%.gds tools/klayout/picture.py
	$(PYTHON) tools/klayout/picture.py --gds $< --png $@ --cell $*

$(BUILD)/views/doc/%.md: $(TYP_LIB) $(SLOW_LIB) $(VALUES) $(BUILD)/png/%.png \
		$(BUILD)/views/lef/%.lef $(BUILD)/extracted/%.spice cells/%.tcl bench/rate.tcl \
		bench/rate_%.tcl $(LIBSRC) tools/datasheet.tcl
	$(TCLSH) tools/datasheet.tcl $* $@ -picture $(BUILD)/png/$*.png

clean:
	rm -rf $(BUILD)
