# Steps of lathe-body on one configuration, with file dependencies
CONFIG ?= configs/modulator_integrator.tcl
BUILD ?= build
CELL = integrator_ota
OUT = $(BUILD)/$(CELL)
TOOL = tclsh bin/lathe-body
LIBRARY = $(filter-out lib/lathe/rings.tcl,$(wildcard lib/lathe/*.tcl))
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Kit sections of the device tables, one ngspice run each
SECTIONS = tt ss ff sf fs
TABLES = $(addprefix $(BUILD)/tables/,$(addsuffix .tbl,$(SECTIONS)))

# Input pairs of the guard-ring check: cell and the prefix of its devices
RING_PAIRS = input_pair_1 M1 input_pair_2 M2

.PHONY: all tables size netlist layout magic window check-rings test signoff clean
all: tables size netlist magic

tables: $(TABLES)
$(BUILD)/tables/%.tbl: $(CONFIG) lib/lathe/tables.tcl lib/lathe/common.tcl
	$(TOOL) tables $(CONFIG) -build $(BUILD) -section $*

size: $(OUT)/sizing.tcl
$(OUT)/sizing.tcl: $(CONFIG) $(TABLES) $(LIBRARY)
	$(TOOL) size $(CONFIG) -build $(BUILD)

netlist: $(OUT)/$(CELL).spice
$(OUT)/$(CELL).spice: $(OUT)/sizing.tcl $(LIBRARY)
	$(TOOL) netlist $(CONFIG) -build $(BUILD)

layout: $(OUT)/draw.tcl
$(OUT)/draw.tcl: $(OUT)/sizing.tcl $(LIBRARY)
	$(TOOL) layout $(CONFIG) -build $(BUILD)

magic: $(OUT)/$(CELL).gds
$(OUT)/$(CELL).gds: $(OUT)/draw.tcl
	$(TOOL) magic $(CONFIG) -build $(BUILD)

window:
	$(TOOL) window $(CONFIG) -build $(BUILD)

# The check prints a line for each pair, and Magic's exit status is the verdict
check-rings: $(OUT)/$(CELL).gds
	rm -rf $(OUT)/rings && mkdir -p $(OUT)/rings
	cd $(OUT)/rings && RINGS_LAYOUT=$(abspath $(OUT))/$(CELL).gds RINGS_CELL=$(CELL) \
		RINGS_PAIRS="$(RING_PAIRS)" magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(abspath lib/lathe/rings.tcl) < /dev/null > magic.log 2>&1; \
		status=$$?; grep '^rings:\|^Error' magic.log; exit $$status

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/$(CELL).toml

clean:
	rm -rf $(BUILD)
