* startup: supply ramp, PD release, a start from 0.3 IREF and starts from 1.05 and 1.2 IREF, start-up branch current
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
* run switches: PD held high until tpd, core held until trel
.param pdh=0 hold=0 irhold=0 up=0
.param tpd=40u trel=40u

* supply ramp
* dc 0, and uic on each start: every start begins from the unpowered circuit, as at t = 0 (an
* operating point of the unpowered circuit printed range errors from the kit resistors before its
* gmin stepping found it, and signoff voids a run on any ngspice error)
* With up = 1 the supply is at its value from t = 0 (the starts from above IREF).
vdd vdd 0 dc {vdd*up} pwl(0 {vdd*up} 10u {vdd})

* pins through 1 kOhm: mid code, TSEL = 00
vpd pdi 0 dc 0 pwl(0 0 10u {vdd*pdh} {tpd} {vdd*pdh} {tpd+10n} 0)
rpd pdi pd 1k
vt4 t4i 0 {vdd}
rt4 t4i t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rts1 ts1 0 1k
rts0 ts0 0 1k

* analog blocks and logic, wired as vetref
* The loops are closed by 0 V sources and VDDS is fed through the ammeter visu.
xana vdd 0 vdds en en_b v2 v2g vout vfb tp s0 s1 s2 s3 s4 s0b s1b s2b s3b s4b
+ tout toutb tvbe tvbeb rdy vr_analog
xctrl vdd 0 pd t4 t3 t2 t1 t0 ts1 ts0 en en_b s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b
+ tout toutb tvbe tvbeb vr_ctrl
vbrk v2 v2g 0
vfbk vout vfb 0
visu vdd vdds 0

* core hold for the 0.3 IREF start
* Replica A, a unit of Mp6 whose gate and drain copy V2G through a buffer, reads the core's unit
* current without loading V2G. Replica B, the same unit as a diode, carries irhold (0.3 of A's
* reading after the ramp) and so gives the gate voltage of that current at the corner's own model.
* With hold = 1, 1 mS pulls V2 = V2G onto B's gate until trel, then lets go in 10 ns; with
* hold = 0 it carries no current. The kick (about 1 uA) moves V2G by 1 mV against it.
ers rs 0 vdd 0 1
ega ga 0 v2g 0 1
vra dra ga 0
xmra dra ga rs rs sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmrb gb gb rs rs sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
brb gb 0 i = {irhold} * tanh(max(v(gb), 0) / 0.05)
vrel rel 0 dc {hold} pwl(0 {hold} {trel} {hold} {trel+10n} 0)
bhold v2g 0 i = 1m * v(rel) * (v(v2g) - v(gb))

* Starts from above IREF (design review of the plan, G-2)
* The kick can leave the core at any current above IREF when the bipolars start to conduct. These
* two starts put it there directly: the supply is up from t = 0, the hold above pulls V2G to the gate
* voltage of 1.05 or 1.2 times the settled replica current in the operating point at t = 0 and lets
* go 1 ns later, and the ready timer's node starts at VSS (so RDY is low and the buffer clamped).
* Every other node takes the operating point's value. The three other starts run with uic, where
* the timer's node is at VSS anyway.
.ic v(xana.xstart.dl)=0
* Their operating point starts from the supply ramp's settled solution (each node's value at the
* ramp's end, set below before the first of them): from fixed guesses Newton took the kit
* resistor's body out of range at sf, 0 C, 1.62 V (ngspice's "out of range for ^"). The uic starts
* do not read nodesets.
.param ns_vout=0 ns_v2g=0 ns_v1=0 ns_v5=0 ns_v6=0 ns_ve1=0 ns_vx=0 ns_vy=0
+ ns_v3=0 ns_v4=0 ns_vt=0 ns_vzb=0 ns_vza=0 ns_v7=0 ns_v8=0 ns_vcp=0
+ ns_p3=0 ns_p4=0 ns_p5=0 ns_p6=0 ns_p7=0 ns_p8=0 ns_m7=0 ns_m8=0
+ ns_v2r=0 ns_nd=0 ns_nm=0 ns_nb=0 ns_t1=0 ns_t2=0 ns_t3=0 ns_t4=0
+ ns_u1_1=0 ns_u2_1=0 ns_u2_2=0 ns_u2_3=0 ns_u3_1=0 ns_u3_2=0 ns_u3_3=0 ns_u3_4=0
+ ns_u3_5=0 ns_u3_6=0 ns_u3_7=0 ns_u4_1=0 ns_u4_2=0 ns_u4_3=0 ns_u4_4=0 ns_u4_5=0
+ ns_u4_6=0 ns_u4_7=0 ns_u4_8=0 ns_u4_9=0 ns_u4_10=0 ns_u4_11=0 ns_u4_12=0 ns_u4_13=0
+ ns_u4_14=0 ns_u4_15=0
.nodeset v(vout)={ns_vout} v(v2g)={ns_v2g} v(xana.v1)={ns_v1} v(xana.v5)={ns_v5}
+ v(xana.v6)={ns_v6} v(xana.ve1)={ns_ve1} v(xana.vx)={ns_vx} v(xana.xcore.vy)={ns_vy}
+ v(xana.xcore.v3)={ns_v3} v(xana.xcore.v4)={ns_v4} v(xana.vt)={ns_vt} v(xana.vzb)={ns_vzb}
+ v(xana.vza)={ns_vza} v(xana.v7)={ns_v7} v(xana.v8)={ns_v8} v(xana.vcp)={ns_vcp}
+ v(xana.xcore.p3)={ns_p3} v(xana.xcore.p4)={ns_p4} v(xana.xcore.p5)={ns_p5} v(xana.xcore.p6)={ns_p6}
+ v(xana.xcore.p7)={ns_p7} v(xana.xcore.p8)={ns_p8} v(xana.xbuf.m7)={ns_m7} v(xana.xbuf.m8)={ns_m8}
+ v(xana.xtmux.v2r)={ns_v2r} v(xana.xtmux.nd)={ns_nd} v(xana.xtmux.nm)={ns_nm} v(xana.xtmux.nb)={ns_nb}
+ v(xana.xtrim.t1)={ns_t1} v(xana.xtrim.t2)={ns_t2} v(xana.xtrim.t3)={ns_t3} v(xana.xtrim.t4)={ns_t4}
+ v(xana.xtrim.u1_1)={ns_u1_1} v(xana.xtrim.u2_1)={ns_u2_1} v(xana.xtrim.u2_2)={ns_u2_2} v(xana.xtrim.u2_3)={ns_u2_3}
+ v(xana.xtrim.u3_1)={ns_u3_1} v(xana.xtrim.u3_2)={ns_u3_2} v(xana.xtrim.u3_3)={ns_u3_3} v(xana.xtrim.u3_4)={ns_u3_4}
+ v(xana.xtrim.u3_5)={ns_u3_5} v(xana.xtrim.u3_6)={ns_u3_6} v(xana.xtrim.u3_7)={ns_u3_7} v(xana.xtrim.u4_1)={ns_u4_1}
+ v(xana.xtrim.u4_2)={ns_u4_2} v(xana.xtrim.u4_3)={ns_u4_3} v(xana.xtrim.u4_4)={ns_u4_4} v(xana.xtrim.u4_5)={ns_u4_5}
+ v(xana.xtrim.u4_6)={ns_u4_6} v(xana.xtrim.u4_7)={ns_u4_7} v(xana.xtrim.u4_8)={ns_u4_8} v(xana.xtrim.u4_9)={ns_u4_9}
+ v(xana.xtrim.u4_10)={ns_u4_10} v(xana.xtrim.u4_11)={ns_u4_11} v(xana.xtrim.u4_12)={ns_u4_12} v(xana.xtrim.u4_13)={ns_u4_13}
+ v(xana.xtrim.u4_14)={ns_u4_14} v(xana.xtrim.u4_15)={ns_u4_15}

* loads: monitors' ladder and CL, tester channel on TP
rlad vout 0 120k
cl vout 0 {cload}
rtp tp 0 100meg
ctp tp 0 30p

* No nodesets: the three unpowered starts begin unpowered, powered down and held, none of them near the
* operating point that the other benches' nodesets describe; with them, Newton's first iterates of
* the unpowered start at ss_cold took R7's body expression out of range (an ngspice error).

.control
* start from the supply ramp
* Settling is read from the samples: the last time |VOUT - final| exceeds 1 % of final.
tran 20n 150u uic
meas tran vout_final find v(vout) at=150u
meas tran vout_max max v(vout)
meas tran isu avg i(visu) from=130u to=150u
meas tran v5_end find v(xana.v5) at=150u
meas tran vx_end find v(xana.vx) at=150u
meas tran v6_end find v(xana.v6) at=150u
meas tran ve1_end find v(xana.ve1) at=150u
meas tran vy_end find v(xana.xcore.vy) at=150u
meas tran rdy_final find v(rdy) at=150u
meas tran irep_nom avg i(vra) from=130u to=150u
let vsg6 = v(vdd) - v(v2g)
meas tran vsg_nom find vsg6 at=150u
let outside = abs(v(vout) - vout_final) gt 0.01 * vout_final
let t_settle_us = vecmax(time * outside) * 1e6
let rdy_low = v(rdy) lt 0.5 * v(vdd)
let t_rdy_us = vecmax(time * rdy_low) * 1e6
let vout_peak_mv = (vout_max - vout_final) * 1000
let isu_na = isu * 1e9
let v5_vx = v5_end / vx_end
let vr1_mv = (v6_end - ve1_end) * 1000
set t_settle_us = $&t_settle_us
set vout_peak_mv = $&vout_peak_mv
set vout_final = $&vout_final
set t_rdy_us = $&t_rdy_us
set isu_na = $&isu_na
set v5_vx = $&v5_vx
set vr1_mv = $&vr1_mv
set rdy_final = $&rdy_final
set vsg_nom = $&vsg_nom
let irhold = 0.3 * irep_nom
set irhold = $&irhold

* the ramp's settled solution, kept as nodesets for the starts from above IREF
* (the uic starts that follow do not read them)
let tmp = v(vout)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vout=$tmp
let tmp = v(v2g)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v2g=$tmp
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
let tmp = v(xana.xcore.vy)[length(time) - 1]
set tmp = $&tmp
alterparam ns_vy=$tmp
let tmp = v(xana.xcore.v3)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v3=$tmp
let tmp = v(xana.xcore.v4)[length(time) - 1]
set tmp = $&tmp
alterparam ns_v4=$tmp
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
* start from PD release
alterparam pdh=1
reset
tran 20n 190u uic
meas tran vout_final_pd find v(vout) at=190u
meas tran vout_max_pd max v(vout) from=40u to=190u
meas tran v5_pd find v(xana.v5) at=190u
meas tran vx_pd find v(xana.vx) at=190u
meas tran v6_pd find v(xana.v6) at=190u
meas tran ve1_pd find v(xana.ve1) at=190u
* the cascode bias VCP from VDD (its capacitor holds it there while powered down) against the kick:
* VCP's last time more than 50 mV from its final value, and the kick's end (SUG falls)
meas tran vcp_pd find v(xana.vcp) at=190u
let vcp_out = abs(v(xana.vcp) - vcp_pd) gt 0.05
let t_vcp_pd_us = vecmax(time * vcp_out) * 1e6 - 40
let sug_on = v(xana.xstart.sug) gt 0.5 * v(vdd)
let t_kick_pd_us = vecmax(time * sug_on) * 1e6 - 40
set t_vcp_pd_us = $&t_vcp_pd_us
set t_kick_pd_us = $&t_kick_pd_us
let outside = abs(v(vout) - vout_final_pd) gt 0.01 * vout_final_pd
let t_settle_pd_us = vecmax(time * outside) * 1e6 - 40
let rdy_low = v(rdy) lt 0.5 * v(vdd)
let t_rdy_pd_us = vecmax(time * rdy_low) * 1e6 - 40
let vout_peak_pd_mv = (vout_max_pd - vout_final_pd) * 1000
let v5_vx_pd = v5_pd / vx_pd
let vr1_pd_mv = (v6_pd - ve1_pd) * 1000
set t_settle_pd_us = $&t_settle_pd_us
set t_rdy_pd_us = $&t_rdy_pd_us
set vout_peak_pd_mv = $&vout_peak_pd_mv
set vout_final_pd = $&vout_final_pd
set v5_vx_pd = $&v5_vx_pd
set vr1_pd_mv = $&vr1_pd_mv

* start from 0.3 IREF
alterparam pdh=0
alterparam hold=1
alterparam irhold=$irhold
reset
tran 20n 190u uic
meas tran v5_held find v(xana.v5) at=39u
meas tran vx_held find v(xana.vx) at=39u
meas tran rdy_held find v(rdy) at=39u
meas tran irep_held find i(vra) at=39u
let vsg6 = v(vdd) - v(v2g)
meas tran vsg_hold find vsg6 at=39u
meas tran vout_final_ic find v(vout) at=190u
meas tran vout_max_ic max v(vout) from=40u to=190u
meas tran v5_ic find v(xana.v5) at=190u
meas tran vx_ic find v(xana.vx) at=190u
meas tran v6_ic find v(xana.v6) at=190u
meas tran ve1_ic find v(xana.ve1) at=190u
let outside = abs(v(vout) - vout_final_ic) gt 0.01 * vout_final_ic
let t_settle_ic_us = vecmax(time * outside) * 1e6 - 40
let rdy_low = v(rdy) lt 0.5 * v(vdd)
let t_rdy_ic_us = vecmax(time * rdy_low) * 1e6 - 40
let vout_peak_ic_mv = (vout_max_ic - vout_final_ic) * 1000
let v5_vx_held = v5_held / vx_held
let iref_frac_held = irep_held / $irhold * 0.3
let v5_vx_ic = v5_ic / vx_ic
let vr1_ic_mv = (v6_ic - ve1_ic) * 1000
set t_settle_ic_us = $&t_settle_ic_us
set t_rdy_ic_us = $&t_rdy_ic_us
set vout_peak_ic_mv = $&vout_peak_ic_mv
set vout_final_ic = $&vout_final_ic
set v5_vx_ic = $&v5_vx_ic
set vr1_ic_mv = $&vr1_ic_mv
set iref_frac_held = $&iref_frac_held
set v5_vx_held = $&v5_vx_held
set rdy_held = $&rdy_held
set vsg_hold = $&vsg_hold

* starts from 1.05 and 1.2 IREF, released at 1 ns (G-2); the core's current at t = 0, as a fraction
* of the settled one, tells where the start began, and RDY at 0.5 us that the start began not ready
alterparam up=1
alterparam trel=1n
let ir_over = $irhold / 0.3 * 1.05
set ir_over = $&ir_over
alterparam irhold=$ir_over
reset
tran 20n 120u
meas tran vout_final_o5 find v(vout) at=120u
meas tran vout_max_o5 max v(vout)
meas tran irep_o5 find i(vra) at=0
meas tran rdy_start_o5 find v(rdy) at=0.5u
let outside = abs(v(vout) - vout_final_o5) gt 0.01 * vout_final_o5
let t_settle_o5_us = vecmax(time * outside) * 1e6
let rdy_low = v(rdy) lt 0.5 * v(vdd)
let t_rdy_o5_us = vecmax(time * rdy_low) * 1e6
let vout_peak_o5_mv = (vout_max_o5 - vout_final_o5) * 1000
let iref_frac_o5 = irep_o5 / $irhold * 0.3
set t_settle_o5_us = $&t_settle_o5_us
set t_rdy_o5_us = $&t_rdy_o5_us
set vout_peak_o5_mv = $&vout_peak_o5_mv
set vout_final_o5 = $&vout_final_o5
set iref_frac_o5 = $&iref_frac_o5
set rdy_start_o5 = $&rdy_start_o5
let ir_over = $irhold / 0.3 * 1.2
set ir_over = $&ir_over
alterparam irhold=$ir_over
reset
tran 20n 120u
meas tran vout_final_o20 find v(vout) at=120u
meas tran vout_max_o20 max v(vout)
meas tran irep_o20 find i(vra) at=0
meas tran rdy_start_o20 find v(rdy) at=0.5u
let outside = abs(v(vout) - vout_final_o20) gt 0.01 * vout_final_o20
let t_settle_o20_us = vecmax(time * outside) * 1e6
let rdy_low = v(rdy) lt 0.5 * v(vdd)
let t_rdy_o20_us = vecmax(time * rdy_low) * 1e6
let vout_peak_o20_mv = (vout_max_o20 - vout_final_o20) * 1000
let iref_frac_o20 = irep_o20 / $irhold * 0.3
let t_settle_ic_us = $t_settle_ic_us
let t_rdy_ic_us = $t_rdy_ic_us
let vout_peak_ic_mv = $vout_peak_ic_mv
let vout_final_ic = $vout_final_ic
let v5_vx_ic = $v5_vx_ic
let vr1_ic_mv = $vr1_ic_mv
let iref_frac_held = $iref_frac_held
let v5_vx_held = $v5_vx_held
let rdy_held = $rdy_held
let vsg_hold = $vsg_hold
let t_settle_o5_us = $t_settle_o5_us
let t_rdy_o5_us = $t_rdy_o5_us
let vout_peak_o5_mv = $vout_peak_o5_mv
let vout_final_o5 = $vout_final_o5
let iref_frac_o5 = $iref_frac_o5
let rdy_start_o5 = $rdy_start_o5

* bipolars conduct at the end of each start
let v5_vx = $v5_vx
let vr1_mv = $vr1_mv
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
let bipolar_on_pd = 0
if $v5_vx_pd < 1.46
  if $vr1_pd_mv > 30
    let bipolar_on_pd = 1
  end
end
let bipolar_on_ic = 0
if v5_vx_ic < 1.46
  if vr1_ic_mv > 30
    let bipolar_on_ic = 1
  end
end

* figures
let t_settle_us = $t_settle_us
let vout_peak_mv = $vout_peak_mv
let vout_final = $vout_final
let t_rdy_us = $t_rdy_us
let isu_na = $isu_na
let rdy_final = $rdy_final
let t_settle_pd_us = $t_settle_pd_us
let t_rdy_pd_us = $t_rdy_pd_us
let vout_peak_pd_mv = $vout_peak_pd_mv
let vout_final_pd = $vout_final_pd
let vsg_nom = $vsg_nom
print v5_vx vr1_mv bipolar_on
print t_settle_us vout_peak_mv vout_final t_rdy_us rdy_final isu_na
print bipolar_on_pd t_settle_pd_us vout_peak_pd_mv vout_final_pd t_rdy_pd_us
let t_vcp_pd_us = $t_vcp_pd_us
let t_kick_pd_us = $t_kick_pd_us
print t_vcp_pd_us t_kick_pd_us
print vsg_nom vsg_hold iref_frac_held v5_vx_held rdy_held
print bipolar_on_ic t_settle_ic_us vout_peak_ic_mv vout_final_ic t_rdy_ic_us
print iref_frac_o5 rdy_start_o5 t_settle_o5_us vout_peak_o5_mv vout_final_o5 t_rdy_o5_us
print iref_frac_o20 rdy_start_o20 t_settle_o20_us vout_peak_o20_mv vout_final_o20 t_rdy_o20_us

* each start must end in the working state: VOUT inside 0.55 to 0.65 V and the three finals within
* 1 % of each other; a start that ends elsewhere has not started, and counts as the whole window
let final_ok = 1
if vout_final < 0.55
  let final_ok = 0
end
if vout_final > 0.65
  let final_ok = 0
end
if vout_final_pd < 0.55
  let final_ok = 0
end
if vout_final_pd > 0.65
  let final_ok = 0
end
if vout_final_ic < 0.55
  let final_ok = 0
end
if vout_final_ic > 0.65
  let final_ok = 0
end
if abs(vout_final_pd - vout_final) > 0.01 * vout_final
  let final_ok = 0
end
if abs(vout_final_ic - vout_final) > 0.01 * vout_final
  let final_ok = 0
end
if abs(vout_final_o5 - vout_final) > 0.01 * vout_final
  let final_ok = 0
end
if abs(vout_final_o20 - vout_final) > 0.01 * vout_final
  let final_ok = 0
end
if final_ok = 0
  let t_settle_us = 150
  let t_settle_pd_us = 150
  let t_settle_ic_us = 150
  let t_settle_o5_us = 120
  let t_settle_o20_us = 120
  let vout_peak_mv = 1000 * vout_final
end
print final_ok

* worst of the five starts; a start from above IREF counts from the hold's release
let vout_peak_pct = max(max(vout_peak_mv / vout_final, vout_peak_pd_mv / vout_final_pd), vout_peak_ic_mv / vout_final_ic) / 10
let vout_peak_over_pct = max(vout_peak_o5_mv / vout_final_o5, vout_peak_o20_mv / vout_final_o20) / 10
let vout_peak_pct = max(vout_peak_pct, vout_peak_over_pct)
let t_start_us = max(max(t_settle_us, t_settle_pd_us), t_settle_ic_us)
let t_over_us = max(t_settle_o5_us, t_settle_o20_us)
let t_start_us = max(t_start_us, t_over_us)
print vout_peak_over_pct t_over_us
print vout_peak_pct t_start_us
.endc
.end
