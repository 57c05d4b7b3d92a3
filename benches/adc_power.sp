adc_power: one conversion at 2 MS/s with the controller's gate netlist on transistors, calibration skipped

.include $ROOT/spice/adc_core.spice
.include $ROOT/spice/cmp_pair.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/build/ctrl/sar_ctrl_gates.spice

.param period = 35.714n
.param lsb = {2*vref/1024}

* supply and reference steady from the operating point on, reset held through it
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
csupply vdd 0 1n
vreference reference 0 {vref}
rreference reference vref 1
creference vref 0 2n
vclock clock 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock clk 200
vreset reset 0 pwl(0 0 10n 0 10.1n {vdd})
rreset reset rst_n 200
vlow low 0 0

* a mid-range input, code 700
vinp ainp_source 0 {vref/2 + (700.5-512)*lsb/2}
vinn ainn_source 0 {vref/2 - (700.5-512)*lsb/2}
rinp ainp_source ainp 50
rinn ainn_source ainn 50

xcore vdd 0 vref ainp ainn latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 smp top
+ bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitp9 bitp10
+ bitp11 bitp12 bitp13 bitp14 bitp15 bitp16 bitp17 bitp18 bitp19 bitp20 bitp21
+ bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 bitn8 bitn9 bitn10
+ bitn11 bitn12 bitn13 bitn14 bitn15 bitn16 bitn17 bitn18 bitn19 bitn20 bitn21
+ da db winb adc_core

xctrl clk rst_n low low low low da db winb
+ latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ smp top dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ bitp21 bitp20 bitp19 bitp18 bitp17 bitp16 bitp15 bitp14 bitp13 bitp12 bitp11
+ bitp10 bitp9 bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0
+ bitn21 bitn20 bitn19 bitn18 bitn17 bitn16 bitn15 bitn14 bitn13 bitn12 bitn11
+ bitn10 bitn9 bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 vdd 0 sar_ctrl_gates

.control
set num_threads=1
save vsupply#branch vreference#branch supply reference smp dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
tran 0.5n 0.75u
* one whole conversion, from the first end of sampling on
meas tran t_start when v(smp)=0.9 fall=1
meas tran t_valid when v(dvalid)=0.9 rise=1
if t_start > 0 & t_valid > t_start
  let t_stop = t_start + 14*35.714e-9
  let delivered = -(v(supply)*vsupply#branch + v(reference)*vreference#branch)
  let from_reference = -v(reference)*vreference#branch
  meas tran total_power avg delivered from=$&t_start to=$&t_stop
  meas tran reference_power avg from_reference from=$&t_start to=$&t_stop
  let power_mw = 1e3 * total_power
  let reference_uw = 1e6 * reference_power
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(dout$bit) at=$&t_valid+5n
    let code = 2*code + (level gt 0.9)
  end
  print power_mw reference_uw code
else
  echo the gate netlist gave no conversion
end
rusage cputime
.endc

.end
