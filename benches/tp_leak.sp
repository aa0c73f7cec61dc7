* tp_leak: leakage of the test multiplexer onto TP with the pin released (TSEL = 00)
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param vtp=0

* supply and pins through 1 kOhm: mid code, TSEL = 00
vdd vdd 0 dc {vdd}
rpd pd 0 1k
vt4 t4i 0 {vdd}
rt4 t4i t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rs1 ts1 0 1k
rs0 ts0 0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 ts1 ts0 vout tp vetref

* loads; the tester forces TP to either rail
rlad vout 0 120k
cl vout 0 10p
vtp tp 0 {vtp}

* The core's nodesets alone: with the buffer's as well (those of the func bench), Newton lands on
* the kit resistor's false solution at ss_cold (VOUT 1.0 V or 6.8 V), which the figure's guard refuses.
.nodeset v(xdut.xana.v5)=0.68 v(xdut.xana.v6)=0.68 v(xdut.xana.vx)=0.45 v(xdut.xana.xcore.vy)=0.45
+ v(xdut.xana.ve1)=0.63 v(xdut.v2)=0.8 v(xdut.xana.v1)=0.8 v(vout)=0.6

.control
* TP at VSS, then at VDD; the source's current is what the IP drives into the pin
op
let tmp = abs(i(vtp)) * 1e12
set leak_low = $&tmp
let tmp = v(vout)
set vout_op = $&tmp
let tmp = v(xdut.xana.v5) / v(xdut.xana.vx)
set v5_vx = $&tmp
let tmp = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
set vr1_mv = $&tmp
alterparam vtp = $&vdd
reset
op
let leak_high_pa = abs(i(vtp)) * 1e12
let vout_high = v(vout)
let v5_vx_high = v(xdut.xana.v5) / v(xdut.xana.vx)
let leak_low_pa = $leak_low
let vout_op = $vout_op
let v5_vx = $v5_vx
let vr1_mv = $vr1_mv

* bipolars conduct and VOUT is in range at both points
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    if v5_vx_high < 1.46
      let bipolar_on = 1
    end
  end
end
let vout_ok = (abs(vout_op - 0.6) lt 0.05) and (abs(vout_high - 0.6) lt 0.05)
print v5_vx vr1_mv bipolar_on vout_op vout_high vout_ok leak_low_pa leak_high_pa
* the judged figure, worse of the two pin states, only from the conducting operating point; at any
* other the figure is not printed and its row fails as not measured
if bipolar_on and vout_ok
  let tp_leak_pa = max(leak_low_pa, leak_high_pa)
  print tp_leak_pa
else
  echo tp_leak: not the conducting operating point, no figure
end
.endc
.end
