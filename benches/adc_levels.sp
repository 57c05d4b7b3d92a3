adc_levels: five code-centre levels through the whole converter after calibration

.include $ROOT/spice/adc_core.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include converter.inc
.include converter_cosim.inc

vcal cal_en 0 {vdd}
vtest2 test2 0 0
vtest1 test1 0 0
vtest0 test0 0 0

* code centres 51, 281, 512, 742 and 972, each moved in mid-conversion, away from its tracking window
.param first = {ramp + 62*period}
.param v0 = {(51.5-512)*lsb} v1 = {(281.5-512)*lsb} v2 = {(512.5-512)*lsb} v3 = {(742.5-512)*lsb} v4 = {(972.5-512)*lsb}
.param t1 = {first + 7*period} t2 = {t1 + 14*period} t3 = {t2 + 14*period} t4 = {t3 + 14*period}
vinp ainp_source 0 pwl(0 {vref/2+v0/2} {t1} {vref/2+v0/2} {t1+1n} {vref/2+v1/2} {t2} {vref/2+v1/2} {t2+1n} {vref/2+v2/2}
+ {t3} {vref/2+v2/2} {t3+1n} {vref/2+v3/2} {t4} {vref/2+v3/2} {t4+1n} {vref/2+v4/2})
vinn ainn_source 0 pwl(0 {vref/2-v0/2} {t1} {vref/2-v0/2} {t1+1n} {vref/2-v1/2} {t2} {vref/2-v1/2} {t2+1n} {vref/2-v2/2}
+ {t3} {vref/2-v2/2} {t3+1n} {vref/2-v3/2} {t4} {vref/2-v3/2} {t4+1n} {vref/2-v4/2})

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 top smp caldone ainp ainn
+ xcore.clk_a xcore.clk_b xcore.done_a xcore.done_b xcore.winb_raw xcore.vcm
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
tran 1n 5.3u
wrdata levels.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(top) v(smp) v(caldone) v(ainp) v(ainn) v(xcore.clk_a) v(xcore.clk_b) v(xcore.done_a) v(xcore.done_b) v(xcore.winb_raw)
+ v(xcore.vcm) v(code_a4) v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b4) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
+ v(mod_a) v(ln_a) v(mod_b) v(ln_b) v(shift_a) v(shift_b) v(half_a) v(half_b)
rusage all
.endc

.end
