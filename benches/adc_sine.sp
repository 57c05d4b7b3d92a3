adc_sine: sixteen conversions of a near-Nyquist sine at full rate

.include $ROOT/spice/adc_core.spice
.include $ROOT/spice/cmp_pair.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_ctrl_cosim.spice
.include converter.inc
.include converter_cosim.inc

* calibration skipped to save simulation time; cmp_cal and adc_levels hold the calibrated comparators
vcal cal_en 0 0
vtest2 test2 0 0
vtest1 test1 0 0
vtest0 test0 0 0

* 7/16 of the sample rate, so that sixteen conversions fall on sixteen evenly spaced phases; -0.5 dBFS
.param frequency = {7/(16*14*period)}
.param amplitude = {vref*10**(-0.5/20)}
vinp ainp_source 0 sin({vref/2} {amplitude/2} {frequency} 0 0 10)
vinn ainn_source 0 sin({vref/2} {-amplitude/2} {frequency} 0 0 10)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 top caldone ainp ainn
tran 1n 8.45u
wrdata sine.txt v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(top) v(caldone) v(ainp) v(ainn)
rusage time
.endc

.end
