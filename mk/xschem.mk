# Leaf cell schematics, their netlists and the check against the reference

LEAF_CELLS := driver nonoverlap p1sense p2pull p3sense switch_unit
XSCHEM ?= xschem
XSCHEM_BUILD := $(BUILD)/xschem
LEAF_SOURCES := $(foreach cell,$(LEAF_CELLS),xschem/$(cell).sch xschem/$(cell).sym)
LEAF_NETLISTS := $(LEAF_CELLS:%=$(XSCHEM_BUILD)/%.spice)

.PHONY: netlists test-leaves

all: netlists
test: test-leaves

netlists: $(XSCHEM_BUILD)/leaves.spice

# The cells are netlisted one after another in a single recipe because
# xschem keeps its state under HOME, so parallel runs could collide.
# top_is_subckt makes xschem write a live .subckt line in the .sym pin order
# instead of a commented one. The sch_path comment carries an absolute path,
# so it is dropped and every file starts with its .subckt line.
$(XSCHEM_BUILD)/leaves.spice $(LEAF_NETLISTS) &: $(LEAF_SOURCES)
	@mkdir -p $(XSCHEM_BUILD) $(HOME)/.xschem
	@rm -f $(XSCHEM_BUILD)/leaves.spice
	@for cell in $(LEAF_CELLS); do \
	  netlist=$(XSCHEM_BUILD)/$$cell.spice; \
	  rm -f $$netlist; \
	  echo "xschem: $$cell"; \
	  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(XSCHEM_BUILD) xschem/$$cell.sch > $(XSCHEM_BUILD)/$$cell.log 2>&1 || { cat $(XSCHEM_BUILD)/$$cell.log; exit 1; }; \
	  [ -s $$netlist ] || { echo "$$netlist: not written"; cat $(XSCHEM_BUILD)/$$cell.log; exit 1; }; \
	  sed -i '/^\*\* sch_path:/d' $$netlist; \
	  head -n 1 $$netlist | grep -q "^\.subckt $$cell " || { echo "$$netlist: does not begin with .subckt $$cell"; exit 1; }; \
	  tail -n 1 $$netlist | grep -qx '\.ends' || { echo "$$netlist: does not end with .ends"; exit 1; }; \
	done
	cat $(LEAF_NETLISTS) > $(XSCHEM_BUILD)/leaves.spice.tmp
	mv $(XSCHEM_BUILD)/leaves.spice.tmp $(XSCHEM_BUILD)/leaves.spice

test-leaves: netlists deps
	$(PYTHON) -m pytest -q tests/test_leaves.py
