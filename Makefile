XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test pytest signoff levels model power crossings datasheet clean
all: netlists spice/cdac_array.spice spice/bottom_switches.spice build/requirements.stamp

# the python packages of the benches, the model and the tests, installed once per requirements.txt
build/requirements.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

spice/cdac_array.spice: scripts/gen_cdac.py
	python3 $< > $@

spice/bottom_switches.spice: scripts/gen_switches.py scripts/gen_cdac.py
	python3 $< > $@

pytest: build/requirements.stamp
	python3 -m pytest -q tests

# eight runs at once: a converter-level run holds at most 1.8 GB with the sized switches, and adc_sine's
# second part and adc_power's gate netlist (5.4 GB) wait for free memory before they start, so all fits in
# the machine's 23 GB (document Design failures, section Power run stopped by the memory limit)
SIGNOFF_CORES ?= 8

# the verdict is signoff's last line, and only SIGNOFF PASS is signed off
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run -j $(SIGNOFF_CORES) $$config"; signoff run -j $(SIGNOFF_CORES) $$config || exit 1; done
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

# five code-centre levels through the whole converter at tt, about a quarter of an hour of ngspice
levels: all
	signoff sim signoff/sar_adc.toml adc_levels --corner tt

# the behavioural model at tt, with the block runs that fill it, about three CPU-minutes
model: all
	signoff sim signoff/sar_adc.toml model --corner tt

# a steady conversion of the converter core with the controller's gate netlist, all on transistors, at tt
power: all
	signoff sim signoff/sar_adc.toml adc_power --corner tt

# short block benches at the crossings of the specification's ranges, outside CI; writes doc/crossings.rst
crossings: all
	python3 scripts/crossings.py 2

# the datasheet's curves and tables from a whole sign-off run; COMMIT names the run's commit when RUN is in
# no git checkout
RUN ?= build/signoff/sar_adc
datasheet: build/requirements.stamp
	python3 scripts/datasheet.py $(RUN) $(if $(COMMIT),--commit $(COMMIT))
