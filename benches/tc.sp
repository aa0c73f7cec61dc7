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
