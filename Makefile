# Steps of lathe-body on one configuration, with file dependencies
CONFIG ?= configs/modulator_integrator.tcl
BUILD ?= build
CELL = integrator_ota
OUT = $(BUILD)/$(CELL)
TOOL = tclsh bin/lathe-body
LIBRARY = $(wildcard lib/lathe/*.tcl)

.PHONY: all netlist layout magic window test signoff clean
all: netlist magic

netlist: $(OUT)/$(CELL).spice
$(OUT)/$(CELL).spice: $(CONFIG) $(LIBRARY)
	$(TOOL) netlist $(CONFIG) -build $(BUILD)

layout: $(OUT)/draw.tcl
$(OUT)/draw.tcl: $(CONFIG) $(LIBRARY)
	$(TOOL) layout $(CONFIG) -build $(BUILD)

magic: $(OUT)/input_pair_1.gds
$(OUT)/input_pair_1.gds: $(OUT)/draw.tcl
	$(TOOL) magic $(CONFIG) -build $(BUILD)

window:
	$(TOOL) window $(CONFIG) -build $(BUILD)

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/$(CELL).toml

clean:
	rm -rf $(BUILD)
