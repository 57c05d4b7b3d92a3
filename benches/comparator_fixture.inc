* comparator pair fixture, included after the kit's standard cells; the deck sets source_ohm and common_ohm,
* puts its input between sp and sn, and drives clk_a_source, clk_b_source and every control node

* supply, reference and bias
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10
xbias vref vcm ibias_a ibias_b iref_a iref_b vdd 0 bias
cvcm vcm 0 2p

* top plates with the array's 5.5 pf on each side
vcm cm 0 0.9
rcmp sp cm {common_ohm}
rcmn sn cm {common_ohm}
rsp sp inp {source_ohm}
rsn sn inn {source_ohm}
cdp inp 0 5.5p
cdn inn 0 5.5p

* latch clocks through kit clock buffers
rclk_a clk_a_source clk_a_drive 200
rclk_b clk_b_source clk_b_drive 200
xbuf_a clk_a_drive 0 0 vdd vdd latch_a sky130_fd_sc_hd__clkbuf_4
xbuf_b clk_b_drive 0 0 vdd vdd latch_b sky130_fd_sc_hd__clkbuf_4

xp inp inn latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ ibias_a ibias_b iref_a iref_b da db winb done_a done_b vdd pair_vss cmp_pair
vpair_ground pair_vss 0 0

* the controller's input buffers as loads
xlda da 0 0 vdd vdd da_load sky130_fd_sc_hd__buf_1
xldb db 0 0 vdd vdd db_load sky130_fd_sc_hd__buf_1
xlw winb 0 0 vdd vdd winb_load sky130_fd_sc_hd__buf_1
