sar_ctrl gate netlist on sky130_fd_sc_hd transistors at tt, two conversions with calibration skipped

* @PDK_ROOT@ and @GATES@ are filled in by the ctrl-gates-run target
.lib @PDK_ROOT@/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @GATES@
.temp 27

.param vdd=1.8
.param period=35.714n

vdd vdd 0 {vdd}
vss vss 0 0

* clock, reset and static inputs through a source impedance
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_src rst_n 200
rcal vss cal_en 200
rtest2 vss test2 200
rtest1 vss test1 200
rtest0 vss test0 200
rwin vss winb 200

* stand-in comparator: the DAC level in units of 1 mV against the input, held at the latch edge
vx xin 0 pwl(0 300.4m 720n 300.4m 721n 777.7m)
blevel level 0 v = (228*(v(bit_p0)+v(bit_p1)) + 136*(v(bit_p2)+v(bit_p3)) + 68*(v(bit_p4)+v(bit_p5))
+ + 34*(v(bit_p6)+v(bit_p7)) + 18*(v(bit_p8)+v(bit_p9)) + 13*(v(bit_p10)+v(bit_p11))
+ + 7*(v(bit_p12)+v(bit_p13)) + 4*(v(bit_p14)+v(bit_p15)) + 2*(v(bit_p16)+v(bit_p17))
+ + v(bit_p18) + v(bit_p19) + v(bit_p20) + v(bit_p21)) * 1m / {vdd}
bcmp cmp 0 v = v(xin) > v(level) ? {vdd} : 0
aclock [cmp latch_a] [d_cmp d_latch_a] bridge_in
ahold d_cmp d_latch_a null null d_held null hold
aheld [d_held] [held] bridge_out
rheld held da 200
rdb da db 200

xctrl clk rst_n cal_en test2 test1 test0 da db winb
+ latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ smp top dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0 bit_p21 bit_p20 bit_p19 bit_p18 bit_p17 bit_p16
+ bit_p15 bit_p14 bit_p13 bit_p12 bit_p11 bit_p10 bit_p9 bit_p8 bit_p7 bit_p6
+ bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0 bit_n21 bit_n20 bit_n19 bit_n18
+ bit_n17 bit_n16 bit_n15 bit_n14 bit_n13 bit_n12 bit_n11 bit_n10 bit_n9 bit_n8
+ bit_n7 bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vdd vss sar_ctrl_gates

* next-stage loads: switch drivers and mode switches, 10 fF each
cl_latch_a latch_a 0 10f
cl_latch_b latch_b 0 10f
cl_mod_a mod_a 0 10f
cl_ln_a ln_a 0 10f
cl_mod_b mod_b 0 10f
cl_ln_b ln_b 0 10f
cl_shift_a shift_a 0 10f
cl_shift_b shift_b 0 10f
cl_half_a half_a 0 10f
cl_half_b half_b 0 10f
cl_smp smp 0 10f
cl_top top 0 10f
cl_p0 bit_p0 0 10f
cl_p1 bit_p1 0 10f
cl_p2 bit_p2 0 10f
cl_p3 bit_p3 0 10f
cl_p4 bit_p4 0 10f
cl_p5 bit_p5 0 10f
cl_p6 bit_p6 0 10f
cl_p7 bit_p7 0 10f
cl_p8 bit_p8 0 10f
cl_p9 bit_p9 0 10f
cl_p10 bit_p10 0 10f
cl_p11 bit_p11 0 10f
cl_p12 bit_p12 0 10f
cl_p13 bit_p13 0 10f
cl_p14 bit_p14 0 10f
cl_p15 bit_p15 0 10f
cl_p16 bit_p16 0 10f
cl_p17 bit_p17 0 10f
cl_p18 bit_p18 0 10f
cl_p19 bit_p19 0 10f
cl_p20 bit_p20 0 10f
cl_p21 bit_p21 0 10f
cl_n0 bit_n0 0 10f
cl_n1 bit_n1 0 10f
cl_n2 bit_n2 0 10f
cl_n3 bit_n3 0 10f
cl_n4 bit_n4 0 10f
cl_n5 bit_n5 0 10f
cl_n6 bit_n6 0 10f
cl_n7 bit_n7 0 10f
cl_n8 bit_n8 0 10f
cl_n9 bit_n9 0 10f
cl_n10 bit_n10 0 10f
cl_n11 bit_n11 0 10f
cl_n12 bit_n12 0 10f
cl_n13 bit_n13 0 10f
cl_n14 bit_n14 0 10f
cl_n15 bit_n15 0 10f
cl_n16 bit_n16 0 10f
cl_n17 bit_n17 0 10f
cl_n18 bit_n18 0 10f
cl_n19 bit_n19 0 10f
cl_n20 bit_n20 0 10f
cl_n21 bit_n21 0 10f

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model hold d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p

.control
set num_threads=1
save dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd#branch
tran 0.5n 1.25u
meas tran t_first when v(dvalid)=0.9 rise=1
meas tran t_second when v(dvalid)=0.9 rise=2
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
  meas tran supply_avg avg i(vdd) from=$&t_first to=$&t_second
  let supply_ua = -supply_avg * 1e6
  let power_uw = supply_ua * 1.8
  let gates_errors = abs(code_first - 300) + abs(code_second - 777)
  print code_first code_second gates_errors supply_ua power_uw
else
  echo no conversion came out of the gate netlist
end
rusage time
.endc

.end
