* idd: supply current of the IP at mid code, the ladder's current taken out
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p

* supply ramp and pins through 1 kOhm: mid code, TSEL = 00
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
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

* loads: ladder through its ammeter, CL, tester channel on TP
vlad vout lad 0
rlad lad 0 120k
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
* ramp, settle, average the last 20 us
tran 20n 100u
meas tran ivdd avg i(vdd) from=80u to=100u
meas tran ilad avg i(vlad) from=80u to=100u
meas tran vout_end find v(vout) at=100u
meas tran v5_end find v(xdut.xana.v5) at=100u
meas tran vx_end find v(xdut.xana.vx) at=100u
meas tran v6_end find v(xdut.xana.v6) at=100u
meas tran ve1_end find v(xdut.xana.ve1) at=100u

* figures
* The source's current is negative when it delivers; the ladder's runs from VOUT to VSS.
let idd_total_ua = -ivdd * 1e6
let ilad_ua = ilad * 1e6
let idd_ua = idd_total_ua - ilad_ua
let v5_vx = v5_end / vx_end
let vr1_mv = (v6_end - ve1_end) * 1000

* bipolars conduct
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
print v5_vx vr1_mv bipolar_on vout_end
* the circuit's state: the bipolars conduct and VOUT lies inside 0.55 to 0.65 V at mid code;
* figures of any other operating point are not this circuit's, and are not printed
let state_ok = bipolar_on
if vout_end < 0.55
  let state_ok = 0
end
if vout_end > 0.65
  let state_ok = 0
end
print state_ok
if state_ok = 1
  print idd_ua idd_total_ua ilad_ua
else
  echo "not the circuit's state: idd_ua not measured"
end
.endc
.end
