* kick: the monitors' comparators kicking VOUT, as charge sharing on CL (application note)
* A comparator input of ck (50 fF) that its clock swings by vk (1.8 V) at fk (100 MHz) puts
* Q = ck vk on VOUT at each edge, alternately up and down. Faster than the buffer can answer, VOUT
* steps by Q / (CL + ck) at each edge and returns at the loop's pace once the kicks stop.
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
.param ck=50f
.param vk=1.8
.param fk=100meg

vdd vdd 0 dc {vdd}
vq q 0 {ck * vk}
vcl cl 0 {cload}

* 0.5 us of kicks from 2 us, 100 ps edges; the last edge, a falling one, at 2.495 us
vk kick 0 pulse(0 {vk} 2u 100p 100p {0.5 / fk - 100p} {1 / fk})
vgate gate 0 pwl(0 1 {2.5u - 0.25 / fk} 1 {2.5u - 0.25 / fk + 1p} 0)
bk kg 0 v = v(kick) * v(gate)
ckick kg vout {ck}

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

* Newton stops within reltol of VOUT (see ripple.sp)
.option reltol=1e-5

.control
save v(vout) v(q) v(cl) v(xdut.xana.v5) v(xdut.xana.vx) v(xdut.xana.v6) v(xdut.xana.ve1)
op
let tmp = v(xdut.xana.v5) / v(xdut.xana.vx)
set v5_vx = $&tmp
let tmp = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
set vr1_mv = $&tmp
let tmp = v(q) / (v(cl) + v(q) / 1.8)
set kick_expected_mv = $&tmp
tran 100p 4u 0 100p

meas tran vout_before avg v(vout) from=1u to=2u
meas tran vout_burst avg v(vout) from=2.2u to=2.48u
meas tran vout_max max v(vout) from=2.2u to=2.48u
meas tran vout_min min v(vout) from=2.2u to=2.48u

* figures: VOUT's step at each edge (peak to peak over the burst's second half), its mean shift,
* and the time after the last edge until VOUT stays within 1 mV of its value before the kicks
let kick_pp_mv = (vout_max - vout_min) * 1000
let kick_expected_mv = $kick_expected_mv * 1000
let kick_shift_mv = (vout_burst - vout_before) * 1000
let out = (abs(v(vout) - vout_before) gt 1e-3) * (time gt 2.495u)
let kick_rec_ns = vecmax(out * abs(time - 2.495u)) * 1e9
let v5_vx = $v5_vx
let vr1_mv = $vr1_mv
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
let state_ok = bipolar_on
if vout_before < 0.55
  let state_ok = 0
end
if vout_before > 0.65
  let state_ok = 0
end
print v5_vx vr1_mv bipolar_on state_ok
if state_ok = 1
  print vout_before kick_expected_mv kick_pp_mv kick_shift_mv kick_rec_ns
else
  echo "not the circuit's state: kick figures not measured"
end
.endc
.end
