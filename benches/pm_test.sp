* pm_test: output buffer loop gain in test mode, TSEL = 01, tester on TP
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
.param s1=0 s0=1

* supply and pins through 1 kOhm, mid code
vdd vdd 0 dc {vdd}
vpd pdi 0 0
rpd pdi pd 1k
vt4 t4i 0 {vdd}
vt3 t3i 0 0
vt2 t2i 0 0
vt1 t1i 0 0
vt0 t0i 0 0
vs1 s1i 0 {vdd*s1}
vs0 s0i 0 {vdd*s0}
rt4 t4i t4 1k
rt3 t3i t3 1k
rt2 t2i t2 1k
rt1 t1i t1 1k
rt0 t0i t0 1k
rs1 s1i s1 1k
rs0 s0i s0 1k

* analog blocks and logic, wired as vetref
xana vdd 0 vdd en en_b v2 v2g x y tp s0w s1w s2w s3w s4w s0b s1b s2b s3b s4b tout toutb tvbe tvbeb rdy vr_analog
xctrl vdd 0 pd t4 t3 t2 t1 t0 s1 s0 en en_b s4w s3w s2w s1w s0w s4b s3b s2b s1b s0b tout toutb tvbe tvbeb vr_ctrl

* core loop closed
vcore v2 v2g 0

* Tian probe: x is VOUT (buffer output), y is VFB (trim string top)
vi x y dc 0 ac 1
ii 0 x dc 0 ac 0

* loads on the VOUT side: ladder and CL; tester channel on TP
rlad x 0 120k
cl x 0 {cload}
rtp tp 0 100meg
ctp tp 0 30p

.nodeset v(xana.v5)=0.68 v(xana.v6)=0.68 v(xana.vx)=0.45 v(xana.xcore.vy)=0.45
+ v(xana.ve1)=0.63 v(v2)=0.8 v(xana.v1)=0.8 v(x)=0.6 v(y)=0.6
+ v(xana.vzb)=0.5 v(xana.vt)=0.57 v(xana.v8)=1.1 v(xana.v7)=0.95
+ v(xana.vza)=0.5 v(xana.vcp)={vdd-1.2}
+ v(xana.xcore.p3)={vdd-0.25} v(xana.xcore.p4)={vdd-0.25} v(xana.xcore.p5)={vdd-0.25} v(xana.xcore.p6)={vdd-0.25} v(xana.xcore.p7)={vdd-0.25} v(xana.xcore.p8)={vdd-0.25}
+ v(xana.xtmux.v2r)=0.8 v(xana.xtmux.nd)=0.84 v(xana.xtmux.nm)=0.37 v(xana.xtmux.nb)=0.37
* the trim string at mid code (segments 0 to 3 shorted at VOUT, segment 4 from VOUT down to VT):
* without these the point at ff_hot with 10 pF landed on the resistors' false solution (VOUT 7.7 V)
+ v(tp)=0.6 v(xana.xtrim.t1)=0.6 v(xana.xtrim.t2)=0.6 v(xana.xtrim.t3)=0.6 v(xana.xtrim.t4)=0.6
+ v(xana.xtrim.u1_1)=0.6 v(xana.xtrim.u2_1)=0.6 v(xana.xtrim.u2_2)=0.6 v(xana.xtrim.u2_3)=0.6
+ v(xana.xtrim.u3_1)=0.6 v(xana.xtrim.u3_2)=0.6 v(xana.xtrim.u3_3)=0.6 v(xana.xtrim.u3_4)=0.6 v(xana.xtrim.u3_5)=0.6 v(xana.xtrim.u3_6)=0.6 v(xana.xtrim.u3_7)=0.6
+ v(xana.xtrim.u4_1)=0.59813 v(xana.xtrim.u4_2)=0.59625 v(xana.xtrim.u4_3)=0.59437 v(xana.xtrim.u4_4)=0.59250 v(xana.xtrim.u4_5)=0.59062 v(xana.xtrim.u4_6)=0.58875 v(xana.xtrim.u4_7)=0.58687 v(xana.xtrim.u4_8)=0.58500
+ v(xana.xtrim.u4_9)=0.58313 v(xana.xtrim.u4_10)=0.58125 v(xana.xtrim.u4_11)=0.57937 v(xana.xtrim.u4_12)=0.57750 v(xana.xtrim.u4_13)=0.57562 v(xana.xtrim.u4_14)=0.57375 v(xana.xtrim.u4_15)=0.57188

.control
* operating point and bipolar check
op
let tmp = v(xana.v5) / v(xana.vx)
set v5_vx_op = $&tmp
let tmp = (v(xana.v6) - v(xana.ve1)) * 1000
set vr1_op = $&tmp
let tmp = v(x)
set vout_op = $&tmp
let tmp = v(tp) - v(x)
set tp_op = $&tmp

* run 1: voltage injection
ac dec 40 1 100meg
let vx = v(x)
let ix = i(vi)
set first = $curplot

* run 2: current injection
alter vi ac = 0
alter ii ac = 1
ac dec 40 1 100meg
let loop = -1/(1 - 1/(2*({$first}.ix*v(x) - {$first}.vx*i(vi)) + {$first}.vx + i(vi)))
let mag = abs(loop)
let phase_deg = cph(loop) * 180 / pi
let count = length(mag)
let mag_last = mag[count-1]

* figures
let v5_vx = $v5_vx_op
let vr1_mv = $vr1_op
let vout_v = $vout_op
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
print v5_vx vr1_mv bipolar_on vout_v

* test mode on: TP follows VOUT
let tp_err_mv = abs($tp_op) * 1000
let test_mode_on = 0
if tp_err_mv < 1
  let test_mode_on = 1
end
print tp_err_mv test_mode_on
let dc_gain_db = db(mag[0])
print dc_gain_db

* the circuit's state: the bipolars conduct and VOUT lies inside 0.55 to 0.65 V at mid code and TP follows VOUT;
* the loop of any other operating point is not this circuit's, and its margin is not printed
let state_ok = bipolar_on * test_mode_on
if vout_v < 0.55
  let state_ok = 0
end
if vout_v > 0.65
  let state_ok = 0
end
print state_ok

* Measure the crossing only when one exists, since a failed measure keeps an old value.
let crossings = 0
let index = 1
while index < count
  if mag[index] < 1
    if mag[index-1] >= 1
      let crossings = crossings + 1
    end
  end
  let index = index + 1
end
print crossings
let measurable = crossings * state_ok
if measurable > 0
  meas ac ugf_hz when mag=1 fall=1
  meas ac phase_ugf find phase_deg when mag=1 fall=1
  let ugf_khz = ugf_hz / 1000
  let pm_deg = 180 + phase_ugf
  print ugf_khz pm_deg
else
  echo "no unity-gain crossing, or not the circuit's state: pm_deg not measured"
end
.endc
.end
