yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(GATES_OUT)

read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv --top sar_ctrl --keep-hierarchy
synth -top sar_ctrl -flatten

# only cells of the plain library, with their spice views in the kit
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*

# the candidate adders were mapped on their own; one flat netlist from here
setattr -mod -unset keep_hierarchy
flatten
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

tee -o $out.stat stat -liberty $liberty
write_json $out.json
write_verilog -noattr $out.v
