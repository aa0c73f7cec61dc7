* pm_test: output buffer loop gain in test mode, TSEL = 01, tester on TP
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
.param s1=0 s0=1

* supply ramp and pins through 1 kOhm, mid code
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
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

* The operating point starts from the supply ramp's settled solution: each node's value at the
* ramp's end is set below as its nodeset. From fixed guesses the point at fs, 0 C, 1.62 V was not
* the circuit's state (no margin printed), and at ff_hot with 10 pF Newton had landed on the
* resistors' false solution (VOUT 7.7 V). The ramp uses uic and reads no nodesets.
.param ns_x=0 ns_y=0 ns_v2=0 ns_rdy=0 ns_tp=0 ns_v1=0 ns_v5=0 ns_v6=0
+ ns_ve1=0 ns_vx=0 ns_vt=0 ns_vzb=0 ns_vza=0 ns_v7=0 ns_v8=0 ns_vcp=0
+ ns_vy=0 ns_v3=0 ns_v4=0 ns_p3=0 ns_p4=0 ns_p5=0 ns_p6=0 ns_p7=0
+ ns_p8=0 ns_m7=0 ns_m8=0 ns_v2r=0 ns_nd=0 ns_nm=0 ns_nb=0 ns_v5r=0
+ ns_vxr=0 ns_d5=0 ns_dx=0 ns_pr5=0 ns_prx=0 ns_t1=0 ns_t2=0 ns_t3=0
+ ns_t4=0 ns_u1_1=0 ns_u2_1=0 ns_u2_2=0 ns_u2_3=0 ns_u3_1=0 ns_u3_2=0 ns_u3_3=0
+ ns_u3_4=0 ns_u3_5=0 ns_u3_6=0 ns_u3_7=0 ns_u4_1=0 ns_u4_2=0 ns_u4_3=0 ns_u4_4=0
+ ns_u4_5=0 ns_u4_6=0 ns_u4_7=0 ns_u4_8=0 ns_u4_9=0 ns_u4_10=0 ns_u4_11=0 ns_u4_12=0
+ ns_u4_13=0 ns_u4_14=0 ns_u4_15=0 ns_s_dl=0 ns_s_dlb=0 ns_s_sug=0 ns_s_ok=0 ns_s_inw=0
+ ns_s_hi=0 ns_s_td=0 ns_s_da=0 ns_s_ha=0 ns_s_enbl=0
.nodeset v(x)={ns_x} v(y)={ns_y} v(v2)={ns_v2} v(rdy)={ns_rdy}
+ v(tp)={ns_tp} v(xana.v1)={ns_v1} v(xana.v5)={ns_v5} v(xana.v6)={ns_v6}
+ v(xana.ve1)={ns_ve1} v(xana.vx)={ns_vx} v(xana.vt)={ns_vt} v(xana.vzb)={ns_vzb}
+ v(xana.vza)={ns_vza} v(xana.v7)={ns_v7} v(xana.v8)={ns_v8} v(xana.vcp)={ns_vcp}
+ v(xana.xcore.vy)={ns_vy} v(xana.xcore.v3)={ns_v3} v(xana.xcore.v4)={ns_v4} v(xana.xcore.p3)={ns_p3}
+ v(xana.xcore.p4)={ns_p4} v(xana.xcore.p5)={ns_p5} v(xana.xcore.p6)={ns_p6} v(xana.xcore.p7)={ns_p7}
+ v(xana.xcore.p8)={ns_p8} v(xana.xbuf.m7)={ns_m7} v(xana.xbuf.m8)={ns_m8} v(xana.xtmux.v2r)={ns_v2r}
+ v(xana.xtmux.nd)={ns_nd} v(xana.xtmux.nm)={ns_nm} v(xana.xtmux.nb)={ns_nb} v(xana.xtmux.v5r)={ns_v5r}
+ v(xana.xtmux.vxr)={ns_vxr} v(xana.xtmux.d5)={ns_d5} v(xana.xtmux.dx)={ns_dx} v(xana.xtmux.pr5)={ns_pr5}
+ v(xana.xtmux.prx)={ns_prx} v(xana.xtrim.t1)={ns_t1} v(xana.xtrim.t2)={ns_t2} v(xana.xtrim.t3)={ns_t3}
+ v(xana.xtrim.t4)={ns_t4} v(xana.xtrim.u1_1)={ns_u1_1} v(xana.xtrim.u2_1)={ns_u2_1} v(xana.xtrim.u2_2)={ns_u2_2}
+ v(xana.xtrim.u2_3)={ns_u2_3} v(xana.xtrim.u3_1)={ns_u3_1} v(xana.xtrim.u3_2)={ns_u3_2} v(xana.xtrim.u3_3)={ns_u3_3}
+ v(xana.xtrim.u3_4)={ns_u3_4} v(xana.xtrim.u3_5)={ns_u3_5} v(xana.xtrim.u3_6)={ns_u3_6} v(xana.xtrim.u3_7)={ns_u3_7}
+ v(xana.xtrim.u4_1)={ns_u4_1} v(xana.xtrim.u4_2)={ns_u4_2} v(xana.xtrim.u4_3)={ns_u4_3} v(xana.xtrim.u4_4)={ns_u4_4}
+ v(xana.xtrim.u4_5)={ns_u4_5} v(xana.xtrim.u4_6)={ns_u4_6} v(xana.xtrim.u4_7)={ns_u4_7} v(xana.xtrim.u4_8)={ns_u4_8}
+ v(xana.xtrim.u4_9)={ns_u4_9} v(xana.xtrim.u4_10)={ns_u4_10} v(xana.xtrim.u4_11)={ns_u4_11} v(xana.xtrim.u4_12)={ns_u4_12}
+ v(xana.xtrim.u4_13)={ns_u4_13} v(xana.xtrim.u4_14)={ns_u4_14} v(xana.xtrim.u4_15)={ns_u4_15} v(xana.xstart.dl)={ns_s_dl}
+ v(xana.xstart.dlb)={ns_s_dlb} v(xana.xstart.sug)={ns_s_sug} v(xana.xstart.ok)={ns_s_ok} v(xana.xstart.inw)={ns_s_inw}
+ v(xana.xstart.hi)={ns_s_hi} v(xana.xstart.td)={ns_s_td} v(xana.xstart.da)={ns_s_da} v(xana.xstart.ha)={ns_s_ha}
+ v(xana.xstart.enbl)={ns_s_enbl}

.control
* the supply ramp, mid code, TSEL = 01 from t = 0; its settled solution, kept as nodesets
* uic: the ramp starts from the unpowered circuit, as the supply does at t = 0
tran 20n 80u uic
let tmp = v(x)[length(time) - 1]
set tmp = $&tmp
alterparam ns_x=$tmp
let tmp = v(y)[length(time) - 1]
set tmp = $&tmp
alterparam ns_y=$tmp
let tmp = v(v2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v2=$tmp
let tmp = v(rdy)[length(time) - 1]
set tmp = $&tmp
alterparam ns_rdy=$tmp
let tmp = v(tp)[length(time) - 1]
set tmp = $&tmp
alterparam ns_tp=$tmp
let tmp = v(xana.v1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v1=$tmp
let tmp = v(xana.v5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v5=$tmp
let tmp = v(xana.v6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v6=$tmp
let tmp = v(xana.ve1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_ve1=$tmp
let tmp = v(xana.vx)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vx=$tmp
let tmp = v(xana.vt)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vt=$tmp
let tmp = v(xana.vzb)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vzb=$tmp
let tmp = v(xana.vza)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vza=$tmp
let tmp = v(xana.v7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v7=$tmp
let tmp = v(xana.v8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v8=$tmp
let tmp = v(xana.vcp)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vcp=$tmp
let tmp = v(xana.xcore.vy)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vy=$tmp
let tmp = v(xana.xcore.v3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v3=$tmp
let tmp = v(xana.xcore.v4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v4=$tmp
let tmp = v(xana.xcore.p3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p3=$tmp
let tmp = v(xana.xcore.p4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p4=$tmp
let tmp = v(xana.xcore.p5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p5=$tmp
let tmp = v(xana.xcore.p6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p6=$tmp
let tmp = v(xana.xcore.p7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p7=$tmp
let tmp = v(xana.xcore.p8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p8=$tmp
let tmp = v(xana.xbuf.m7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_m7=$tmp
let tmp = v(xana.xbuf.m8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_m8=$tmp
let tmp = v(xana.xtmux.v2r)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v2r=$tmp
let tmp = v(xana.xtmux.nd)[length(time) - 1]
set tmp = $&tmp
alterparam ns_nd=$tmp
let tmp = v(xana.xtmux.nm)[length(time) - 1]
set tmp = $&tmp
alterparam ns_nm=$tmp
let tmp = v(xana.xtmux.nb)[length(time) - 1]
set tmp = $&tmp
alterparam ns_nb=$tmp
let tmp = v(xana.xtmux.v5r)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v5r=$tmp
let tmp = v(xana.xtmux.vxr)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vxr=$tmp
let tmp = v(xana.xtmux.d5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_d5=$tmp
let tmp = v(xana.xtmux.dx)[length(time) - 1]
set tmp = $&tmp
alterparam ns_dx=$tmp
let tmp = v(xana.xtmux.pr5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_pr5=$tmp
let tmp = v(xana.xtmux.prx)[length(time) - 1]
set tmp = $&tmp
alterparam ns_prx=$tmp
let tmp = v(xana.xtrim.t1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t1=$tmp
let tmp = v(xana.xtrim.t2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t2=$tmp
let tmp = v(xana.xtrim.t3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t3=$tmp
let tmp = v(xana.xtrim.t4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t4=$tmp
let tmp = v(xana.xtrim.u1_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u1_1=$tmp
let tmp = v(xana.xtrim.u2_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u2_1=$tmp
let tmp = v(xana.xtrim.u2_2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u2_2=$tmp
let tmp = v(xana.xtrim.u2_3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u2_3=$tmp
let tmp = v(xana.xtrim.u3_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_1=$tmp
let tmp = v(xana.xtrim.u3_2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_2=$tmp
let tmp = v(xana.xtrim.u3_3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_3=$tmp
let tmp = v(xana.xtrim.u3_4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_4=$tmp
let tmp = v(xana.xtrim.u3_5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_5=$tmp
let tmp = v(xana.xtrim.u3_6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_6=$tmp
let tmp = v(xana.xtrim.u3_7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_7=$tmp
let tmp = v(xana.xtrim.u4_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_1=$tmp
let tmp = v(xana.xtrim.u4_2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_2=$tmp
let tmp = v(xana.xtrim.u4_3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_3=$tmp
let tmp = v(xana.xtrim.u4_4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_4=$tmp
let tmp = v(xana.xtrim.u4_5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_5=$tmp
let tmp = v(xana.xtrim.u4_6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_6=$tmp
let tmp = v(xana.xtrim.u4_7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_7=$tmp
let tmp = v(xana.xtrim.u4_8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_8=$tmp
let tmp = v(xana.xtrim.u4_9)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_9=$tmp
let tmp = v(xana.xtrim.u4_10)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_10=$tmp
let tmp = v(xana.xtrim.u4_11)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_11=$tmp
let tmp = v(xana.xtrim.u4_12)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_12=$tmp
let tmp = v(xana.xtrim.u4_13)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_13=$tmp
let tmp = v(xana.xtrim.u4_14)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_14=$tmp
let tmp = v(xana.xtrim.u4_15)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_15=$tmp
let tmp = v(xana.xstart.dl)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_dl=$tmp
let tmp = v(xana.xstart.dlb)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_dlb=$tmp
let tmp = v(xana.xstart.sug)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_sug=$tmp
let tmp = v(xana.xstart.ok)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_ok=$tmp
let tmp = v(xana.xstart.inw)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_inw=$tmp
let tmp = v(xana.xstart.hi)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_hi=$tmp
let tmp = v(xana.xstart.td)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_td=$tmp
let tmp = v(xana.xstart.da)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_da=$tmp
let tmp = v(xana.xstart.ha)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_ha=$tmp
let tmp = v(xana.xstart.enbl)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_enbl=$tmp
reset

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
