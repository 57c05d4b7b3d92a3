
.include bottom_switches.spice

.subckt adc_core VDD VSS VREF AINP AINN latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 smp top
+ bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitp9 bitp10
+ bitp11 bitp12 bitp13 bitp14 bitp15 bitp16 bitp17 bitp18 bitp19 bitp20 bitp21
+ bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 bitn8 bitn9 bitn10
+ bitn11 bitn12 bitn13 bitn14 bitn15 bitn16 bitn17 bitn18 bitn19 bitn20 bitn21
+ da db winb

* bias and common mode
xbias VREF vcm ibias_a ibias_b iref_a iref_b VDD VSS bias

* capacitor arrays
xdacp topp botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10
+ botp11 botp12 botp13 botp14 botp15 botp16 botp17 botp18 botp19 botp20 botp21 VSS cdac_array
xdacn topn botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10
+ botn11 botn12 botn13 botn14 botn15 botn16 botn17 botn18 botn19 botn20 botn21 VSS cdac_array

* sampling drive, one buffer a side into its smp_driver
xbsmpp smp VSS VSS VDD VDD smpp sky130_fd_sc_hd__buf_4
xbsmpn smp VSS VSS VDD VDD smpn sky130_fd_sc_hd__buf_4

* bit drivers, p side
xbp0 bitp0 VSS VSS VDD VDD dp0 sky130_fd_sc_hd__buf_2
xbp1 bitp1 VSS VSS VDD VDD dp1 sky130_fd_sc_hd__buf_2
xbp2 bitp2 VSS VSS VDD VDD dp2 sky130_fd_sc_hd__buf_2
xbp3 bitp3 VSS VSS VDD VDD dp3 sky130_fd_sc_hd__buf_2
xbp4 bitp4 VSS VSS VDD VDD dp4 sky130_fd_sc_hd__buf_2
xbp5 bitp5 VSS VSS VDD VDD dp5 sky130_fd_sc_hd__buf_2
xbp6 bitp6 VSS VSS VDD VDD dp6 sky130_fd_sc_hd__buf_2
xbp7 bitp7 VSS VSS VDD VDD dp7 sky130_fd_sc_hd__buf_2
xbp8 bitp8 VSS VSS VDD VDD dp8 sky130_fd_sc_hd__buf_2
xbp9 bitp9 VSS VSS VDD VDD dp9 sky130_fd_sc_hd__buf_2
xbp10 bitp10 VSS VSS VDD VDD dp10 sky130_fd_sc_hd__buf_2
xbp11 bitp11 VSS VSS VDD VDD dp11 sky130_fd_sc_hd__buf_2
xbp12 bitp12 VSS VSS VDD VDD dp12 sky130_fd_sc_hd__buf_2
xbp13 bitp13 VSS VSS VDD VDD dp13 sky130_fd_sc_hd__buf_2
xbp14 bitp14 VSS VSS VDD VDD dp14 sky130_fd_sc_hd__buf_2
xbp15 bitp15 VSS VSS VDD VDD dp15 sky130_fd_sc_hd__buf_2
xbp16 bitp16 VSS VSS VDD VDD dp16 sky130_fd_sc_hd__buf_2
xbp17 bitp17 VSS VSS VDD VDD dp17 sky130_fd_sc_hd__buf_2
xbp18 bitp18 VSS VSS VDD VDD dp18 sky130_fd_sc_hd__buf_2
xbp19 bitp19 VSS VSS VDD VDD dp19 sky130_fd_sc_hd__buf_2
xbp20 bitp20 VSS VSS VDD VDD dp20 sky130_fd_sc_hd__buf_2
xbp21 bitp21 VSS VSS VDD VDD dp21 sky130_fd_sc_hd__buf_2

* bit drivers, n side
xbn0 bitn0 VSS VSS VDD VDD dn0 sky130_fd_sc_hd__buf_2
xbn1 bitn1 VSS VSS VDD VDD dn1 sky130_fd_sc_hd__buf_2
xbn2 bitn2 VSS VSS VDD VDD dn2 sky130_fd_sc_hd__buf_2
xbn3 bitn3 VSS VSS VDD VDD dn3 sky130_fd_sc_hd__buf_2
xbn4 bitn4 VSS VSS VDD VDD dn4 sky130_fd_sc_hd__buf_2
xbn5 bitn5 VSS VSS VDD VDD dn5 sky130_fd_sc_hd__buf_2
xbn6 bitn6 VSS VSS VDD VDD dn6 sky130_fd_sc_hd__buf_2
xbn7 bitn7 VSS VSS VDD VDD dn7 sky130_fd_sc_hd__buf_2
xbn8 bitn8 VSS VSS VDD VDD dn8 sky130_fd_sc_hd__buf_2
xbn9 bitn9 VSS VSS VDD VDD dn9 sky130_fd_sc_hd__buf_2
xbn10 bitn10 VSS VSS VDD VDD dn10 sky130_fd_sc_hd__buf_2
xbn11 bitn11 VSS VSS VDD VDD dn11 sky130_fd_sc_hd__buf_2
xbn12 bitn12 VSS VSS VDD VDD dn12 sky130_fd_sc_hd__buf_2
xbn13 bitn13 VSS VSS VDD VDD dn13 sky130_fd_sc_hd__buf_2
xbn14 bitn14 VSS VSS VDD VDD dn14 sky130_fd_sc_hd__buf_2
xbn15 bitn15 VSS VSS VDD VDD dn15 sky130_fd_sc_hd__buf_2
xbn16 bitn16 VSS VSS VDD VDD dn16 sky130_fd_sc_hd__buf_2
xbn17 bitn17 VSS VSS VDD VDD dn17 sky130_fd_sc_hd__buf_2
xbn18 bitn18 VSS VSS VDD VDD dn18 sky130_fd_sc_hd__buf_2
xbn19 bitn19 VSS VSS VDD VDD dn19 sky130_fd_sc_hd__buf_2
xbn20 bitn20 VSS VSS VDD VDD dn20 sky130_fd_sc_hd__buf_2
xbn21 bitn21 VSS VSS VDD VDD dn21 sky130_fd_sc_hd__buf_2

* bottom-plate switches, p side, and their sampling driver
xdrvp smpp tnp tpp refenp refenbp VDD VSS smp_driver
xswp AINP botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 botp12 botp13 botp14
+ botp15 botp16 botp17 botp18 botp19 botp20 botp21 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13
+ dp14 dp15 dp16 dp17 dp18 dp19 dp20 dp21 tnp tpp refenp refenbp VREF VDD VSS bottom_switches

* bottom-plate switches, n side, and their sampling driver
xdrvn smpn tnn tpn refenn refenbn VDD VSS smp_driver
xswn AINN botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 botn12 botn13 botn14
+ botn15 botn16 botn17 botn18 botn19 botn20 botn21 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13
+ dn14 dn15 dn16 dn17 dn18 dn19 dn20 dn21 tnn tpn refenn refenbn VREF VDD VSS bottom_switches

* top-plate switches to vcm
xbtop top VSS VSS VDD VDD top_on sky130_fd_sc_hd__buf_2
xitop top VSS VSS VDD VDD top_off sky130_fd_sc_hd__inv_2
xtgp topp vcm top_on top_off VDD VSS tgate
xtgn topn vcm top_on top_off VDD VSS tgate

* comparator controls
xbla latch_a VSS VSS VDD VDD clk_a sky130_fd_sc_hd__clkbuf_4
xblb latch_b VSS VSS VDD VDD clk_b sky130_fd_sc_hd__clkbuf_4
xbma mod_a VSS VSS VDD VDD mod_a_d sky130_fd_sc_hd__buf_1
xbla2 ln_a VSS VSS VDD VDD ln_a_d sky130_fd_sc_hd__buf_1
xbmb mod_b VSS VSS VDD VDD mod_b_d sky130_fd_sc_hd__buf_1
xblb2 ln_b VSS VSS VDD VDD ln_b_d sky130_fd_sc_hd__buf_1
xbsa shift_a VSS VSS VDD VDD shift_a_d sky130_fd_sc_hd__buf_1
xbsb shift_b VSS VSS VDD VDD shift_b_d sky130_fd_sc_hd__buf_1
xbha half_a VSS VSS VDD VDD half_a_d sky130_fd_sc_hd__buf_1
xbhb half_b VSS VSS VDD VDD half_b_d sky130_fd_sc_hd__buf_1
xbca4 code_a4 VSS VSS VDD VDD ca4 sky130_fd_sc_hd__buf_1
xbca3 code_a3 VSS VSS VDD VDD ca3 sky130_fd_sc_hd__buf_1
xbca2 code_a2 VSS VSS VDD VDD ca2 sky130_fd_sc_hd__buf_1
xbca1 code_a1 VSS VSS VDD VDD ca1 sky130_fd_sc_hd__buf_1
xbca0 code_a0 VSS VSS VDD VDD ca0 sky130_fd_sc_hd__buf_1
xbcb4 code_b4 VSS VSS VDD VDD cb4 sky130_fd_sc_hd__buf_1
xbcb3 code_b3 VSS VSS VDD VDD cb3 sky130_fd_sc_hd__buf_1
xbcb2 code_b2 VSS VSS VDD VDD cb2 sky130_fd_sc_hd__buf_1
xbcb1 code_b1 VSS VSS VDD VDD cb1 sky130_fd_sc_hd__buf_1
xbcb0 code_b0 VSS VSS VDD VDD cb0 sky130_fd_sc_hd__buf_1

* comparator pair, inp on the n-side plate so that a 1 means the input is above the dac
xcmp topn topp clk_a clk_b mod_a_d ln_a_d mod_b_d ln_b_d shift_a_d shift_b_d half_a_d half_b_d
+ ca4 ca3 ca2 ca1 ca0 cb4 cb3 cb2 cb1 cb0 ibias_a ibias_b iref_a iref_b
+ da_raw db_raw winb_raw done_a done_b VDD VSS cmp_pair

* decision outputs to the controller
xbda da_raw VSS VSS VDD VDD da sky130_fd_sc_hd__buf_1
xbdb db_raw VSS VSS VDD VDD db sky130_fd_sc_hd__buf_1
xbwb winb_raw VSS VSS VDD VDD winb sky130_fd_sc_hd__buf_1

.ends adc_core
