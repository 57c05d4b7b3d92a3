# the drawn comparator pair: Magic draws it from layout/cmp_pair.tcl; LVS compares it with the netlist made
# here from the pair, the comparator and the leaf netlists, which schematic runs simulate too (the pair's
# wiring comes from the drawing's extraction, so the SPICE levels carry no wire estimates)
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PAIR_LEAVES    := $(foreach cell,preamp trim_dac strongarm race,build/xschem/$(cell).spice)
PAIR_GDS       := build/layout/cmp_pair.gds
PAIR_LVS       := build/layout/cmp_pair_lvs.spice

.PHONY: layout layout-png
all: layout

layout: $(PAIR_GDS) $(PAIR_LVS)

$(PAIR_GDS): layout/cmp_pair.tcl spice/cmp_pair.spice spice/comparator.spice $(PAIR_LEAVES)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/cmp_pair.tcl < /dev/null > build/layout/magic.log 2>&1; \
		grep "^LAYOUT" build/layout/magic.log; \
		grep -q "^LAYOUT: wrote" build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

$(PAIR_LVS): spice/cmp_pair.spice spice/comparator.spice $(PAIR_LEAVES)
	@mkdir -p build/layout
	{ echo "* cmp_pair: spice/cmp_pair.spice, spice/comparator.spice and the leaf netlists, assembled by make layout"; \
	  for file in spice/cmp_pair.spice spice/comparator.spice $(PAIR_LEAVES); do sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $$file; done; } > $@

# a small picture of the drawn pair for the documentation (KLayout, with the Python that carries its module)
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
layout-png: doc/img/cmp_pair.png

doc/img/cmp_pair.png: $(PAIR_GDS) scripts/layout_png.py
	@mkdir -p doc/img
	$(LAYOUT_PYTHON) scripts/layout_png.py $(PAIR_GDS) cmp_pair $@ 800
	@test $$(stat -c %s $@) -lt 200000
