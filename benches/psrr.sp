* psrr: supply rejection at VOUT from 10 Hz to 100 MHz, mid code, ladder and CL
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p

* supply with the AC stimulus, pins through 1 kOhm: mid code, TSEL = 00
vdd vdd 0 dc {vdd} ac 1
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

* Newton stops within reltol of VOUT: at the default 1e-3 psrr_100hz at ss_cold moved by 2.7 dB with
* the path that Newton took to the same operating point
.option reltol=1e-5

.control
* operating point by gmin stepping from the nodesets
* Plain Newton's first steps took a kit resistor's body (R8's lowest unit) out of range at ss_cold,
* an ngspice error that voids the run, although gmin stepping then found the circuit's state; the
* path changed with as little as the cascode bias's capacitor.
option noopiter
op
let tmp = v(vout)
set vout_op = $&tmp
let tmp = v(xdut.xana.v5) / v(xdut.xana.vx)
set v5_vx = $&tmp
let tmp = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
set vr1_mv = $&tmp

* VOUT over VDD, 20 points a decade
ac dec 20 10 100meg
meas ac gain_100hz_db find vdb(vout) at=100
meas ac gain_1khz_db find vdb(vout) at=1k
meas ac gain_10khz_db find vdb(vout) at=10k

* worst point of the band, read from the samples
let gain_db = vdb(vout)
let count = length(gain_db)
let worst = 0
let index = 1
while index < count
  if gain_db[index] > gain_db[worst]
    let worst = index
  end
  let index = index + 1
end
let psrr_band_db = -gain_db[worst]
let psrr_band_hz = real(frequency[worst])
let band_points = count

* figures: rejection is positive
let psrr_100hz_db = -gain_100hz_db
let psrr_1khz_db = -gain_1khz_db
let psrr_10khz_db = -gain_10khz_db
let vout_op = $vout_op
let v5_vx = $v5_vx
let vr1_mv = $vr1_mv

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
if vout_op < 0.55
  let state_ok = 0
end
if vout_op > 0.65
  let state_ok = 0
end
print state_ok
if state_ok = 1
  print psrr_100hz_db psrr_1khz_db psrr_10khz_db
  print psrr_band_db psrr_band_hz band_points
else
  echo "not the circuit's state: psrr figures not measured"
end
.endc
.end
