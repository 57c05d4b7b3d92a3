cmp_cal: start-up calibration of the converter core, then every comparator state's threshold by a search of the injected level

.include $ROOT/spice/adc_core.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include converter.inc
.include converter_cosim.inc

* inputs held at the common mode, open during calibration and the test states
vinp ainp_source 0 {vref/2}
vinn ainn_source 0 {vref/2}
vcal cal_en 0 {vdd}

* test states 1 to 6, one every span clocks from the falling edge at which caldone rises
* (falling edge 62 after reset release); each change comes a quarter clock ahead of its edge
.param first = {64.5*period}
.param decisions = 8
.param span = {decisions + 2}
.param t2 = {first + span*period - period/4} t3 = {t2 + span*period} t4 = {t3 + span*period}
.param t5 = {t4 + span*period} t6 = {t5 + span*period}
.csparam stop = {first + 6*span*period}
.param edge = 100p
vtest2 test2 0 pwl(0 0 {t4} 0 {t4+edge} {vdd})
vtest1 test1 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t6} 0 {t6+edge} {vdd})
vtest0 test0 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)

* state and place within it in clocks, both taken a quarter clock late so that they move while the
* top plates are closed; decision k is latched at place 2.5 + k
bstate state 0 v = time < first + period/4 ? 0 : min(7, floor((time - first - period/4) / (span*period)) + 1)
bplace place 0 v = (time - first) / period - (v(state) - 1) * {span}
bindex index 0 v = floor(v(place) - 2.5)
bupdate update 0 v = v(state) > 0.5 && v(state) < 6.5 && v(index) > -0.5 && v(index) < {decisions} - 1.5 ? 1 : 0
bclear clear 0 v = v(state) < 0.5 || (v(state) < 6.5 && v(place) < 2) ? 1 : 0
bdecision decision 0 v = abs(v(state) - 2) < 0.1 || abs(v(state) - 5) < 0.1 ? v(db) : v(da)

* bisection of the injected level: after decision k the level moves by 2^-(k+1) of the interval's
* half-width, down after a 1 and up after a 0. The update pulse shares its first corners with the
* falling clock edge that reads the decision, so that it adds few time steps, and ends 16 ns ahead of
* the next latch edge
vtick tick 0 pulse(0 1 {first + 3*period} 100p 100p 1.8n {period})
bsearch 0 level i = 1m * v(tick) * v(update) * (v(decision) > {vdd/2} ? -1 : 1) * pow(0.5, v(index) + 1)
bhold level 0 i = 1m * v(clear) * v(level)
clevel level 0 1.9p
rlevel level 0 1T

* differential injection through small coupling capacitors onto the floating top plates
.param trimmed = 3.2 untrimmed = 32
binject inject 0 v = (v(state) < 3.5 ? {trimmed} : {untrimmed}) * v(level)
binjn injn 0 v = 0.5 * v(inject)
binjp injp 0 v = -0.5 * v(inject)
rinjn injn injn_r 1k
rinjp injp injp_r 1k
ccouple_n injn_r xcore.topn 5f
ccouple_p injp_r xcore.topp 5f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save xcore.topn xcore.topp xcore.clk_a xcore.clk_b da db rst_n caldone inject top xcore.vcm xcore.xbias.loop_ref
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
tran 1n $&stop 0 4n
wrdata cal.txt v(xcore.topn) v(xcore.topp) v(xcore.clk_a) v(xcore.clk_b) v(da) v(db) v(rst_n) v(caldone) v(inject)
+ v(top) v(xcore.vcm) v(xcore.xbias.loop_ref)
+ v(code_a4) v(code_a3) v(code_a2) v(code_a1) v(code_a0) v(code_b4) v(code_b3) v(code_b2) v(code_b1) v(code_b0)
rusage all
.endc

.end
