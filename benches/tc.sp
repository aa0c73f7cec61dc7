* tc: untrimmed output over 0 to 100 C, box method
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8

* supply and pins at mid code through 1 kOhm
vdd vdd 0 {vdd}
rpd pd 0 1k
rt4 t4 vdd 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rs1 s1 0 1k
rs0 s0 0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 s1 s0 vout tp vetref

* loads
rlad vout 0 120k
cl vout 0 10p
rtp tp 0 100meg
ctp tp 0 30p

.nodeset v(xdut.xana.v5)=0.68 v(xdut.xana.v6)=0.68 v(xdut.xana.vx)=0.45 v(xdut.xana.xcore.vy)=0.45
+ v(xdut.xana.ve1)=0.63 v(xdut.v2)=0.8 v(xdut.xana.v1)=0.8 v(vout)=0.6
+ v(xdut.xana.vzb)=0.5 v(xdut.xana.vt)=0.57 v(xdut.xana.xbuf.v8)=1.1 v(xdut.xana.xbuf.v7)=0.95
+ v(xdut.xana.xbuf.vza)=0.5

* Every other node near its solution too. Left free, the buffer's inner nodes and the trim string
* took steps of thousands of volts in the first Newton iterations of some mismatch samples: the
* kit resistor's body turns negative beyond about 25 V across one 3.3 um trim unit, and ngspice
* stopped with "out of range for ^" in its equation (10 of 30 samples at tt, at the first point after 27 C).
* Mid code shorts segments 0 to 3, so their nodes sit at VOUT and segment 4 spans VOUT to VT.
.nodeset v(xdut.xana.xtrim.t1)=0.6 v(xdut.xana.xtrim.t2)=0.6 v(xdut.xana.xtrim.t3)=0.6 v(xdut.xana.xtrim.t4)=0.6 v(xdut.xana.xtrim.u1_1)=0.6 v(xdut.xana.xtrim.u2_1)=0.6 v(xdut.xana.xtrim.u2_2)=0.6 v(xdut.xana.xtrim.u2_3)=0.6
+ v(xdut.xana.xtrim.u3_1)=0.6 v(xdut.xana.xtrim.u3_2)=0.6 v(xdut.xana.xtrim.u3_3)=0.6 v(xdut.xana.xtrim.u3_4)=0.6 v(xdut.xana.xtrim.u3_5)=0.6 v(xdut.xana.xtrim.u3_6)=0.6 v(xdut.xana.xtrim.u3_7)=0.6
+ v(xdut.xana.xtrim.u4_1)=0.598 v(xdut.xana.xtrim.u4_2)=0.596 v(xdut.xana.xtrim.u4_3)=0.594 v(xdut.xana.xtrim.u4_4)=0.592 v(xdut.xana.xtrim.u4_5)=0.590 v(xdut.xana.xtrim.u4_6)=0.588 v(xdut.xana.xtrim.u4_7)=0.586 v(xdut.xana.xtrim.u4_8)=0.584
+ v(xdut.xana.xtrim.u4_9)=0.582 v(xdut.xana.xtrim.u4_10)=0.580 v(xdut.xana.xtrim.u4_11)=0.578 v(xdut.xana.xtrim.u4_12)=0.576 v(xdut.xana.xtrim.u4_13)=0.574 v(xdut.xana.xtrim.u4_14)=0.572 v(xdut.xana.xtrim.u4_15)=0.570
+ v(xdut.xana.xbuf.p8)=1.25 v(xdut.xana.xbuf.m7)=0.53 v(xdut.xana.xbuf.m8)=0.53 v(xdut.xana.xbuf.vc)=0.24
+ v(xdut.xana.xbuf.r7a)=0.4 v(xdut.xana.xbuf.r7b)=0.32 v(xdut.xana.xbuf.r7c)=0.24
+ v(xdut.xana.xbuf.r7d)=0.16 v(xdut.xana.xbuf.r7e)=0.08 v(xdut.xana.xcore.v3)=0.9 v(xdut.xana.xcore.v4)=0.9
+ v(xdut.xana.xstart.ok)={vdd-0.05} v(xdut.xana.xstart.sug)=0 v(xdut.xana.xstart.dl)={vdd}
+ v(xdut.xana.xstart.dlb)=0 v(xdut.xana.xstart.da)=0.92 v(xdut.xana.xstart.s)=0.22
+ v(xdut.xana.xstart.td)=0.34 v(xdut.rdy)={vdd}

.control
* operating points from 0 to 100 C, each from the nodeset: a .dc temp sweep can walk onto the
* resistor model's false solution, whose voltage coefficient turns negative at hundreds of volts
op
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
set temps = ( 0 10 20 30 40 50 60 70 80 90 100 )

* first pass, plain Newton iteration
* A point is taken only with the trim string between VSS and VDD and VOUT within 0.3 to 0.9 V:
* the false solution can keep the string in range and lift VOUT to over 1 V.
set bad = 0
set good1 = ( )
set vout1 = ( )
set ratio1 = ( )
set vr1_1 = ( )
foreach t $temps
  set temp = $t
  op
  let vtrim = v(xdut.xana.vt)
  let vnow = v(vout)
  let ratio = v(xdut.xana.v5) / v(xdut.xana.vx)
  let vr1 = v(xdut.xana.v6) - v(xdut.xana.ve1)
  set good = 1
  if vtrim > $vdd_now
    set good = 0
  end
  if vtrim < 0
    set good = 0
  end
  if vnow > 0.9
    set good = 0
  end
  if vnow < 0.3
    set good = 0
  end
  if $good = 0
    set bad = 1
  end
  set good1 = ( $good1 $good )
  set vout1 = ( $vout1 $&vnow )
  set ratio1 = ( $ratio1 $&ratio )
  set vr1_1 = ( $vr1_1 $&vr1 )
end

* second pass only if the first found the false solution: gmin stepping from the start
* (ngspice can't switch noopiter off again, so it runs last)
set good2 = ( $good1 )
set vout2 = ( $vout1 )
set ratio2 = ( $ratio1 )
set vr1_2 = ( $vr1_1 )
if $bad = 1
  option noopiter
  set good2 = ( )
  set vout2 = ( )
  set ratio2 = ( )
  set vr1_2 = ( )
  foreach t $temps
    set temp = $t
    op
    let vtrim = v(xdut.xana.vt)
    let vnow = v(vout)
    let ratio = v(xdut.xana.v5) / v(xdut.xana.vx)
    let vr1 = v(xdut.xana.v6) - v(xdut.xana.ve1)
    set good = 1
    if vtrim > $vdd_now
      set good = 0
    end
    if vtrim < 0
      set good = 0
    end
    if vnow > 0.9
      set good = 0
    end
    if vnow < 0.3
      set good = 0
    end
    set good2 = ( $good2 $good )
    set vout2 = ( $vout2 $&vnow )
    set ratio2 = ( $ratio2 $&ratio )
    set vr1_2 = ( $vr1_2 $&vr1 )
  end
end

* each temperature from the pass that found the true solution
let vout_t = vector(11)
let ratio_t = vector(11)
let vr1_t = vector(11)
let op_retries = 0
let op_ok = 1
let index = 0
foreach position 1 2 3 4 5 6 7 8 9 10 11
  if $good1[$position] = 1
    let vout_t[index] = $vout1[$position]
    let ratio_t[index] = $ratio1[$position]
    let vr1_t[index] = $vr1_1[$position]
  else
    let op_retries = op_retries + 1
    let vout_t[index] = $vout2[$position]
    let ratio_t[index] = $ratio2[$position]
    let vr1_t[index] = $vr1_2[$position]
    if $good2[$position] = 0
      let op_ok = 0
    end
  end
  let index = index + 1
end

* box method
let vout_max = maximum(vout_t)
let vout_min = minimum(vout_t)
let vout_avg = mean(vout_t)
let tc_ppm = (vout_max - vout_min) / vout_avg / 100 * 1e6
let tilt_mv = (vout_t[10] - vout_t[0]) * 1000
let v5_vx = maximum(ratio_t)
let vr1_mv = minimum(vr1_t) * 1000

* bipolars conduct at every temperature
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
print v5_vx vr1_mv bipolar_on op_ok op_retries
print vout_max vout_min vout_avg tc_ppm tilt_mv
.endc
.end
