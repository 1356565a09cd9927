# PDK_ROOT unset or empty: this machine's kit folder
PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
export PDK_ROOT
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
LIBSRC := $(wildcard lib/kavel/*.tcl) tech/kavel.tcl

GDS   := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF   := $(CELLS:%=$(BUILD)/views/lef/%.lef)
SPICE := $(CELLS:%=$(BUILD)/spice/%.spice)

.PHONY: all cells views test signoff kit clean study-sizing
.DELETE_ON_ERROR:

all: cells

cells: $(GDS) $(LEF) $(SPICE)

# kit check
kit:
	@$(TCLSH) tools/kit.tcl

$(BUILD)/gds/%.gds $(BUILD)/views/lef/%.lef: cells/%.tcl $(LIBSRC) tools/magic/draw_cell.tcl | kit
	@mkdir -p $(BUILD)
	CELL=$* BUILD=$(BUILD) $(MAGIC) tools/magic/draw_cell.tcl > $(BUILD)/draw_$*.log 2>&1 || { tail -20 $(BUILD)/draw_$*.log; exit 1; }
	@grep 'draw_cell.tcl:' $(BUILD)/draw_$*.log

$(BUILD)/spice/%.spice: cells/%.tcl $(LIBSRC) tools/emit_spice.tcl
	$(TCLSH) tools/emit_spice.tcl $* $@

# Only this target writes into a committed folder.
views: $(LEF)
	@mkdir -p lef
	cp $(LEF) lef/

test:
	$(TCLSH) tests/all.tcl

signoff: cells
	signoff run signoff/kavel.toml

# Long; never part of CI.
study-sizing: | kit
	$(TCLSH) study/sizing/run.tcl

clean:
	rm -rf $(BUILD)
