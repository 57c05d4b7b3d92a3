cmp_release: threshold of comparator a kept after the top plates are released at trim code 0 and at the code it keeps

.include $ROOT/spice/adc_core.spice
.include converter.inc

* inputs held at the common mode, open throughout
vinp ainp_source 0 {vref/2}
vinn ainn_source 0 {vref/2}

* the state of A's moderate search: both preamplifiers moderate with their shifts, b at code 16
.param drive = 200
rmod_a mod_a vdd {drive}
rln_a ln_a 0 {drive}
rmod_b mod_b vdd {drive}
rln_b ln_b 0 {drive}
rshift_a shift_a vdd {drive}
rshift_b shift_b vdd {drive}
rhalf_a half_a 0 {drive}
rhalf_b half_b 0 {drive}
rlatch_b latch_b 0 {drive}
rsmp smp 0 {drive}
rcode_b4 code_b4 vdd {drive}
rcode_b3 code_b3 0 {drive}
rcode_b2 code_b2 0 {drive}
rcode_b1 code_b1 0 {drive}
rcode_b0 code_b0 0 {drive}

* array at mid-scale (every half a at 1, termination unit 20 at 1); bit 14 moves it to R = 508
rbitp0 bitp0 vdd {drive}
rbitp1 bitp1 0 {drive}
rbitp2 bitp2 vdd {drive}
rbitp3 bitp3 0 {drive}
rbitp4 bitp4 vdd {drive}
rbitp5 bitp5 0 {drive}
rbitp6 bitp6 vdd {drive}
rbitp7 bitp7 0 {drive}
rbitp8 bitp8 vdd {drive}
rbitp9 bitp9 0 {drive}
rbitp10 bitp10 vdd {drive}
rbitp11 bitp11 0 {drive}
rbitp12 bitp12 vdd {drive}
rbitp13 bitp13 0 {drive}
rbitp15 bitp15 0 {drive}
rbitp16 bitp16 vdd {drive}
rbitp17 bitp17 0 {drive}
rbitp18 bitp18 vdd {drive}
rbitp19 bitp19 0 {drive}
rbitp20 bitp20 vdd {drive}
rbitp21 bitp21 0 {drive}
rbitn0 bitn0 0 {drive}
rbitn1 bitn1 vdd {drive}
rbitn2 bitn2 0 {drive}
rbitn3 bitn3 vdd {drive}
rbitn4 bitn4 0 {drive}
rbitn5 bitn5 vdd {drive}
rbitn6 bitn6 0 {drive}
rbitn7 bitn7 vdd {drive}
rbitn8 bitn8 0 {drive}
rbitn9 bitn9 vdd {drive}
rbitn10 bitn10 0 {drive}
rbitn11 bitn11 vdd {drive}
rbitn12 bitn12 0 {drive}
rbitn13 bitn13 vdd {drive}
rbitn15 bitn15 vdd {drive}
rbitn16 bitn16 0 {drive}
rbitn17 bitn17 vdd {drive}
rbitn18 bitn18 0 {drive}
rbitn19 bitn19 vdd {drive}
rbitn20 bitn20 0 {drive}
rbitn21 bitn21 vdd {drive}

* two releases, each from a falling edge f0 after the bias has settled: top closed over mid-scale
* until it opens at r2, array to R at f2, first decision at r5. The first release is at code 16,
* the middle of the range near which calibration leaves the comparators; in the second the code is 0
* until f3, so the drains of a's input pair move while the plates float
.param final = 16
.param decisions = 12
.param span = {decisions + 5}
.param first = {22.5*period} second = {first + span*period} edge = 100p
.param openone = {first + 1.5*period} opentwo = {second + 1.5*period}
.param moveone = {first + 2*period} movetwo = {second + 2*period} trim = {second + 3*period}
.param startone = {first + 4.5*period} starttwo = {second + 4.5*period}
.csparam stop = {second + span*period}

vtop top_source 0 pwl(0 {vdd} {openone} {vdd} {openone+edge} 0 {second} 0 {second+edge} {vdd}
+ {opentwo} {vdd} {opentwo+edge} 0)
rtop top_source top {drive}
vbitp14 bitp14_source 0 pwl(0 {vdd} {moveone} {vdd} {moveone+edge} 0 {second} 0 {second+edge} {vdd}
+ {movetwo} {vdd} {movetwo+edge} 0)
rbitp14 bitp14_source bitp14 {drive}
bbitn14 bitn14_source 0 v = {vdd} - v(bitp14_source)
rbitn14 bitn14_source bitn14 {drive}

* code a: final, then 0 from the second f0 until f3
.param bit4 = {floor(final/16) - 2*floor(final/32)} bit3 = {floor(final/8) - 2*floor(final/16)}
.param bit2 = {floor(final/4) - 2*floor(final/8)} bit1 = {floor(final/2) - 2*floor(final/4)}
.param bit0 = {final - 2*floor(final/2)}
vzero_ramp zero_ramp 0 pwl(0 {vdd} {second} {vdd} {second+edge} 0 {trim} 0 {trim+edge} {vdd})
bcode_a4 code_a4_source 0 v = {bit4} * v(zero_ramp)
bcode_a3 code_a3_source 0 v = {bit3} * v(zero_ramp)
bcode_a2 code_a2_source 0 v = {bit2} * v(zero_ramp)
bcode_a1 code_a1_source 0 v = {bit1} * v(zero_ramp)
bcode_a0 code_a0_source 0 v = {bit0} * v(zero_ramp)
rcode_a4 code_a4_source code_a4 {drive}
rcode_a3 code_a3_source code_a3 {drive}
rcode_a2 code_a2_source code_a2 {drive}
rcode_a1 code_a1_source code_a1 {drive}
rcode_a0 code_a0_source code_a0 {drive}

* latch clock a: the bench clock, enabled while it is low
.param onone = {startone - period/4} offone = {startone + (decisions - 0.25)*period}
.param ontwo = {starttwo - period/4} offtwo = {starttwo + (decisions - 0.25)*period}
venable enable 0 pwl(0 0 {onone} 0 {onone+edge} 1 {offone} 1 {offone+edge} 0
+ {ontwo} 0 {ontwo+edge} 1 {offtwo} 1 {offtwo+edge} 0)
blatch_a latch_a_source 0 v = v(clock) * v(enable)
rlatch_a latch_a_source latch_a {drive}

* bisection of the injected level over each release's decisions, as in cmp_cal
bsegment segment 0 v = time < {second} ? 1 : 2
bindex index 0 v = floor((time - (v(segment) < 1.5 ? {startone} : {starttwo})) / period)
bupdate update 0 v = v(index) > -0.5 && v(index) < {decisions} - 1.5 ? 1 : 0
bclear clear 0 v = v(index) < -0.5 ? 1 : 0
vtick tick 0 pulse(0 1 {startone + period/2 + 0.5n} 1n 1n 1n {period})
bsearch 0 level i = 1m * v(tick) * v(update) * (v(da) > {vdd/2} ? -1 : 1) * pow(0.5, v(index) + 1)
bhold level 0 i = 1m * v(clear) * v(level)
clevel level 0 2p
rlevel level 0 1T

.param amplitude = 32
binject inject 0 v = {amplitude} * v(level)
binjn injn 0 v = 0.5 * v(inject)
binjp injp 0 v = -0.5 * v(inject)
rinjn injn injn_r 1k
rinjp injp injp_r 1k
ccouple_n injn_r xcore.topn 5f
ccouple_p injp_r xcore.topp 5f

* the deck has no xspice device, so ngspice would run it at trtol 7, whose 50 ps steps at a latch edge seed
* the regeneration of the latch (85 ps at ss_cold) with a false imbalance of several mV
.options reltol=1e-4 trtol=1

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save xcore.topn xcore.topp xcore.clk_a da inject
tran 1n $&stop 0 4n
wrdata release.txt v(xcore.topn) v(xcore.topp) v(xcore.clk_a) v(da) v(inject)
rusage time
.endc

.end
