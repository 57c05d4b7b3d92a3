.subckt sar_ctrl_cosim clk rst_n cal_en test2 test1 test0 da db winb
+ latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ smp top dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitp9 bitp10
+ bitp11 bitp12 bitp13 bitp14 bitp15 bitp16 bitp17 bitp18 bitp19 bitp20 bitp21
+ bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 bitn8 bitn9 bitn10
+ bitn11 bitn12 bitn13 bitn14 bitn15 bitn16 bitn17 bitn18 bitn19 bitn20 bitn21

ain [clk rst_n cal_en test2 test1 test0 da db winb]
+ [d_clk d_rst_n d_cal_en d_test2 d_test1 d_test0 d_da d_db d_winb] bridge_in

* the wrapper's output vectors run msb first: controls, dout, bit_p[21:0], bit_n[21:0]
actrl [d_clk d_rst_n d_cal_en d_test2 d_test1 d_test0 d_da d_db d_winb]
+ [d_latch_a d_latch_b d_mod_a d_ln_a d_mod_b d_ln_b d_shift_a d_shift_b d_half_a d_half_b
+ d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0 d_code_b4 d_code_b3 d_code_b2 d_code_b1 d_code_b0
+ d_smp d_top d_dvalid d_caldone d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_bitp21 d_bitp20 d_bitp19 d_bitp18 d_bitp17 d_bitp16 d_bitp15 d_bitp14 d_bitp13 d_bitp12 d_bitp11 d_bitp10 d_bitp9 d_bitp8 d_bitp7 d_bitp6 d_bitp5 d_bitp4 d_bitp3 d_bitp2 d_bitp1 d_bitp0
+ d_bitn21 d_bitn20 d_bitn19 d_bitn18 d_bitn17 d_bitn16 d_bitn15 d_bitn14 d_bitn13 d_bitn12 d_bitn11 d_bitn10 d_bitn9 d_bitn8 d_bitn7 d_bitn6 d_bitn5 d_bitn4 d_bitn3 d_bitn2 d_bitn1 d_bitn0] controller

aout [d_latch_a d_latch_b d_mod_a d_ln_a d_mod_b d_ln_b d_shift_a d_shift_b d_half_a d_half_b
+ d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0 d_code_b4 d_code_b3 d_code_b2 d_code_b1 d_code_b0
+ d_smp d_top d_dvalid d_caldone d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_bitp21 d_bitp20 d_bitp19 d_bitp18 d_bitp17 d_bitp16 d_bitp15 d_bitp14 d_bitp13 d_bitp12 d_bitp11 d_bitp10 d_bitp9 d_bitp8 d_bitp7 d_bitp6 d_bitp5 d_bitp4 d_bitp3 d_bitp2 d_bitp1 d_bitp0
+ d_bitn21 d_bitn20 d_bitn19 d_bitn18 d_bitn17 d_bitn16 d_bitn15 d_bitn14 d_bitn13 d_bitn12 d_bitn11 d_bitn10 d_bitn9 d_bitn8 d_bitn7 d_bitn6 d_bitn5 d_bitn4 d_bitn3 d_bitn2 d_bitn1 d_bitn0]
+ [latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ smp top dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ bitp21 bitp20 bitp19 bitp18 bitp17 bitp16 bitp15 bitp14 bitp13 bitp12 bitp11 bitp10 bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn21 bitn20 bitn19 bitn18 bitn17 bitn16 bitn15 bitn14 bitn13 bitn12 bitn11 bitn10 bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0] bridge_out

.model controller d_cosim simulation="$ROOT/build/ctrl/sar_ctrl_cosim.so" delay=100p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends sar_ctrl_cosim
