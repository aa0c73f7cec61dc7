* step: VOUT while VDD falls 10 % in 100 ns, holds 5 us and returns, then falls again for 40 us, mid code, ladder and CL
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p

* supply steps from the operating point: 5 us low, then 40 us low and 40 us back
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.1u {0.9*vdd} 15.1u {0.9*vdd} 15.2u {vdd}
+ 40u {vdd} 40.1u {0.9*vdd} 80u {0.9*vdd} 80.1u {vdd} 120u {vdd})

* pins through 1 kOhm: mid code, TSEL = 00
rpd pd 0 1k
vt4 t4i 0 {vdd}
rt4 t4i t4 1k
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

.nodeset v(xdut.xana.v5)=0.68 v(xdut.xana.v6)=0.68 v(xdut.xana.vx)=0.45 v(xdut.xana.xcore.vy)=0.45
+ v(xdut.xana.ve1)=0.63 v(xdut.v2)=0.8 v(xdut.xana.v1)=0.8 v(vout)=0.6
+ v(xdut.xana.vzb)=0.5 v(xdut.xana.vt)=0.57 v(xdut.xana.v8)=1.1 v(xdut.xana.v7)=0.95
+ v(xdut.xana.vza)=0.5 v(xdut.xana.vcp)={vdd-1.2}
+ v(xdut.xana.xcore.p3)={vdd-0.25} v(xdut.xana.xcore.p4)={vdd-0.25} v(xdut.xana.xcore.p5)={vdd-0.25} v(xdut.xana.xcore.p6)={vdd-0.25} v(xdut.xana.xcore.p7)={vdd-0.25} v(xdut.xana.xcore.p8)={vdd-0.25}
+ v(xdut.xana.xtmux.v2r)=0.8 v(xdut.xana.xtmux.nd)=0.84 v(xdut.xana.xtmux.nm)=0.37 v(xdut.xana.xtmux.nb)=0.37

.control
* operating point and bipolar check
op
let tmp = v(xdut.xana.v5) / v(xdut.xana.vx)
set v5_vx = $&tmp
let tmp = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
set vr1_mv = $&tmp

* steps, each followed by its settling
tran 10n 120u
meas tran vout_before find v(vout) at=10u
meas tran vout_early find v(vout) at=5u
meas tran vout_high max v(vout) from=10u to=40u
meas tran vout_low min v(vout) from=10u to=40u
meas tran vout_end find v(vout) at=40u

* figures: excursions from the value settled before the step
let step_up_mv = (vout_high - vout_before) * 1000
let step_down_mv = (vout_before - vout_low) * 1000
let step_mv = max(step_up_mv, step_down_mv)
let drift_before_uv = abs(vout_before - vout_early) * 1e6
let recovered_mv = abs(vout_end - vout_before) * 1000

* recovery: the last time VOUT lies more than 1 mV from its settled value, counted from the start
* of each step (zero if it never leaves the band); after a return to the corner's supply that
* value is the one settled before the first step, after the fall it is the mean of the last 2 us
* before the return, so a slow drift there shows as the line shift printed beside it
meas tran vout_low_set avg v(vout) from=78u to=80u
let band1 = (abs(v(vout) - vout_before) gt 1m) * (time ge 15.1u) * (time le 40u)
let band2 = (abs(v(vout) - vout_low_set) gt 1m) * (time ge 40u) * (time le 80u)
let band3 = (abs(v(vout) - vout_before) gt 1m) * (time ge 80u) * (time le 120u)
let line_mv = (vout_low_set - vout_before) * 1000
let rec_up_us = max(vecmax(band1 * time) - 15.1u, 0) * 1e6
let rec_down_us = max(vecmax(band2 * time) - 40u, 0) * 1e6
let rec_back_us = max(vecmax(band3 * time) - 80u, 0) * 1e6
let step_recovery_us = max(max(rec_up_us, rec_down_us), rec_back_us)
let v5_vx = $v5_vx
let vr1_mv = $vr1_mv

* bipolars conduct
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
print v5_vx vr1_mv bipolar_on vout_before
* the circuit's state: the bipolars conduct and VOUT lies inside 0.55 to 0.65 V at mid code;
* figures of any other operating point are not this circuit's, and are not printed
let state_ok = bipolar_on
if vout_before < 0.55
  let state_ok = 0
end
if vout_before > 0.65
  let state_ok = 0
end
print state_ok
if state_ok = 1
  print drift_before_uv step_up_mv step_down_mv step_mv recovered_mv
  print line_mv rec_up_us rec_down_us rec_back_us step_recovery_us
else
  echo "not the circuit's state: step_mv not measured"
end
.endc
.end
