* step: VOUT while VDD falls 10 % in 100 ns, holds 5 us and returns, then falls again for 40 us, mid code, ladder and CL
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
* run switches: up = 0 ramps the supply from 0 (the start whose solution seeds the operating
* point), st = 1 adds the steps
.param up=0 st=0

* supply steps from the operating point: 5 us low, then 40 us low and 40 us back
* VDD is the sum of the supply (its ramp from 0 in 10 us with up = 0) and the steps (st = 1)
vsup vsup 0 dc {vdd} pwl(0 {vdd*up} 10u {vdd})
vdd vdd vsup dc 0 pwl(0 0 10u 0 10.1u {-0.1*vdd*st} 15.1u {-0.1*vdd*st} 15.2u 0
+ 40u 0 40.1u {-0.1*vdd*st} 80u {-0.1*vdd*st} 80.1u 0 120u 0)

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

* The operating point starts from the supply ramp's settled solution: each node's value at the
* ramp's end is set below as its nodeset. From fixed guesses Newton found a false point at fs, 0 C
* from 1.8 V (VOUT 6.76 V, the kit resistor's body out of its range) and the figures were not
* measured. The ramp uses uic and reads no nodesets.
.param ns_vout=0 ns_v2=0 ns_rdy=0 ns_tp=0 ns_v1=0 ns_v5=0 ns_v6=0 ns_ve1=0
+ ns_vx=0 ns_vt=0 ns_vzb=0 ns_vza=0 ns_v7=0 ns_v8=0 ns_vcp=0 ns_vy=0
+ ns_v3=0 ns_v4=0 ns_p3=0 ns_p4=0 ns_p5=0 ns_p6=0 ns_p7=0 ns_p8=0
+ ns_m7=0 ns_m8=0 ns_v2r=0 ns_nd=0 ns_nm=0 ns_nb=0 ns_v5r=0 ns_vxr=0
+ ns_d5=0 ns_dx=0 ns_pr5=0 ns_prx=0 ns_t1=0 ns_t2=0 ns_t3=0 ns_t4=0
+ ns_u1_1=0 ns_u2_1=0 ns_u2_2=0 ns_u2_3=0 ns_u3_1=0 ns_u3_2=0 ns_u3_3=0 ns_u3_4=0
+ ns_u3_5=0 ns_u3_6=0 ns_u3_7=0 ns_u4_1=0 ns_u4_2=0 ns_u4_3=0 ns_u4_4=0 ns_u4_5=0
+ ns_u4_6=0 ns_u4_7=0 ns_u4_8=0 ns_u4_9=0 ns_u4_10=0 ns_u4_11=0 ns_u4_12=0 ns_u4_13=0
+ ns_u4_14=0 ns_u4_15=0 ns_s_dl=0 ns_s_dlb=0 ns_s_sug=0 ns_s_ok=0 ns_s_inw=0 ns_s_hi=0
+ ns_s_td=0 ns_s_da=0 ns_s_ha=0 ns_s_enbl=0
.nodeset v(vout)={ns_vout} v(xdut.v2)={ns_v2} v(xdut.rdy)={ns_rdy} v(tp)={ns_tp}
+ v(xdut.xana.v1)={ns_v1} v(xdut.xana.v5)={ns_v5} v(xdut.xana.v6)={ns_v6} v(xdut.xana.ve1)={ns_ve1}
+ v(xdut.xana.vx)={ns_vx} v(xdut.xana.vt)={ns_vt} v(xdut.xana.vzb)={ns_vzb} v(xdut.xana.vza)={ns_vza}
+ v(xdut.xana.v7)={ns_v7} v(xdut.xana.v8)={ns_v8} v(xdut.xana.vcp)={ns_vcp} v(xdut.xana.xcore.vy)={ns_vy}
+ v(xdut.xana.xcore.v3)={ns_v3} v(xdut.xana.xcore.v4)={ns_v4} v(xdut.xana.xcore.p3)={ns_p3} v(xdut.xana.xcore.p4)={ns_p4}
+ v(xdut.xana.xcore.p5)={ns_p5} v(xdut.xana.xcore.p6)={ns_p6} v(xdut.xana.xcore.p7)={ns_p7} v(xdut.xana.xcore.p8)={ns_p8}
+ v(xdut.xana.xbuf.m7)={ns_m7} v(xdut.xana.xbuf.m8)={ns_m8} v(xdut.xana.xtmux.v2r)={ns_v2r} v(xdut.xana.xtmux.nd)={ns_nd}
+ v(xdut.xana.xtmux.nm)={ns_nm} v(xdut.xana.xtmux.nb)={ns_nb} v(xdut.xana.xtmux.v5r)={ns_v5r} v(xdut.xana.xtmux.vxr)={ns_vxr}
+ v(xdut.xana.xtmux.d5)={ns_d5} v(xdut.xana.xtmux.dx)={ns_dx} v(xdut.xana.xtmux.pr5)={ns_pr5} v(xdut.xana.xtmux.prx)={ns_prx}
+ v(xdut.xana.xtrim.t1)={ns_t1} v(xdut.xana.xtrim.t2)={ns_t2} v(xdut.xana.xtrim.t3)={ns_t3} v(xdut.xana.xtrim.t4)={ns_t4}
+ v(xdut.xana.xtrim.u1_1)={ns_u1_1} v(xdut.xana.xtrim.u2_1)={ns_u2_1} v(xdut.xana.xtrim.u2_2)={ns_u2_2} v(xdut.xana.xtrim.u2_3)={ns_u2_3}
+ v(xdut.xana.xtrim.u3_1)={ns_u3_1} v(xdut.xana.xtrim.u3_2)={ns_u3_2} v(xdut.xana.xtrim.u3_3)={ns_u3_3} v(xdut.xana.xtrim.u3_4)={ns_u3_4}
+ v(xdut.xana.xtrim.u3_5)={ns_u3_5} v(xdut.xana.xtrim.u3_6)={ns_u3_6} v(xdut.xana.xtrim.u3_7)={ns_u3_7} v(xdut.xana.xtrim.u4_1)={ns_u4_1}
+ v(xdut.xana.xtrim.u4_2)={ns_u4_2} v(xdut.xana.xtrim.u4_3)={ns_u4_3} v(xdut.xana.xtrim.u4_4)={ns_u4_4} v(xdut.xana.xtrim.u4_5)={ns_u4_5}
+ v(xdut.xana.xtrim.u4_6)={ns_u4_6} v(xdut.xana.xtrim.u4_7)={ns_u4_7} v(xdut.xana.xtrim.u4_8)={ns_u4_8} v(xdut.xana.xtrim.u4_9)={ns_u4_9}
+ v(xdut.xana.xtrim.u4_10)={ns_u4_10} v(xdut.xana.xtrim.u4_11)={ns_u4_11} v(xdut.xana.xtrim.u4_12)={ns_u4_12} v(xdut.xana.xtrim.u4_13)={ns_u4_13}
+ v(xdut.xana.xtrim.u4_14)={ns_u4_14} v(xdut.xana.xtrim.u4_15)={ns_u4_15} v(xdut.xana.xstart.dl)={ns_s_dl} v(xdut.xana.xstart.dlb)={ns_s_dlb}
+ v(xdut.xana.xstart.sug)={ns_s_sug} v(xdut.xana.xstart.ok)={ns_s_ok} v(xdut.xana.xstart.inw)={ns_s_inw} v(xdut.xana.xstart.hi)={ns_s_hi}
+ v(xdut.xana.xstart.td)={ns_s_td} v(xdut.xana.xstart.da)={ns_s_da} v(xdut.xana.xstart.ha)={ns_s_ha} v(xdut.xana.xstart.enbl)={ns_s_enbl}

.control
* the supply ramp without steps; its settled solution, kept as nodesets
* uic: the ramp starts from the unpowered circuit, as the supply does at t = 0
tran 20n 80u uic
let tmp = v(vout)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vout=$tmp
let tmp = v(xdut.v2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v2=$tmp
let tmp = v(xdut.rdy)[length(time) - 1]
set tmp = $&tmp
alterparam ns_rdy=$tmp
let tmp = v(tp)[length(time) - 1]
set tmp = $&tmp
alterparam ns_tp=$tmp
let tmp = v(xdut.xana.v1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v1=$tmp
let tmp = v(xdut.xana.v5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v5=$tmp
let tmp = v(xdut.xana.v6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v6=$tmp
let tmp = v(xdut.xana.ve1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_ve1=$tmp
let tmp = v(xdut.xana.vx)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vx=$tmp
let tmp = v(xdut.xana.vt)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vt=$tmp
let tmp = v(xdut.xana.vzb)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vzb=$tmp
let tmp = v(xdut.xana.vza)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vza=$tmp
let tmp = v(xdut.xana.v7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v7=$tmp
let tmp = v(xdut.xana.v8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v8=$tmp
let tmp = v(xdut.xana.vcp)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vcp=$tmp
let tmp = v(xdut.xana.xcore.vy)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vy=$tmp
let tmp = v(xdut.xana.xcore.v3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v3=$tmp
let tmp = v(xdut.xana.xcore.v4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v4=$tmp
let tmp = v(xdut.xana.xcore.p3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p3=$tmp
let tmp = v(xdut.xana.xcore.p4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p4=$tmp
let tmp = v(xdut.xana.xcore.p5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p5=$tmp
let tmp = v(xdut.xana.xcore.p6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p6=$tmp
let tmp = v(xdut.xana.xcore.p7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p7=$tmp
let tmp = v(xdut.xana.xcore.p8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_p8=$tmp
let tmp = v(xdut.xana.xbuf.m7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_m7=$tmp
let tmp = v(xdut.xana.xbuf.m8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_m8=$tmp
let tmp = v(xdut.xana.xtmux.v2r)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v2r=$tmp
let tmp = v(xdut.xana.xtmux.nd)[length(time) - 1]
set tmp = $&tmp
alterparam ns_nd=$tmp
let tmp = v(xdut.xana.xtmux.nm)[length(time) - 1]
set tmp = $&tmp
alterparam ns_nm=$tmp
let tmp = v(xdut.xana.xtmux.nb)[length(time) - 1]
set tmp = $&tmp
alterparam ns_nb=$tmp
let tmp = v(xdut.xana.xtmux.v5r)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v5r=$tmp
let tmp = v(xdut.xana.xtmux.vxr)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vxr=$tmp
let tmp = v(xdut.xana.xtmux.d5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_d5=$tmp
let tmp = v(xdut.xana.xtmux.dx)[length(time) - 1]
set tmp = $&tmp
alterparam ns_dx=$tmp
let tmp = v(xdut.xana.xtmux.pr5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_pr5=$tmp
let tmp = v(xdut.xana.xtmux.prx)[length(time) - 1]
set tmp = $&tmp
alterparam ns_prx=$tmp
let tmp = v(xdut.xana.xtrim.t1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t1=$tmp
let tmp = v(xdut.xana.xtrim.t2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t2=$tmp
let tmp = v(xdut.xana.xtrim.t3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t3=$tmp
let tmp = v(xdut.xana.xtrim.t4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_t4=$tmp
let tmp = v(xdut.xana.xtrim.u1_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u1_1=$tmp
let tmp = v(xdut.xana.xtrim.u2_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u2_1=$tmp
let tmp = v(xdut.xana.xtrim.u2_2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u2_2=$tmp
let tmp = v(xdut.xana.xtrim.u2_3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u2_3=$tmp
let tmp = v(xdut.xana.xtrim.u3_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_1=$tmp
let tmp = v(xdut.xana.xtrim.u3_2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_2=$tmp
let tmp = v(xdut.xana.xtrim.u3_3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_3=$tmp
let tmp = v(xdut.xana.xtrim.u3_4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_4=$tmp
let tmp = v(xdut.xana.xtrim.u3_5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_5=$tmp
let tmp = v(xdut.xana.xtrim.u3_6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_6=$tmp
let tmp = v(xdut.xana.xtrim.u3_7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u3_7=$tmp
let tmp = v(xdut.xana.xtrim.u4_1)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_1=$tmp
let tmp = v(xdut.xana.xtrim.u4_2)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_2=$tmp
let tmp = v(xdut.xana.xtrim.u4_3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_3=$tmp
let tmp = v(xdut.xana.xtrim.u4_4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_4=$tmp
let tmp = v(xdut.xana.xtrim.u4_5)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_5=$tmp
let tmp = v(xdut.xana.xtrim.u4_6)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_6=$tmp
let tmp = v(xdut.xana.xtrim.u4_7)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_7=$tmp
let tmp = v(xdut.xana.xtrim.u4_8)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_8=$tmp
let tmp = v(xdut.xana.xtrim.u4_9)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_9=$tmp
let tmp = v(xdut.xana.xtrim.u4_10)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_10=$tmp
let tmp = v(xdut.xana.xtrim.u4_11)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_11=$tmp
let tmp = v(xdut.xana.xtrim.u4_12)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_12=$tmp
let tmp = v(xdut.xana.xtrim.u4_13)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_13=$tmp
let tmp = v(xdut.xana.xtrim.u4_14)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_14=$tmp
let tmp = v(xdut.xana.xtrim.u4_15)[length(time) - 1]
set tmp = $&tmp
alterparam ns_u4_15=$tmp
let tmp = v(xdut.xana.xstart.dl)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_dl=$tmp
let tmp = v(xdut.xana.xstart.dlb)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_dlb=$tmp
let tmp = v(xdut.xana.xstart.sug)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_sug=$tmp
let tmp = v(xdut.xana.xstart.ok)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_ok=$tmp
let tmp = v(xdut.xana.xstart.inw)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_inw=$tmp
let tmp = v(xdut.xana.xstart.hi)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_hi=$tmp
let tmp = v(xdut.xana.xstart.td)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_td=$tmp
let tmp = v(xdut.xana.xstart.da)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_da=$tmp
let tmp = v(xdut.xana.xstart.ha)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_ha=$tmp
let tmp = v(xdut.xana.xstart.enbl)[length(time) - 1]
set tmp = $&tmp
alterparam ns_s_enbl=$tmp
alterparam up=1
alterparam st=1
reset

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
