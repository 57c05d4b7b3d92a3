* the controller's RTL through d_cosim; the deck sets cal_en and test2..test0

xctrl clk rst_n cal_en test2 test1 test0 da db winb
+ latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ smp top dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitp9 bitp10
+ bitp11 bitp12 bitp13 bitp14 bitp15 bitp16 bitp17 bitp18 bitp19 bitp20 bitp21
+ bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 bitn8 bitn9 bitn10
+ bitn11 bitn12 bitn13 bitn14 bitn15 bitn16 bitn17 bitn18 bitn19 bitn20 bitn21 sar_ctrl_cosim
