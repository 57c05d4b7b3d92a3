XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test pytest signoff levels power crossings clean
all: netlists spice/cdac_array.spice build/spice/cmp_pair.spice

netlists: $(NETLISTS)

spice/cdac_array.spice: scripts/gen_cdac.py
	python3 $< > $@

# the comparator pair as one cell for the converter's benches: its two SPICE levels over the leaf netlists
PAIR_PARTS := spice/cmp_pair.spice spice/comparator.spice $(foreach cell,preamp trim_dac strongarm race,build/xschem/$(cell).spice)
build/spice/cmp_pair.spice: $(PAIR_PARTS)
	@mkdir -p build/spice
	{ echo "* cmp_pair with its wire estimates, assembled by the Makefile"; \
	  for file in $(PAIR_PARTS); do sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $$file; done; } > $@

pytest:
	python3 -m pytest -q tests

# the verdict is signoff's last line, and only SIGNOFF PASS is signed off
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

test: all pytest signoff

# xschem can exit 1 when several start at once without an undo file, hence undo_type memory
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

include $(wildcard mk/*.mk)

clean:
	rm -rf build

# five code-centre levels through the whole converter at tt, about half an hour of ngspice
levels: all
	signoff sim signoff/sar_adc.toml adc_levels --corner tt

# a steady conversion of the converter core with the controller's gate netlist, all on transistors, at tt
power: all
	signoff sim signoff/sar_adc.toml adc_power --corner tt

# short block benches at the crossings of the specification's ranges, outside CI; writes doc/crossings.rst
crossings: all
	python3 scripts/crossings.py 2
