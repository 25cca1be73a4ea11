# Modulator core: layout from the Magic script and the schematic that LVS reads

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := $(BUILD)/layout

.PHONY: layout
all: layout

layout: $(LAYOUT_BUILD)/modulator.gds $(LAYOUT_BUILD)/modulator.spice

# Magic stops a batch script at a Tcl error but still exits 0, so the recipe
# removes the old GDS first and fails on an error line in the log.
$(LAYOUT_BUILD)/modulator.gds: layout/modulator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1
	@if grep -Eiq '^error|invalid command|can.t read|while executing' $(@D)/magic.log || [ ! -s $@ ]; then \
	  grep -Ei -A5 '^error|invalid command|can.t read|while executing' $(@D)/magic.log; \
	  echo "layout: see $(@D)/magic.log"; rm -f $@; exit 1; \
	fi

# The modulator level over its leaves. Schematic runs of signoff read it too,
# so it is remade with the netlists.
netlists: $(LAYOUT_BUILD)/modulator.spice

$(LAYOUT_BUILD)/modulator.spice: $(BUILD)/xschem/leaves.spice spice/modulator.spice
	@mkdir -p $(@D)
	{ echo '* modulator over its leaf netlists, for LVS'; cat $(BUILD)/xschem/leaves.spice spice/modulator.spice; } > $@.tmp
	mv $@.tmp $@

# Picture for the documents, from KLayout's Python module (PYTHON_EXE)
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: $(LAYOUT_BUILD)/modulator.gds
	$(PYTHON_EXE) layout/plot.py $< doc/modulator_layout.png
