sar_ctrl through d_cosim, two conversions with calibration skipped

.param vdd=1.8
.param period=35.714n

vdd vdd 0 {vdd}

* clock, reset and static inputs through a source impedance
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 200
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_src rst_n 200
crst rst_n 0 5f
vlow low 0 0
rcal low cal_en 200
rtest low test 200
rwin low winb 200

* stand-in comparator: the DAC level in units of 1 mV against the input, held at the latch edge
vx xin 0 pwl(0 300.4m 720n 300.4m 721n 777.7m)
blevel level 0 v = (228*(v(bit_p0)+v(bit_p1)) + 136*(v(bit_p2)+v(bit_p3)) + 68*(v(bit_p4)+v(bit_p5))
+ + 34*(v(bit_p6)+v(bit_p7)) + 18*(v(bit_p8)+v(bit_p9)) + 13*(v(bit_p10)+v(bit_p11))
+ + 7*(v(bit_p12)+v(bit_p13)) + 4*(v(bit_p14)+v(bit_p15)) + 2*(v(bit_p16)+v(bit_p17))
+ + v(bit_p18) + v(bit_p19) + v(bit_p20) + v(bit_p21)) * 1m / {vdd}
bcmp cmp 0 v = v(xin) > v(level) ? {vdd} : 0
acmp [cmp] [d_cmp] bridge_in
ahold d_cmp d_latch_a null null d_held null hold
aheld [d_held] [held] bridge_out
rheld held da 200
cda da 0 5f
rdb da db 200

* controller
ain [clk rst_n cal_en test test test da db winb]
+ [d_clk d_rst_n d_cal_en d_test2 d_test1 d_test0 d_da d_db d_winb] bridge_in
actrl [d_clk d_rst_n d_cal_en d_test2 d_test1 d_test0 d_da d_db d_winb]
+ [d_latch_a d_latch_b d_mod_a d_ln_a d_mod_b d_ln_b d_shift_a d_shift_b
+ d_half_a d_half_b d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0 d_code_b4
+ d_code_b3 d_code_b2 d_code_b1 d_code_b0 d_smp d_top d_dvalid d_caldone
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2
+ d_dout1 d_dout0 d_bit_p21 d_bit_p20 d_bit_p19 d_bit_p18 d_bit_p17 d_bit_p16
+ d_bit_p15 d_bit_p14 d_bit_p13 d_bit_p12 d_bit_p11 d_bit_p10 d_bit_p9 d_bit_p8
+ d_bit_p7 d_bit_p6 d_bit_p5 d_bit_p4 d_bit_p3 d_bit_p2 d_bit_p1 d_bit_p0
+ d_bit_n21 d_bit_n20 d_bit_n19 d_bit_n18 d_bit_n17 d_bit_n16 d_bit_n15 d_bit_n14
+ d_bit_n13 d_bit_n12 d_bit_n11 d_bit_n10 d_bit_n9 d_bit_n8 d_bit_n7 d_bit_n6
+ d_bit_n5 d_bit_n4 d_bit_n3 d_bit_n2 d_bit_n1 d_bit_n0] controller
aout
+ [d_latch_a d_latch_b d_mod_a d_ln_a d_mod_b d_ln_b d_shift_a d_shift_b
+ d_half_a d_half_b d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0 d_code_b4
+ d_code_b3 d_code_b2 d_code_b1 d_code_b0 d_smp d_top d_dvalid d_caldone
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2
+ d_dout1 d_dout0 d_bit_p21 d_bit_p20 d_bit_p19 d_bit_p18 d_bit_p17 d_bit_p16
+ d_bit_p15 d_bit_p14 d_bit_p13 d_bit_p12 d_bit_p11 d_bit_p10 d_bit_p9 d_bit_p8
+ d_bit_p7 d_bit_p6 d_bit_p5 d_bit_p4 d_bit_p3 d_bit_p2 d_bit_p1 d_bit_p0
+ d_bit_n21 d_bit_n20 d_bit_n19 d_bit_n18 d_bit_n17 d_bit_n16 d_bit_n15 d_bit_n14
+ d_bit_n13 d_bit_n12 d_bit_n11 d_bit_n10 d_bit_n9 d_bit_n8 d_bit_n7 d_bit_n6
+ d_bit_n5 d_bit_n4 d_bit_n3 d_bit_n2 d_bit_n1 d_bit_n0]
+ [latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b
+ half_a half_b code_a4 code_a3 code_a2 code_a1 code_a0 code_b4
+ code_b3 code_b2 code_b1 code_b0 smp top dvalid caldone
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 bit_p21 bit_p20 bit_p19 bit_p18 bit_p17 bit_p16
+ bit_p15 bit_p14 bit_p13 bit_p12 bit_p11 bit_p10 bit_p9 bit_p8
+ bit_p7 bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0
+ bit_n21 bit_n20 bit_n19 bit_n18 bit_n17 bit_n16 bit_n15 bit_n14
+ bit_n13 bit_n12 bit_n11 bit_n10 bit_n9 bit_n8 bit_n7 bit_n6
+ bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0] bridge_out

.model controller d_cosim simulation="$ROOT/build/ctrl/sar_ctrl_cosim.so" delay=100p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model hold d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p

.control
set num_threads=1
save dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.2n 1.3u
meas tran t_first when v(dvalid)=0.9 rise=1
meas tran t_second when v(dvalid)=0.9 rise=2
meas tran t_caldone when v(caldone)=0.9 rise=1
if t_first gt 0 & t_second gt t_first
  let code_first = 0
  let code_second = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level_first find v(dout$bit) at=$&t_first+5n
    meas tran level_second find v(dout$bit) at=$&t_second+5n
    let code_first = code_first + weight * (level_first gt 0.9)
    let code_second = code_second + weight * (level_second gt 0.9)
    let weight = weight / 2
  end
  let clocks_to_caldone = (t_caldone - 100n) / 35.714n
  print code_first code_second clocks_to_caldone
  let cosim_errors = abs(code_first - 300) + abs(code_second - 777)
  print cosim_errors
else
  echo no conversion came out of the controller
end
rusage time
.endc

.end
