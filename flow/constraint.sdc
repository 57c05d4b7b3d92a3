current_design sar_ctrl

set clk_period 35.714
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# latch clocks are forwarded to the comparators, whose held decisions come back against them
create_generated_clock -name latch_a_clock -source [get_ports clk] -combinational [get_ports latch_a]
create_generated_clock -name latch_b_clock -source [get_ports clk] -combinational [get_ports latch_b]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# decision, output latch and arbiter within 10 ns of the latch edge; the held output stays 0.3 ns past its fall
set decide_max 10.0
set held_min 0.3
set_input_delay -clock latch_a_clock -max $decide_max [get_ports {da winb}]
set_input_delay -clock latch_a_clock -clock_fall -min $held_min -add_delay [get_ports {da winb}]
set_input_delay -clock latch_b_clock -max $decide_max [get_ports db]
set_input_delay -clock latch_b_clock -clock_fall -min $held_min -add_delay [get_ports db]

# static controls
set_input_delay -clock clk -max 10.0 [get_ports {cal_en test[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {cal_en test[*]}]

# rst_n only clears the synchroniser, whose release is timed inside
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# controls settle within 5 ns of the falling edge that launches them, half a clock ahead of the next latch edge
set controls [get_ports {mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b code_a[*] code_b[*]
                         smp top bit_p[*] bit_n[*] dout[*] dvalid caldone}]
set_output_delay -clock clk -max [expr {$clk_period / 2.0 - 5.0}] $controls
set_output_delay -clock clk -min 0.0 $controls

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
