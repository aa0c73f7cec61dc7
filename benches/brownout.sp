* brownout: VOUT through supply dips and a slow supply ramp (design review B-10)
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=100p
* run switches: dip depth (V) and a slow ramp instead of the dips
.param vdip=0.9 slow=0
.param tdip=150u

* supply: with slow = 0, a 10 us ramp, then at tdip a fall in 1 us to vdip, 10 us there, and a
* rise in 1 us; with slow = 1, a ramp of 1 ms from 0 and nothing else
vdd vdd 0 dc 0 pwl(0 0 {10u + 990u*slow} {vdd} {tdip + 1m*slow} {vdd}
+ {tdip + 1u + 1m*slow} {vdip + (vdd - vdip)*slow} {tdip + 11u + 1m*slow} {vdip + (vdd - vdip)*slow}
+ {tdip + 12u + 1m*slow} {vdd})

* pins through 1 kOhm: mid code, TSEL = 00, PD low throughout
rpd pd 0 1k
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rs1 s1 0 1k
rs0 s0 0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 s1 s0 vout tp vetref

* loads: monitors' ladder and CL, tester channel on TP
rlad vout 0 120k
cl vout 0 {cload}
rtp tp 0 100meg
ctp tp 0 30p

.control
* Settling is the last time |VOUT - final| exceeds 1 % of final, counted from the supply's return
* to its value (dips) or from the end of the ramp (slow ramp). Every run ends in the working state
* or its figures count the whole window.

* dip to 0.9 V: the core and the buffer lose headroom, the logic keeps its state
tran 20n 400u uic
meas tran vf_a find v(vout) at=400u
meas tran vmax_a max v(vout) from=162u to=400u
meas tran v5_a find v(xdut.xana.v5) at=400u
meas tran vx_a find v(xdut.xana.vx) at=400u
let outside = abs(v(vout) - vf_a) gt 0.01 * vf_a
let dip_settle_us = vecmax(time * outside) * 1e6 - 162
let dip_peak_pct = (vmax_a - vf_a) / vf_a * 100
set dip_settle_us = $&dip_settle_us
set dip_peak_pct = $&dip_peak_pct
set vf_a = $&vf_a
let tmp = v5_a / vx_a
set ratio_a = $&tmp

* dip to 0.3 V: everything off, a restart from a partly discharged state
alterparam vdip=0.3
reset
tran 20n 400u uic
meas tran vf_b find v(vout) at=400u
meas tran vmax_b max v(vout) from=162u to=400u
meas tran v5_b find v(xdut.xana.v5) at=400u
meas tran vx_b find v(xdut.xana.vx) at=400u
let outside = abs(v(vout) - vf_b) gt 0.01 * vf_b
let deep_settle_us = vecmax(time * outside) * 1e6 - 162
let deep_peak_pct = (vmax_b - vf_b) / vf_b * 100
set deep_settle_us = $&deep_settle_us
set deep_peak_pct = $&deep_peak_pct
set vf_b = $&vf_b
let tmp = v5_b / vx_b
set ratio_b = $&tmp

* slow ramp: 1 ms from 0 to the corner's supply
alterparam slow=1
reset
tran 50n 1.3m uic
meas tran vf_c find v(vout) at=1.3m
meas tran vmax_c max v(vout) from=1m to=1.3m
meas tran v5_c find v(xdut.xana.v5) at=1.3m
meas tran vx_c find v(xdut.xana.vx) at=1.3m
let outside = abs(v(vout) - vf_c) gt 0.01 * vf_c
* 0 when VOUT is already within 1 % as the ramp ends
let ramp_settle_us = max(vecmax(time * outside) * 1e6 - 1000, 0)
let ramp_peak_pct = (vmax_c - vf_c) / vf_c * 100
let ratio_c = v5_c / vx_c

* figures
let dip_settle_us = $dip_settle_us
let dip_peak_pct = $dip_peak_pct
let deep_settle_us = $deep_settle_us
let deep_peak_pct = $deep_peak_pct
let vf_a = $vf_a
let vf_b = $vf_b
let ratio_a = $ratio_a
let ratio_b = $ratio_b

* working state at the end of each run: VOUT inside 0.55 to 0.65 V and the bipolars conducting
let final_ok = 1
if vf_a < 0.55
  let final_ok = 0
end
if vf_a > 0.65
  let final_ok = 0
end
if vf_b < 0.55
  let final_ok = 0
end
if vf_b > 0.65
  let final_ok = 0
end
if vf_c < 0.55
  let final_ok = 0
end
if vf_c > 0.65
  let final_ok = 0
end
if max(max(ratio_a, ratio_b), ratio_c) > 1.46
  let final_ok = 0
end
if final_ok = 0
  let dip_settle_us = 238
  let deep_settle_us = 238
  let ramp_settle_us = 300
end
print vf_a vf_b vf_c ratio_a ratio_b ratio_c final_ok
print dip_settle_us dip_peak_pct deep_settle_us deep_peak_pct ramp_settle_us ramp_peak_pct
let brownout_settle_us = max(max(dip_settle_us, deep_settle_us), ramp_settle_us)
let brownout_peak_pct = max(max(dip_peak_pct, deep_peak_pct), ramp_peak_pct)
print brownout_settle_us brownout_peak_pct
.endc
.end
