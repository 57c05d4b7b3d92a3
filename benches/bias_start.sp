bias start-up from a supply ramp
.csparam ramp_time={ramp_us*1e-6}
.param ramp={ramp_us*1e-6}

* supply ramp, reference ramped with it on one copy and present from the start on the other
vdd vdd_source 0 pwl(0 0 {ramp} {vdd})
rdd vdd_source vdd 1
vref_ramp ref_ramp_source 0 pwl(0 0 {ramp} {vref})
rref_ramp ref_ramp_source ref_ramp 10
vref_fixed ref_fixed_source 0 {vref}
rref_fixed ref_fixed_source ref_fixed 10

xramp ref_ramp vcm_ramp ia_ramp ib_ramp ra_ramp rb_ramp vdd 0 bias
xfixed ref_fixed vcm_fixed ia_fixed ib_fixed ra_fixed rb_fixed vdd 0 bias

* preamplifier tails: diode plus the mirror gates of both modes
.subckt tail_load in
vsense in diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgates 0 diode 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
* wire estimate
cw_tail diode 0 50f
.ends

* trim dac units: diode plus about forty unit gates
.subckt trim_load in
vsense in diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgates 0 diode 0 0 sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40 m=40
* wire estimate
cw_trim diode 0 50f
.ends

* top plates held at vcm through closed switches, as in reset
.subckt plate_load vcm en vdd
xswitch vcm top en 0 vdd 0 tgate
xarray top 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1024 m=1024
* wire estimate
cw_top top 0 0.8p
.ends

ren vdd en 1k
xla_ramp ia_ramp tail_load
xlb_ramp ib_ramp tail_load
xra_ramp ra_ramp trim_load
xrb_ramp rb_ramp trim_load
xpp_ramp vcm_ramp en vdd plate_load
xpn_ramp vcm_ramp en vdd plate_load
xla_fixed ia_fixed tail_load
xlb_fixed ib_fixed tail_load
xra_fixed ra_fixed trim_load
xrb_fixed rb_fixed trim_load
xpp_fixed vcm_fixed en vdd plate_load
xpn_fixed vcm_fixed en vdd plate_load

* the release edge of the start-up assist leaves trapezoidal ringing on the load currents for microseconds
.options method=gear

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
let stop = ramp_time + 3e-6
let step = ramp_time/200
if step > 5e-9
  let step = 5e-9
end
save vdd ref_fixed vcm_ramp vcm_fixed xramp.assist_n xfixed.assist_n vdd#branch vref_fixed#branch
+ v.xla_ramp.vsense#branch v.xlb_ramp.vsense#branch v.xra_ramp.vsense#branch v.xrb_ramp.vsense#branch
+ v.xla_fixed.vsense#branch v.xlb_fixed.vsense#branch v.xra_fixed.vsense#branch v.xrb_fixed.vsense#branch
tran $&step $&stop 0 $&step
wrdata bias_start.dat v(vdd) i(vdd) i(vref_fixed) v(ref_fixed) v(xramp.assist_n) v(xfixed.assist_n)
+ i(v.xla_ramp.vsense) i(v.xlb_ramp.vsense) i(v.xra_ramp.vsense) i(v.xrb_ramp.vsense) v(vcm_ramp)
+ i(v.xla_fixed.vsense) i(v.xlb_fixed.vsense) i(v.xra_fixed.vsense) i(v.xrb_fixed.vsense) v(vcm_fixed)
rusage time
.endc
.end
