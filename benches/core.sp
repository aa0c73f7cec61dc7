* core: drawn core alone, PTAT drop across R1 against its ideal
.include ../ip/vr_core.spice

.param vdd=1.8

* supply, enabled, core loop closed (V2 to V2G); the copies' drains held where the buffer holds
* them, R7 and R8 left to VSS alone
vdd vdd 0 dc {vdd}
xcore vdd 0 vdd v1 v2 v2 v5 vx v6 ve1 v7 v8 vza vzb vcp vr_core
vv7 v7 0 dc 0.95
vv8 v8 0 dc 1.1

* corner temperature as a node, for kT/q
btemp temp 0 v=temper
rtemp temp 0 1meg

* conducting operating point
* The kit's res_xhigh_po can settle at a false operating point, and the zero-current state is a
* solution too, so the solver starts from the conducting state and the checks below confirm it.
.nodeset v(v5)=0.68 v(v6)=0.68 v(vx)=0.45 v(xcore.vy)=0.45 v(ve1)=0.63 v(v2)=0.8 v(v1)=0.8
+ v(vcp)={vdd-1.2} v(xcore.v3)=0.9 v(xcore.v4)=0.9
+ v(xcore.p3)={vdd-0.25} v(xcore.p4)={vdd-0.25} v(xcore.p5)={vdd-0.25} v(xcore.p6)={vdd-0.25}
+ v(xcore.p7)={vdd-0.25} v(xcore.p8)={vdd-0.25}

.control
op
let vr1_mv = (v(v6) - v(ve1)) * 1000
let v5_vx = v(v5) / v(vx)
let ideal_mv = 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19 * ln(8) * 1000
let v6_v5_mv = (v(v6) - v(v5)) * 1000
let vx_vy_mv = (v(vx) - v(xcore.vy)) * 1000
let temp_c = v(temp)
print temp_c v5_vx vr1_mv ideal_mv v6_v5_mv vx_vy_mv

* bipolars conduct: V5/VX below its linear-divider value (1 + R5A / (1.22 R5B) = 1.49), a PTAT
* drop across R1, and every core node inside the rails
let bipolar_on = 0
let inside = 1
foreach node v1 v2 v5 v6 vx ve1 xcore.vy
  if v($node) < 0
    let inside = 0
  end
  if v($node) > v(vdd)
    let inside = 0
  end
end
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = inside
  end
end
print bipolar_on

* the row's figure only from the conducting state
if bipolar_on
  let vr1_err_mv = abs(vr1_mv - ideal_mv)
  print vr1_err_mv
else
  echo "core: the operating point is not the conducting one; vr1_err_mv is not printed"
end
.endc
.end
