top-plate switch resistance and leakage
.param vcm={0.75*vref}
.csparam vcm_level={0.75*vref}

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
venb enb_src 0 0
ren en_src en 1k
renb enb_src enb 1k
vdis dis_src 0 0
vdisb disb_src 0 {vdd}
rdis dis_src dis 1k
rdisb disb_src disb 1k

* closed, swept around the common level
va a 0 {vcm}
vb b 0 {vcm}
xon a b en enb vdd 0 tgate

* open, plate at either end of its swing
vhi hi 0 {vcm+0.55}
vlo lo 0 {vcm-0.55}
xhi a hi dis disb vdd 0 tgate
xlo a lo dis disb vdd 0 tgate

.control
set num_threads=1
let lo = vcm_level - 0.005
let hi = vcm_level + 0.005
dc vb $&lo $&hi 0.01
let g = (i(vb)[1] - i(vb)[0])/0.01
let r_top_kohm = -1e-3/g
let leak_na = 1e9*max(abs(i(vhi)[0]), abs(i(vlo)[0]))
if r_top_kohm > 0
  print r_top_kohm
else
  echo "tgate_r: closed switch gave no conductance"
end
print leak_na
rusage time
.endc
.end
