* supplies, reference, clock and reset around one converter core; the deck adds the inputs and the controller

.param period = 35.714n
.param ramp = 0.1u
.param lsb = {2*vref/1024}

* supply ramps to vdd, reset released at the end of the ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
csupply vdd 0 1n

* bench reference with its decoupling
vreference reference 0 {vref}
rreference reference vref 1
creference vref 0 2n

vclock clock 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clock clk 200
vreset reset 0 pwl(0 0 {ramp} 0 {ramp+100p} {vdd})
rreset reset rst_n 200

* inputs through the source impedance of the bench
rinp ainp_source ainp 50
rinn ainn_source ainn 50

xcore vdd 0 vref ainp ainn latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a half_b
+ code_a4 code_a3 code_a2 code_a1 code_a0 code_b4 code_b3 code_b2 code_b1 code_b0 smp top
+ bitp0 bitp1 bitp2 bitp3 bitp4 bitp5 bitp6 bitp7 bitp8 bitp9 bitp10
+ bitp11 bitp12 bitp13 bitp14 bitp15 bitp16 bitp17 bitp18 bitp19 bitp20 bitp21
+ bitn0 bitn1 bitn2 bitn3 bitn4 bitn5 bitn6 bitn7 bitn8 bitn9 bitn10
+ bitn11 bitn12 bitn13 bitn14 bitn15 bitn16 bitn17 bitn18 bitn19 bitn20 bitn21
+ da db winb adc_core
