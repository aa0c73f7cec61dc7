* startup: supply ramp, PD release and a start from 0.3 IREF, start-up branch current
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
* run switches: PD held high until tpd, core held until trel
.param pdh=0 hold=0 irhold=0
.param tpd=40u trel=40u

* supply ramp
* dc 0, and uic on each start: every start begins from the unpowered circuit, as at t = 0 (an
* operating point of the unpowered circuit printed range errors from the kit resistors before its
* gmin stepping found it, and signoff voids a run on any ngspice error)
vdd vdd 0 dc 0 pwl(0 0 10u {vdd})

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

* loads: monitors' ladder and CL, tester channel on TP
rlad vout 0 120k
cl vout 0 {cload}
rtp tp 0 100meg
ctp tp 0 30p

* No nodesets: the three starts begin unpowered, powered down and held, none of them near the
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
print vsg_nom vsg_hold iref_frac_held v5_vx_held rdy_held
print bipolar_on_ic t_settle_ic_us vout_peak_ic_mv vout_final_ic t_rdy_ic_us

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
if final_ok = 0
  let t_settle_us = 150
  let t_settle_pd_us = 150
  let t_settle_ic_us = 150
  let vout_peak_mv = 1000 * vout_final
end
print final_ok

* worst of the three starts
let vout_peak_pct = max(max(vout_peak_mv / vout_final, vout_peak_pd_mv / vout_final_pd), vout_peak_ic_mv / vout_final_ic) / 10
let t_start_us = max(max(t_settle_us, t_settle_pd_us), t_settle_ic_us)
print vout_peak_pct t_start_us
.endc
.end
