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

.nodeset v(xdut.xana.v5)=0.68 v(xdut.xana.v6)=0.68 v(xdut.xana.vx)=0.45 v(xdut.xana.xcore.vy)=0.45
+ v(xdut.xana.ve1)=0.63 v(xdut.v2)=0.8 v(xdut.xana.v1)=0.8 v(vout)=0.6
+ v(xdut.xana.vzb)=0.5 v(xdut.xana.vt)=0.57 v(xdut.xana.v8)=1.1 v(xdut.xana.v7)=0.95
+ v(xdut.xana.vza)=0.5 v(xdut.xana.vcp)={vdd-1.2}
+ v(xdut.xana.xcore.p3)={vdd-0.25} v(xdut.xana.xcore.p4)={vdd-0.25} v(xdut.xana.xcore.p5)={vdd-0.25} v(xdut.xana.xcore.p6)={vdd-0.25} v(xdut.xana.xcore.p7)={vdd-0.25} v(xdut.xana.xcore.p8)={vdd-0.25}
+ v(xdut.xana.xtmux.v2r)=0.8 v(xdut.xana.xtmux.nd)=0.84 v(xdut.xana.xtmux.nm)=0.37 v(xdut.xana.xtmux.nb)=0.37

* Operating points to 6 uV (default reltol 1e-3 leaves up to 0.4 mV on VOUT)
.option reltol=1e-5
.control
* start from the ramp at mid code
* uic: the ramp starts from the unpowered circuit, as the supply does at t = 0
tran 20n 80u uic
meas tran vout_ramp find v(vout) at=80u
meas tran v5_ramp find v(xdut.xana.v5) at=80u
meas tran vx_ramp find v(xdut.xana.vx) at=80u
set vout_ramp = $&vout_ramp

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
