CTRL_RTL   := rtl/sar_ctrl.sv
CTRL_COSIM := build/ctrl/sar_ctrl_cosim.so
CTRL_GATES := build/ctrl/sar_ctrl_gates.spice
CTRL_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: ctrl-cosim ctrl-gates ctrl-sim ctrl-flow ctrl-lint ctrl-cosim-run ctrl-gates-run
all: ctrl-cosim ctrl-gates

ctrl-cosim: $(CTRL_COSIM)
ctrl-gates: $(CTRL_GATES)

ctrl-lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME $(CTRL_RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module sar_ctrl_cosim rtl/sar_ctrl_cosim.sv $(CTRL_RTL)

# vlnggen names the library after the first .v argument, so a .sv source leaves it as .so;
# d_cosim then takes the outputs in the order of outputs.h, which must list the three vectors in turn
$(CTRL_COSIM): rtl/sar_ctrl_cosim.sv $(CTRL_RTL)
	rm -rf build/ctrl/cosim
	mkdir -p build/ctrl/cosim
	cd build/ctrl/cosim && ngspice vlnggen -- --top-module sar_ctrl_cosim \
		../../../rtl/sar_ctrl_cosim.sv ../../../$(CTRL_RTL) > vlnggen.log 2>&1
	test "$$(grep -o 'inputs,8,0' build/ctrl/cosim/_obj_dir/inputs.h)" = "inputs,8,0"
	test "$$(grep -o 'outputs_[0-9],25,0' build/ctrl/cosim/_obj_dir/outputs.h | tr '\n' ' ')" = \
		"outputs_0,25,0 outputs_1,25,0 outputs_2,25,0 "
	cp build/ctrl/cosim/.so $@

$(CTRL_GATES): $(CTRL_RTL) flow/gates.tcl flow/gates_spice.py
	mkdir -p build/ctrl
	GATES_OUT=build/ctrl/sar_ctrl_gates yosys -q -c flow/gates.tcl -l build/ctrl/gates.log
	python3 flow/gates_spice.py build/ctrl/sar_ctrl_gates.json $(CTRL_HD)/spice/sky130_fd_sc_hd.spice $@

ctrl-sim:
	python3 benches/ctrl_sim.py

ctrl-flow:
	python3 benches/ctrl_flow.py

# standalone runs from the project root; signoff fills in $ROOT itself
ctrl-cosim-run: $(CTRL_COSIM)
	sed 's|\$$ROOT|$(CURDIR)|' benches/ctrl_cosim.sp > build/ctrl/cosim_run.sp
	ngspice -b build/ctrl/cosim_run.sp

# the kit's spinit (hsa behaviour, no model check) cuts the netlist's loading from over 15 minutes to under 2
ctrl-gates-run: $(CTRL_GATES)
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|' -e 's|@GATES@|$(CURDIR)/$(CTRL_GATES)|' tb/ctrl_gates_tt.sp \
		> build/ctrl/gates_tt.sp
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit build/ctrl/.spiceinit
	cd build/ctrl && ngspice -b gates_tt.sp
