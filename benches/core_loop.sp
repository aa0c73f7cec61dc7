* core_loop: self-biased core loop gain by Tian's probe at V2 / V2G, and the split top against vetref
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p

* supply and pins through 1 kOhm, mid code, test mode off
vdd vdd 0 dc {vdd}
vpd pdi 0 0
rpd pdi pd 1k
vt4 t4i 0 {vdd}
vt3 t3i 0 0
vt2 t2i 0 0
vt1 t1i 0 0
vt0 t0i 0 0
vs1 s1i 0 0
vs0 s0i 0 0
rt4 t4i t4 1k
rt3 t3i t3 1k
rt2 t2i t2 1k
rt1 t1i t1 1k
rt0 t0i t0 1k
rs1 s1i s1 1k
rs0 s0i s0 1k

* analog blocks and logic, wired as vetref
xana vdd 0 vdd en en_b x y vout vfb tp s0w s1w s2w s3w s4w s0b s1b s2b s3b s4b tout toutb tvbe tvbeb rdy vr_analog
xctrl vdd 0 pd t4 t3 t2 t1 t0 s1 s0 en en_b s4w s3w s2w s1w s0w s4b s3b s2b s1b s0b tout toutb tvbe tvbeb vr_ctrl

* buffer loop closed
vbuf vout vfb 0

* Tian probe: x is V2 (the cell's output), y is V2G (the PMOS gate line)
vi x y dc 0 ac 1
ii 0 x dc 0 ac 0

* loads
rlad vout 0 120k
cl vout 0 {cload}
rtp tp 0 100meg
ctp tp 0 30p

* whole IP for the split-top check, same pins, own loads
xdut vdd 0 pd t4 t3 t2 t1 t0 s1 s0 vref tpref vetref
rladref vref 0 120k
clref vref 0 {cload}
rtpref tpref 0 100meg
ctpref tpref 0 30p

.nodeset v(xana.v5)=0.68 v(xana.v6)=0.68 v(xana.vx)=0.45 v(xana.xcore.vy)=0.45
+ v(xana.ve1)=0.63 v(x)=0.8 v(y)=0.8 v(xana.v1)=0.8 v(vout)=0.6
+ v(xana.vzb)=0.5 v(xana.vt)=0.57 v(xana.v8)=1.1 v(xana.v7)=0.95
+ v(xana.vza)=0.5 v(xana.vcp)={vdd-1.2}
+ v(xana.xcore.p3)={vdd-0.25} v(xana.xcore.p4)={vdd-0.25} v(xana.xcore.p5)={vdd-0.25} v(xana.xcore.p6)={vdd-0.25} v(xana.xcore.p7)={vdd-0.25} v(xana.xcore.p8)={vdd-0.25}
+ v(xana.xtmux.v2r)=0.8 v(xana.xtmux.nd)=0.84 v(xana.xtmux.nm)=0.37 v(xana.xtmux.nb)=0.37
+ v(xdut.xana.v5)=0.68 v(xdut.xana.v6)=0.68 v(xdut.xana.vx)=0.45 v(xdut.xana.xcore.vy)=0.45
+ v(xdut.xana.ve1)=0.63 v(xdut.v2)=0.8 v(xdut.xana.v1)=0.8 v(vref)=0.6
+ v(xdut.xana.vzb)=0.5 v(xdut.xana.vt)=0.57 v(xdut.xana.v8)=1.1 v(xdut.xana.v7)=0.95
+ v(xdut.xana.vza)=0.5 v(xdut.xana.vcp)={vdd-1.2}
+ v(xdut.xana.xcore.p3)={vdd-0.25} v(xdut.xana.xcore.p4)={vdd-0.25} v(xdut.xana.xcore.p5)={vdd-0.25} v(xdut.xana.xcore.p6)={vdd-0.25} v(xdut.xana.xcore.p7)={vdd-0.25} v(xdut.xana.xcore.p8)={vdd-0.25}
+ v(xdut.xana.xtmux.v2r)=0.8 v(xdut.xana.xtmux.nd)=0.84 v(xdut.xana.xtmux.nm)=0.37 v(xdut.xana.xtmux.nb)=0.37

.control
* operating point, bipolar check in both copies
op
let tmp = v(xana.v5) / v(xana.vx)
set v5_vx_op = $&tmp
let tmp = (v(xana.v6) - v(xana.ve1)) * 1000
set vr1_op = $&tmp
let tmp = v(xdut.xana.v5) / v(xdut.xana.vx)
set v5_vx_ref_op = $&tmp
let tmp = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
set vr1_ref_op = $&tmp
let tmp = abs(v(vout) - v(vref)) * 1e6
set delta_op = $&tmp
let tmp = v(vout)
set vout_op = $&tmp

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

* figures
let v5_vx = $v5_vx_op
let vr1_mv = $vr1_op
let v5_vx_ref = $v5_vx_ref_op
let vr1_ref_mv = $vr1_ref_op
let vout_v = $vout_op
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    if v5_vx_ref < 1.46
      if vr1_ref_mv > 30
        let bipolar_on = 1
      end
    end
  end
end
print v5_vx vr1_mv v5_vx_ref vr1_ref_mv bipolar_on vout_v
let dc_gain_db = db(mag[0])
let dc_phase_deg = phase_deg[0]
print dc_gain_db dc_phase_deg

* the circuit's state: the bipolars conduct and VOUT lies inside 0.55 to 0.65 V at mid code;
* the loop of any other operating point is not this circuit's, and its margin is not printed
let state_ok = bipolar_on
if vout_v < 0.55
  let state_ok = 0
end
if vout_v > 0.65
  let state_ok = 0
end
print state_ok
if state_ok = 1
  let dr6_delta_uv = $delta_op
  print dr6_delta_uv
else
  echo "not the circuit's state: dr6_delta_uv not measured"
end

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
