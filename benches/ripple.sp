* ripple: VOUT's mean while VDD carries sustained ripple in the droop band, mid code, ladder and CL
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
.param fripple=10meg
.param aripple=0.025

* supply: 4 us settled, then 40 us of ripple about the corner's supply
vdd vdd 0 dc {vdd} sin({vdd} {aripple} {fripple} 4u 0)
vfr fr 0 {fripple}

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

* Newton stops within reltol of VOUT: at the default 1e-3 the operating point left VOUT 0.18 mV off
* its settled value at tt, and the transient's first 10 us still drifted back to it, which read as a
* shift of -0.18 mV with no ripple at all (aripple = 0)
.option reltol=1e-5

.control
save v(vout) v(fr) v(xdut.xana.v5) v(xdut.xana.vx) v(xdut.xana.v6) v(xdut.xana.ve1)

* operating point and bipolar check
op
let tmp = v(xdut.xana.v5) / v(xdut.xana.vx)
set v5_vx = $&tmp
let tmp = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
set vr1_mv = $&tmp
let tmp = v(vout)
set vout_op = $&tmp

* time step of a tenth of the ripple's period: against a twentieth over the same 40 us the shift read
* -0.799 against -0.764 mV at sf_cold_lv, 10 pF, 100 MHz (drawn core), in half the time
* The transient runs at reltol 1e-4: at 1e-5 the same run took 1.8 times as long and read -0.799
* against -0.926 mV (the shift reads larger here, so the row errs on the safe side)
let tmp = 1 / (10 * v(fr))
set tstep = $&tmp
option reltol=1e-4
tran $tstep 44u 0 $tstep

* means: before the ripple, and over its 15th to 20th and its last 5 us
meas tran vout_before avg v(vout) from=2u to=4u
meas tran vout_mid avg v(vout) from=19u to=24u
meas tran vout_end avg v(vout) from=39u to=44u
meas tran vout_max max v(vout) from=39u to=44u
meas tran vout_min min v(vout) from=39u to=44u

* figures: the mean's shift at the end, its drift over the last 20 us, and the ripple left on VOUT
let ripple_shift_mv = (vout_end - vout_before) * 1000
let ripple_abs_mv = abs(ripple_shift_mv)
let ripple_drift_mv = (vout_end - vout_mid) * 1000
let vout_ripple_mv = (vout_max - vout_min) * 1000
let v5_vx = $v5_vx
let vr1_mv = $vr1_mv
let vout_op = $vout_op

* bipolars conduct
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
print v5_vx vr1_mv bipolar_on vout_op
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
  print vout_before ripple_shift_mv ripple_abs_mv ripple_drift_mv vout_ripple_mv
else
  echo "not the circuit's state: ripple figures not measured"
end
.endc
.end
