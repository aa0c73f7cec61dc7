* func: whole IP at mid code, codes 0 and 31, test pin with TSEL = 10
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param c4=1 c3=0 c2=0 c1=0 c0=0 s1=0 s0=0

* supply ramp and pins through 1 kOhm
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pdi 0 0
rpd pdi pd 1k
vt4 t4i 0 {vdd*c4}
vt3 t3i 0 {vdd*c3}
vt2 t2i 0 {vdd*c2}
vt1 t1i 0 {vdd*c1}
vt0 t0i 0 {vdd*c0}
vs1 s1i 0 {vdd*s1}
vs0 s0i 0 {vdd*s0}
rt4 t4i t4 1k
rt3 t3i t3 1k
rt2 t2i t2 1k
rt1 t1i t1 1k
rt0 t0i t0 1k
rs1 s1i s1 1k
rs0 s0i s0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 s1 s0 vout tp vetref

* loads: monitors' ladder and 10 pF, tester channel on TP
rlad vout 0 120k
cl vout 0 10p
rtp tp 0 100meg
ctp tp 0 30p

* Every operating point starts from a supply ramp's settled solution: each node's value at the
* ramp's end is set below as its nodeset. From fixed guesses Newton took the kit resistor's body
* out of range at sf and fs, 0 C, 1.62 V (ngspice's "out of range for ^"). The ramps use uic and
* read no nodesets.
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

* Operating points to 6 uV (default reltol 1e-3 leaves up to 0.4 mV on VOUT)
.option reltol=1e-5
.control
* a first ramp with TSEL = 10 from t = 0: its settled solution, kept for the test pin's point below
* (from the mid-code ramp's solution, with the replica's nodes unset, Newton failed at sf, 0 C,
* 1.62 V and gmin stepping found the unstarted state, VOUT at VSS)
alterparam s1=1
reset
tran 20n 80u uic
let tmp = v(vout)[length(time) - 1]
set ts_vout = $&tmp
let tmp = v(xdut.v2)[length(time) - 1]
set ts_v2 = $&tmp
let tmp = v(xdut.rdy)[length(time) - 1]
set ts_rdy = $&tmp
let tmp = v(tp)[length(time) - 1]
set ts_tp = $&tmp
let tmp = v(xdut.xana.v1)[length(time) - 1]
set ts_v1 = $&tmp
let tmp = v(xdut.xana.v5)[length(time) - 1]
set ts_v5 = $&tmp
let tmp = v(xdut.xana.v6)[length(time) - 1]
set ts_v6 = $&tmp
let tmp = v(xdut.xana.ve1)[length(time) - 1]
set ts_ve1 = $&tmp
let tmp = v(xdut.xana.vx)[length(time) - 1]
set ts_vx = $&tmp
let tmp = v(xdut.xana.vt)[length(time) - 1]
set ts_vt = $&tmp
let tmp = v(xdut.xana.vzb)[length(time) - 1]
set ts_vzb = $&tmp
let tmp = v(xdut.xana.vza)[length(time) - 1]
set ts_vza = $&tmp
let tmp = v(xdut.xana.v7)[length(time) - 1]
set ts_v7 = $&tmp
let tmp = v(xdut.xana.v8)[length(time) - 1]
set ts_v8 = $&tmp
let tmp = v(xdut.xana.vcp)[length(time) - 1]
set ts_vcp = $&tmp
let tmp = v(xdut.xana.xcore.vy)[length(time) - 1]
set ts_vy = $&tmp
let tmp = v(xdut.xana.xcore.v3)[length(time) - 1]
set ts_v3 = $&tmp
let tmp = v(xdut.xana.xcore.v4)[length(time) - 1]
set ts_v4 = $&tmp
let tmp = v(xdut.xana.xcore.p3)[length(time) - 1]
set ts_p3 = $&tmp
let tmp = v(xdut.xana.xcore.p4)[length(time) - 1]
set ts_p4 = $&tmp
let tmp = v(xdut.xana.xcore.p5)[length(time) - 1]
set ts_p5 = $&tmp
let tmp = v(xdut.xana.xcore.p6)[length(time) - 1]
set ts_p6 = $&tmp
let tmp = v(xdut.xana.xcore.p7)[length(time) - 1]
set ts_p7 = $&tmp
let tmp = v(xdut.xana.xcore.p8)[length(time) - 1]
set ts_p8 = $&tmp
let tmp = v(xdut.xana.xbuf.m7)[length(time) - 1]
set ts_m7 = $&tmp
let tmp = v(xdut.xana.xbuf.m8)[length(time) - 1]
set ts_m8 = $&tmp
let tmp = v(xdut.xana.xtmux.v2r)[length(time) - 1]
set ts_v2r = $&tmp
let tmp = v(xdut.xana.xtmux.nd)[length(time) - 1]
set ts_nd = $&tmp
let tmp = v(xdut.xana.xtmux.nm)[length(time) - 1]
set ts_nm = $&tmp
let tmp = v(xdut.xana.xtmux.nb)[length(time) - 1]
set ts_nb = $&tmp
let tmp = v(xdut.xana.xtmux.v5r)[length(time) - 1]
set ts_v5r = $&tmp
let tmp = v(xdut.xana.xtmux.vxr)[length(time) - 1]
set ts_vxr = $&tmp
let tmp = v(xdut.xana.xtmux.d5)[length(time) - 1]
set ts_d5 = $&tmp
let tmp = v(xdut.xana.xtmux.dx)[length(time) - 1]
set ts_dx = $&tmp
let tmp = v(xdut.xana.xtmux.pr5)[length(time) - 1]
set ts_pr5 = $&tmp
let tmp = v(xdut.xana.xtmux.prx)[length(time) - 1]
set ts_prx = $&tmp
let tmp = v(xdut.xana.xtrim.t1)[length(time) - 1]
set ts_t1 = $&tmp
let tmp = v(xdut.xana.xtrim.t2)[length(time) - 1]
set ts_t2 = $&tmp
let tmp = v(xdut.xana.xtrim.t3)[length(time) - 1]
set ts_t3 = $&tmp
let tmp = v(xdut.xana.xtrim.t4)[length(time) - 1]
set ts_t4 = $&tmp
let tmp = v(xdut.xana.xtrim.u1_1)[length(time) - 1]
set ts_u1_1 = $&tmp
let tmp = v(xdut.xana.xtrim.u2_1)[length(time) - 1]
set ts_u2_1 = $&tmp
let tmp = v(xdut.xana.xtrim.u2_2)[length(time) - 1]
set ts_u2_2 = $&tmp
let tmp = v(xdut.xana.xtrim.u2_3)[length(time) - 1]
set ts_u2_3 = $&tmp
let tmp = v(xdut.xana.xtrim.u3_1)[length(time) - 1]
set ts_u3_1 = $&tmp
let tmp = v(xdut.xana.xtrim.u3_2)[length(time) - 1]
set ts_u3_2 = $&tmp
let tmp = v(xdut.xana.xtrim.u3_3)[length(time) - 1]
set ts_u3_3 = $&tmp
let tmp = v(xdut.xana.xtrim.u3_4)[length(time) - 1]
set ts_u3_4 = $&tmp
let tmp = v(xdut.xana.xtrim.u3_5)[length(time) - 1]
set ts_u3_5 = $&tmp
let tmp = v(xdut.xana.xtrim.u3_6)[length(time) - 1]
set ts_u3_6 = $&tmp
let tmp = v(xdut.xana.xtrim.u3_7)[length(time) - 1]
set ts_u3_7 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_1)[length(time) - 1]
set ts_u4_1 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_2)[length(time) - 1]
set ts_u4_2 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_3)[length(time) - 1]
set ts_u4_3 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_4)[length(time) - 1]
set ts_u4_4 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_5)[length(time) - 1]
set ts_u4_5 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_6)[length(time) - 1]
set ts_u4_6 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_7)[length(time) - 1]
set ts_u4_7 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_8)[length(time) - 1]
set ts_u4_8 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_9)[length(time) - 1]
set ts_u4_9 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_10)[length(time) - 1]
set ts_u4_10 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_11)[length(time) - 1]
set ts_u4_11 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_12)[length(time) - 1]
set ts_u4_12 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_13)[length(time) - 1]
set ts_u4_13 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_14)[length(time) - 1]
set ts_u4_14 = $&tmp
let tmp = v(xdut.xana.xtrim.u4_15)[length(time) - 1]
set ts_u4_15 = $&tmp
let tmp = v(xdut.xana.xstart.dl)[length(time) - 1]
set ts_s_dl = $&tmp
let tmp = v(xdut.xana.xstart.dlb)[length(time) - 1]
set ts_s_dlb = $&tmp
let tmp = v(xdut.xana.xstart.sug)[length(time) - 1]
set ts_s_sug = $&tmp
let tmp = v(xdut.xana.xstart.ok)[length(time) - 1]
set ts_s_ok = $&tmp
let tmp = v(xdut.xana.xstart.inw)[length(time) - 1]
set ts_s_inw = $&tmp
let tmp = v(xdut.xana.xstart.hi)[length(time) - 1]
set ts_s_hi = $&tmp
let tmp = v(xdut.xana.xstart.td)[length(time) - 1]
set ts_s_td = $&tmp
let tmp = v(xdut.xana.xstart.da)[length(time) - 1]
set ts_s_da = $&tmp
let tmp = v(xdut.xana.xstart.ha)[length(time) - 1]
set ts_s_ha = $&tmp
let tmp = v(xdut.xana.xstart.enbl)[length(time) - 1]
set ts_s_enbl = $&tmp
alterparam s1=0
reset

* start from the ramp at mid code
* uic: the ramp starts from the unpowered circuit, as the supply does at t = 0
tran 20n 80u uic
meas tran vout_ramp find v(vout) at=80u
meas tran v5_ramp find v(xdut.xana.v5) at=80u
meas tran vx_ramp find v(xdut.xana.vx) at=80u
set vout_ramp = $&vout_ramp

* the ramp's settled solution, kept as nodesets for the operating points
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
reset

* operating points at codes 16, 0 and 31
op
let tmp = v(vout)
set vout16 = $&tmp
let tmp = v(xdut.xana.v5)
set v5 = $&tmp
let tmp = v(xdut.xana.vx)
set vx = $&tmp
let tmp = v(xdut.xana.v6) - v(xdut.xana.ve1)
set vr1 = $&tmp
* the cascode bias: VCP's drop below VDD
let tmp = v(vdd) - v(xdut.xana.vcp)
set vb_cascode = $&tmp
alterparam c4=0
reset
op
let tmp = v(vout)
set vout0 = $&tmp
alterparam c4=1
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
reset
op
let tmp = v(vout)
set vout31 = $&tmp

* test pin with TSEL = 10 at mid code
alterparam c3=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
alterparam s1=1
alterparam ns_vout=$ts_vout
alterparam ns_v2=$ts_v2
alterparam ns_rdy=$ts_rdy
alterparam ns_tp=$ts_tp
alterparam ns_v1=$ts_v1
alterparam ns_v5=$ts_v5
alterparam ns_v6=$ts_v6
alterparam ns_ve1=$ts_ve1
alterparam ns_vx=$ts_vx
alterparam ns_vt=$ts_vt
alterparam ns_vzb=$ts_vzb
alterparam ns_vza=$ts_vza
alterparam ns_v7=$ts_v7
alterparam ns_v8=$ts_v8
alterparam ns_vcp=$ts_vcp
alterparam ns_vy=$ts_vy
alterparam ns_v3=$ts_v3
alterparam ns_v4=$ts_v4
alterparam ns_p3=$ts_p3
alterparam ns_p4=$ts_p4
alterparam ns_p5=$ts_p5
alterparam ns_p6=$ts_p6
alterparam ns_p7=$ts_p7
alterparam ns_p8=$ts_p8
alterparam ns_m7=$ts_m7
alterparam ns_m8=$ts_m8
alterparam ns_v2r=$ts_v2r
alterparam ns_nd=$ts_nd
alterparam ns_nm=$ts_nm
alterparam ns_nb=$ts_nb
alterparam ns_v5r=$ts_v5r
alterparam ns_vxr=$ts_vxr
alterparam ns_d5=$ts_d5
alterparam ns_dx=$ts_dx
alterparam ns_pr5=$ts_pr5
alterparam ns_prx=$ts_prx
alterparam ns_t1=$ts_t1
alterparam ns_t2=$ts_t2
alterparam ns_t3=$ts_t3
alterparam ns_t4=$ts_t4
alterparam ns_u1_1=$ts_u1_1
alterparam ns_u2_1=$ts_u2_1
alterparam ns_u2_2=$ts_u2_2
alterparam ns_u2_3=$ts_u2_3
alterparam ns_u3_1=$ts_u3_1
alterparam ns_u3_2=$ts_u3_2
alterparam ns_u3_3=$ts_u3_3
alterparam ns_u3_4=$ts_u3_4
alterparam ns_u3_5=$ts_u3_5
alterparam ns_u3_6=$ts_u3_6
alterparam ns_u3_7=$ts_u3_7
alterparam ns_u4_1=$ts_u4_1
alterparam ns_u4_2=$ts_u4_2
alterparam ns_u4_3=$ts_u4_3
alterparam ns_u4_4=$ts_u4_4
alterparam ns_u4_5=$ts_u4_5
alterparam ns_u4_6=$ts_u4_6
alterparam ns_u4_7=$ts_u4_7
alterparam ns_u4_8=$ts_u4_8
alterparam ns_u4_9=$ts_u4_9
alterparam ns_u4_10=$ts_u4_10
alterparam ns_u4_11=$ts_u4_11
alterparam ns_u4_12=$ts_u4_12
alterparam ns_u4_13=$ts_u4_13
alterparam ns_u4_14=$ts_u4_14
alterparam ns_u4_15=$ts_u4_15
alterparam ns_s_dl=$ts_s_dl
alterparam ns_s_dlb=$ts_s_dlb
alterparam ns_s_sug=$ts_s_sug
alterparam ns_s_ok=$ts_s_ok
alterparam ns_s_inw=$ts_s_inw
alterparam ns_s_hi=$ts_s_hi
alterparam ns_s_td=$ts_s_td
alterparam ns_s_da=$ts_s_da
alterparam ns_s_ha=$ts_s_ha
alterparam ns_s_enbl=$ts_s_enbl
reset
* Newton from the nodesets can land on the kit resistor's false solution here (VOUT at 3.7 V at
* ff_hot), and gmin stepping from the start can too (VOUT at 2.5 V at ss_cold). The point is taken
* only with VOUT inside 0.3 to 0.9 V: plain Newton first, then gmin stepping; a point that neither
* finds reads tvbe_op_ok = 0 and an error of 1000 mV, which fails the row.
op
let tvbe_ok = 1
if v(vout) > 0.9
  let tvbe_ok = 0
end
if v(vout) < 0.3
  let tvbe_ok = 0
end
if tvbe_ok = 0
  option noopiter
  reset
  op
  let tvbe_ok = 1
  if v(vout) > 0.9
    let tvbe_ok = 0
  end
  if v(vout) < 0.3
    let tvbe_ok = 0
  end
end
set tvbe_op_ok = $&tvbe_ok
let tmp = v(tp)
set tp_vbe = $&tmp
let tmp = v(vout)
set vout_tvbe = $&tmp
let tmp = v(xdut.xana.v5)
set v5_tvbe = $&tmp

* figures
let v5_vx = $v5 / $vx
let vout_mid_mv = ($vout16 - 0.6) * 1000
let vout_err_mv = abs(vout_mid_mv)
let vout_ramp_err_mv = abs($vout_ramp - 0.6) * 1000
let slope_mv = ($vout31 - $vout0) / 31 * 1000
let slope_low_mv = ($vout16 - $vout0) / 16 * 1000
let slope_high_mv = ($vout31 - $vout16) / 15 * 1000
let code0_mv = ($vout0 - $vout16) * 1000
let code31_mv = ($vout31 - $vout16) * 1000
let tvbe_op_ok = $tvbe_op_ok
let tp_vbe_err_mv = abs($tp_vbe - $v5_tvbe) * 1000
if tvbe_op_ok = 0
  let tp_vbe_err_mv = 1000
end
let vr1_mv = $vr1 * 1000
let vout_tvbe = $vout_tvbe
let vb_cascode = $vb_cascode

* bipolars conduct: V5/VX below its linear-divider value (1 + R5A / (1.22 R5B) = 1.49) and a PTAT drop across R1
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
print v5_vx vr1_mv bipolar_on
print vout_err_mv vout_mid_mv vout_ramp_err_mv slope_mv slope_low_mv slope_high_mv code0_mv code31_mv tp_vbe_err_mv vout_tvbe
print vb_cascode tvbe_op_ok
.endc
.end
