cmp_cal: start-up calibration through the controller, then every comparator state's threshold on a slow ramp

.include $ROOT/spice/cmp_pair.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_ctrl_cosim.spice

.param period = 35.714n
.param ramp = 0.1u

* test windows: each state is taken at a falling edge, its plates open after 1.5 clocks and the array
* moves to R half a clock later; two reference decisions, then the injection drops and ramps up
* caldone rises at falling edge 62 after reset release (2.8 clocks), where state 1 starts
.param first = {64.5*period}
.param clocks = 40
.param window = {clocks + 7}
.param trimmed = 0.8 untrimmed = 5.6

vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
csupply vdd 0 1n
vreference reference 0 {vref}
rreference reference vref 1
creference vref 0 2n
vclock clock 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock clk 200
vreset reset 0 pwl(0 0 {ramp} 0 {ramp+100p} {vdd})
rreset reset rst_n 200
vcal cal_en 0 {vdd}

* test state k from its window on, changed a quarter clock ahead of the falling edge that takes it
btest test 0 v = {vdd} * min(6, max(1, floor((time - first + 0.25*period) / (window*period)) + 1))
btest2 test2 0 v = v(test) > 3.5*{vdd} ? {vdd} : 0
btest1 test1 0 v = (v(test) > 1.5*{vdd} && v(test) < 3.5*{vdd}) || v(test) > 5.5*{vdd} ? {vdd} : 0
btest0 test0 0 v = abs(v(test)/{vdd} - 1) < 0.1 || abs(v(test)/{vdd} - 3) < 0.1 || abs(v(test)/{vdd} - 5) < 0.1 ? {vdd} : 0

* position within the window, in clocks, and the marker the measurement reads
bstate state 0 v = time < first ? 0 : floor((time - first) / (window*period)) + 1
bplace place 0 v = time < first ? 0 : (time - first) / period - (v(state) - 1) * {window}
bphase phase 0 v = v(state) < 1 || v(state) > 6 ? 0 : (v(place) > 2.2 && v(place) < 3.8) ? 10 + v(state)
+ : (v(place) > 6.2 && v(place) < 6 + {clocks}) ? v(state) : 0

* differential injection through small coupling capacitors onto the floating top plates
binject inject 0 v = (v(state) < 1 || v(state) > 6) ? 0 : (v(state) < 3.5 ? {trimmed} : {untrimmed}) *
+ (v(place) < 4 ? 0 : v(place) < 6 ? -(v(place) - 4) / 2 : v(place) < 6 + {clocks} ? -1 + 2 * (v(place) - 6) / {clocks}
+ : max(0, 1 - (v(place) - 6 - {clocks})))
binjn injn 0 v = 0.5 * v(inject)
binjp injp 0 v = -0.5 * v(inject)
rinjn injn injn_r 1k
rinjp injp injp_r 1k
ccouple_n injn_r topn 20f
ccouple_p injp_r topp 20f

* fixture: the calibration path of the converter core. The input switches stay open during calibration
* and test, so the bench drives each bottom plate from its bit through 300 ohm in place of its switch
xbias vref vcm ibias_a ibias_b iref_a iref_b vdd 0 bias
xdacp topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10
+ botp11 botp12 botp13 botp14 botp15 botp16 botp17 botp18 botp19 botp20 botp21 0 cdac_array
xdacn topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10
+ botn11 botn12 botn13 botn14 botn15 botn16 botn17 botn18 botn19 botn20 botn21 0 cdac_array
bp0 sp0 0 v = v(bitp0) > {vdd/2} ? v(vref) : 0
bp1 sp1 0 v = v(bitp1) > {vdd/2} ? v(vref) : 0
bp2 sp2 0 v = v(bitp2) > {vdd/2} ? v(vref) : 0
bp3 sp3 0 v = v(bitp3) > {vdd/2} ? v(vref) : 0
bp4 sp4 0 v = v(bitp4) > {vdd/2} ? v(vref) : 0
bp5 sp5 0 v = v(bitp5) > {vdd/2} ? v(vref) : 0
bp6 sp6 0 v = v(bitp6) > {vdd/2} ? v(vref) : 0
bp7 sp7 0 v = v(bitp7) > {vdd/2} ? v(vref) : 0
bp8 sp8 0 v = v(bitp8) > {vdd/2} ? v(vref) : 0
bp9 sp9 0 v = v(bitp9) > {vdd/2} ? v(vref) : 0
bp10 sp10 0 v = v(bitp10) > {vdd/2} ? v(vref) : 0
bp11 sp11 0 v = v(bitp11) > {vdd/2} ? v(vref) : 0
bp12 sp12 0 v = v(bitp12) > {vdd/2} ? v(vref) : 0
bp13 sp13 0 v = v(bitp13) > {vdd/2} ? v(vref) : 0
bp14 sp14 0 v = v(bitp14) > {vdd/2} ? v(vref) : 0
bp15 sp15 0 v = v(bitp15) > {vdd/2} ? v(vref) : 0
bp16 sp16 0 v = v(bitp16) > {vdd/2} ? v(vref) : 0
bp17 sp17 0 v = v(bitp17) > {vdd/2} ? v(vref) : 0
bp18 sp18 0 v = v(bitp18) > {vdd/2} ? v(vref) : 0
bp19 sp19 0 v = v(bitp19) > {vdd/2} ? v(vref) : 0
bp20 sp20 0 v = v(bitp20) > {vdd/2} ? v(vref) : 0
bp21 sp21 0 v = v(bitp21) > {vdd/2} ? v(vref) : 0
bn0 sn0 0 v = v(bitn0) > {vdd/2} ? v(vref) : 0
bn1 sn1 0 v = v(bitn1) > {vdd/2} ? v(vref) : 0
bn2 sn2 0 v = v(bitn2) > {vdd/2} ? v(vref) : 0
bn3 sn3 0 v = v(bitn3) > {vdd/2} ? v(vref) : 0
bn4 sn4 0 v = v(bitn4) > {vdd/2} ? v(vref) : 0
bn5 sn5 0 v = v(bitn5) > {vdd/2} ? v(vref) : 0
bn6 sn6 0 v = v(bitn6) > {vdd/2} ? v(vref) : 0
bn7 sn7 0 v = v(bitn7) > {vdd/2} ? v(vref) : 0
bn8 sn8 0 v = v(bitn8) > {vdd/2} ? v(vref) : 0
bn9 sn9 0 v = v(bitn9) > {vdd/2} ? v(vref) : 0
bn10 sn10 0 v = v(bitn10) > {vdd/2} ? v(vref) : 0
bn11 sn11 0 v = v(bitn11) > {vdd/2} ? v(vref) : 0
bn12 sn12 0 v = v(bitn12) > {vdd/2} ? v(vref) : 0
bn13 sn13 0 v = v(bitn13) > {vdd/2} ? v(vref) : 0
bn14 sn14 0 v = v(bitn14) > {vdd/2} ? v(vref) : 0
bn15 sn15 0 v = v(bitn15) > {vdd/2} ? v(vref) : 0
bn16 sn16 0 v = v(bitn16) > {vdd/2} ? v(vref) : 0
bn17 sn17 0 v = v(bitn17) > {vdd/2} ? v(vref) : 0
bn18 sn18 0 v = v(bitn18) > {vdd/2} ? v(vref) : 0
bn19 sn19 0 v = v(bitn19) > {vdd/2} ? v(vref) : 0
bn20 sn20 0 v = v(bitn20) > {vdd/2} ? v(vref) : 0
bn21 sn21 0 v = v(bitn21) > {vdd/2} ? v(vref) : 0
rp0 sp0 botp0 300
rp1 sp1 botp1 300
rp2 sp2 botp2 300
rp3 sp3 botp3 300
rp4 sp4 botp4 300
rp5 sp5 botp5 300
rp6 sp6 botp6 300
rp7 sp7 botp7 300
rp8 sp8 botp8 300
rp9 sp9 botp9 300
rp10 sp10 botp10 300
rp11 sp11 botp11 300
rp12 sp12 botp12 300
rp13 sp13 botp13 300
rp14 sp14 botp14 300
rp15 sp15 botp15 300
rp16 sp16 botp16 300
rp17 sp17 botp17 300
rp18 sp18 botp18 300
rp19 sp19 botp19 300
rp20 sp20 botp20 300
rp21 sp21 botp21 300
rn0 sn0 botn0 300
rn1 sn1 botn1 300
rn2 sn2 botn2 300
rn3 sn3 botn3 300
rn4 sn4 botn4 300
rn5 sn5 botn5 300
rn6 sn6 botn6 300
rn7 sn7 botn7 300
rn8 sn8 botn8 300
rn9 sn9 botn9 300
rn10 sn10 botn10 300
rn11 sn11 botn11 300
rn12 sn12 botn12 300
rn13 sn13 botn13 300
rn14 sn14 botn14 300
rn15 sn15 botn15 300
rn16 sn16 botn16 300
rn17 sn17 botn17 300
rn18 sn18 botn18 300
rn19 sn19 botn19 300
rn20 sn20 botn20 300
rn21 sn21 botn21 300

xbtop top 0 0 vdd vdd top_on sky130_fd_sc_hd__buf_2
xitop top 0 0 vdd vdd top_off sky130_fd_sc_hd__inv_2
xtgp topp vcm top_on top_off vdd 0 tgate
xtgn topn vcm top_on top_off vdd 0 tgate

xbla latch_a 0 0 vdd vdd clk_a sky130_fd_sc_hd__clkbuf_4
xblb latch_b 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkbuf_4
xbma mod_a 0 0 vdd vdd mod_a_d sky130_fd_sc_hd__buf_1
xbla2 ln_a 0 0 vdd vdd ln_a_d sky130_fd_sc_hd__buf_1
xbmb mod_b 0 0 vdd vdd mod_b_d sky130_fd_sc_hd__buf_1
xblb2 ln_b 0 0 vdd vdd ln_b_d sky130_fd_sc_hd__buf_1
xbsa shift_a 0 0 vdd vdd shift_a_d sky130_fd_sc_hd__buf_1
xbsb shift_b 0 0 vdd vdd shift_b_d sky130_fd_sc_hd__buf_1
xbha half_a 0 0 vdd vdd half_a_d sky130_fd_sc_hd__buf_1
xbhb half_b 0 0 vdd vdd half_b_d sky130_fd_sc_hd__buf_1
xbca4 code_a4 0 0 vdd vdd ca4 sky130_fd_sc_hd__buf_1
xbca3 code_a3 0 0 vdd vdd ca3 sky130_fd_sc_hd__buf_1
xbca2 code_a2 0 0 vdd vdd ca2 sky130_fd_sc_hd__buf_1
xbca1 code_a1 0 0 vdd vdd ca1 sky130_fd_sc_hd__buf_1
xbca0 code_a0 0 0 vdd vdd ca0 sky130_fd_sc_hd__buf_1
xbcb4 code_b4 0 0 vdd vdd cb4 sky130_fd_sc_hd__buf_1
xbcb3 code_b3 0 0 vdd vdd cb3 sky130_fd_sc_hd__buf_1
xbcb2 code_b2 0 0 vdd vdd cb2 sky130_fd_sc_hd__buf_1
xbcb1 code_b1 0 0 vdd vdd cb1 sky130_fd_sc_hd__buf_1
xbcb0 code_b0 0 0 vdd vdd cb0 sky130_fd_sc_hd__buf_1

xcmp topn topp clk_a clk_b mod_a_d ln_a_d mod_b_d ln_b_d shift_a_d shift_b_d half_a_d half_b_d
+ ca4 ca3 ca2 ca1 ca0 cb4 cb3 cb2 cb1 cb0 ibias_a ibias_b iref_a iref_b
+ da_raw db_raw winb_raw done_a done_b vdd 0 cmp_pair
xbda da_raw 0 0 vdd vdd da sky130_fd_sc_hd__buf_1
xbdb db_raw 0 0 vdd vdd db sky130_fd_sc_hd__buf_1
xbwb winb_raw 0 0 vdd vdd winb sky130_fd_sc_hd__buf_1

xctrl clk rst_n cal_en test2 test1 test0 da db winb
+ latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0
+ smp top dvalid caldone dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitp9 bitp10
+ bitp11 bitp12 bitp13 bitp14 bitp15 bitp16 bitp17 bitp18 bitp19 bitp20 bitp21
+ bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 bitn8 bitn9 bitn10
+ bitn11 bitn12 bitn13 bitn14 bitn15 bitn16 bitn17 bitn18 bitn19 bitn20 bitn21 sar_ctrl_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save topn topp clk_a clk_b da_raw db_raw phase rst_n caldone ca4 ca3 ca2 ca1 ca0 cb4 cb3 cb2 cb1 cb0
tran 1n 12.45u
wrdata cal.txt v(topn) v(topp) v(clk_a) v(clk_b) v(da_raw) v(db_raw) v(phase) v(rst_n) v(caldone)
+ v(ca4) v(ca3) v(ca2) v(ca1) v(ca0) v(cb4) v(cb3) v(cb2) v(cb1) v(cb0)
rusage cputime
.endc

.end
