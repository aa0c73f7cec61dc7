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

* Every node that can stray starts near its solution. The first operating point, at 27 C, starts
* from the values below; each further temperature starts from the solution at its neighbour, 10 C
* away, through alterparam and reset (the mismatch sample is kept). With the cell's nodes alone
* set, the buffer's inner nodes and the trim string took steps of thousands of volts in the first
* Newton iterations of some samples: the kit resistor's body turns negative beyond about 25 V across
* one 3.3 um trim unit, and ngspice stopped with "out of range for ^" in its equation (10 of 30
* samples at tt, at the first point after 27 C). Mid code shorts segments 0 to 3, so their nodes
* sit at VOUT, and segment 4 spans VOUT to VT.
.param ns_vout=0.6 ns_v2=0.8 ns_v1=0.8 ns_v5=0.68 ns_v6=0.68 ns_ve1=0.63 ns_vx=0.45 ns_vy=0.45
+ ns_v3=0.9 ns_v4=0.9 ns_vt=0.57 ns_vzb=0.5 ns_vza=0.5 ns_v7=0.95 ns_v8=1.1 ns_vcp={vdd-1.2}
+ ns_p3={vdd-0.25} ns_p4={vdd-0.25} ns_p5={vdd-0.25} ns_p6={vdd-0.25} ns_p7={vdd-0.25} ns_p8={vdd-0.25}
+ ns_m7=0.53 ns_m8=0.53
+ ns_da={vdd-0.88} ns_s=0.22 ns_td=0.34 ns_ok={vdd-0.05} ns_dl={vdd} ns_dlb=0 ns_sug=0 ns_rdy={vdd}
+ ns_v2r=0.8 ns_nd=0.84 ns_nm=0.37 ns_nb=0.37
.nodeset v(vout)={ns_vout} v(xdut.v2)={ns_v2} v(xdut.xana.v1)={ns_v1} v(xdut.xana.v5)={ns_v5}
+ v(xdut.xana.v6)={ns_v6} v(xdut.xana.ve1)={ns_ve1} v(xdut.xana.vx)={ns_vx}
+ v(xdut.xana.xcore.vy)={ns_vy} v(xdut.xana.xcore.v3)={ns_v3} v(xdut.xana.xcore.v4)={ns_v4}
+ v(xdut.xana.vt)={ns_vt} v(xdut.xana.vzb)={ns_vzb} v(xdut.xana.vza)={ns_vza}
+ v(xdut.xana.v7)={ns_v7} v(xdut.xana.v8)={ns_v8} v(xdut.xana.vcp)={ns_vcp}
+ v(xdut.xana.xcore.p3)={ns_p3} v(xdut.xana.xcore.p4)={ns_p4} v(xdut.xana.xcore.p5)={ns_p5}
+ v(xdut.xana.xcore.p6)={ns_p6} v(xdut.xana.xcore.p7)={ns_p7} v(xdut.xana.xcore.p8)={ns_p8}
+ v(xdut.xana.xbuf.m7)={ns_m7} v(xdut.xana.xbuf.m8)={ns_m8} v(xdut.xana.xstart.da)={ns_da}
+ v(xdut.xana.xstart.s)={ns_s} v(xdut.xana.xstart.td)={ns_td} v(xdut.xana.xstart.ok)={ns_ok}
+ v(xdut.xana.xstart.dl)={ns_dl} v(xdut.xana.xstart.dlb)={ns_dlb} v(xdut.xana.xstart.sug)={ns_sug}
+ v(xdut.xana.xtmux.v2r)={ns_v2r} v(xdut.xana.xtmux.nd)={ns_nd}
+ v(xdut.xana.xtmux.nm)={ns_nm} v(xdut.xana.xtmux.nb)={ns_nb}
+ v(xdut.rdy)={ns_rdy} v(xdut.xana.xtrim.t1)={ns_vout} v(xdut.xana.xtrim.t2)={ns_vout}
+ v(xdut.xana.xtrim.t3)={ns_vout} v(xdut.xana.xtrim.t4)={ns_vout} v(xdut.xana.xtrim.u1_1)={ns_vout}
+ v(xdut.xana.xtrim.u2_1)={ns_vout} v(xdut.xana.xtrim.u2_2)={ns_vout}
+ v(xdut.xana.xtrim.u2_3)={ns_vout} v(xdut.xana.xtrim.u3_1)={ns_vout}
+ v(xdut.xana.xtrim.u3_2)={ns_vout} v(xdut.xana.xtrim.u3_3)={ns_vout}
+ v(xdut.xana.xtrim.u3_4)={ns_vout} v(xdut.xana.xtrim.u3_5)={ns_vout}
+ v(xdut.xana.xtrim.u3_6)={ns_vout} v(xdut.xana.xtrim.u3_7)={ns_vout}
+ v(xdut.xana.xtrim.u4_1)={ns_vout-1*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_2)={ns_vout-2*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_3)={ns_vout-3*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_4)={ns_vout-4*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_5)={ns_vout-5*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_6)={ns_vout-6*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_7)={ns_vout-7*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_8)={ns_vout-8*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_9)={ns_vout-9*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_10)={ns_vout-10*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_11)={ns_vout-11*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_12)={ns_vout-12*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_13)={ns_vout-13*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_14)={ns_vout-14*(ns_vout-ns_vt)/16}
+ v(xdut.xana.xtrim.u4_15)={ns_vout-15*(ns_vout-ns_vt)/16}

* Newton stops within reltol of VOUT: the default 1e-3 left points up to 0.1 mV apart by their start
.option reltol=1e-5
.control
* operating points from 0 to 100 C, each its own op: a .dc temp sweep starts every point afresh
* and walked onto the resistor model's false solution, whose voltage coefficient turns negative
* at hundreds of volts. The path runs from 27 C down to 0 C, then from 27 C up to 100 C.
* parameter and node of each nodeset that follows the path
set nodes = ( )
set nodes = ( $nodes ns_vout vout ns_v2 xdut.v2 ns_v1 xdut.xana.v1 ns_v5 xdut.xana.v5 )
set nodes = ( $nodes ns_v6 xdut.xana.v6 ns_ve1 xdut.xana.ve1 ns_vx xdut.xana.vx ns_vy xdut.xana.xcore.vy )
set nodes = ( $nodes ns_v3 xdut.xana.xcore.v3 ns_v4 xdut.xana.xcore.v4 ns_vt xdut.xana.vt ns_vzb xdut.xana.vzb )
set nodes = ( $nodes ns_vza xdut.xana.vza ns_v7 xdut.xana.v7 ns_v8 xdut.xana.v8 ns_vcp xdut.xana.vcp )
set nodes = ( $nodes ns_p3 xdut.xana.xcore.p3 ns_p4 xdut.xana.xcore.p4 ns_p5 xdut.xana.xcore.p5 ns_p6 xdut.xana.xcore.p6 )
set nodes = ( $nodes ns_p7 xdut.xana.xcore.p7 ns_p8 xdut.xana.xcore.p8 ns_m7 xdut.xana.xbuf.m7 ns_m8 xdut.xana.xbuf.m8 )
set nodes = ( $nodes ns_da xdut.xana.xstart.da ns_s xdut.xana.xstart.s ns_td xdut.xana.xstart.td ns_ok xdut.xana.xstart.ok )
set nodes = ( $nodes ns_dl xdut.xana.xstart.dl ns_dlb xdut.xana.xstart.dlb ns_sug xdut.xana.xstart.sug ns_rdy xdut.rdy )
set nodes = ( $nodes ns_v2r xdut.xana.xtmux.v2r ns_nd xdut.xana.xtmux.nd ns_nm xdut.xana.xtmux.nm ns_nb xdut.xana.xtmux.nb )
set temp = 27
op
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
* the 27 C solution, kept to restart the upward half of the path
set start = ( )
set is_name = 1
foreach item $nodes
  if $is_name = 1
    set is_name = 0
  else
    let value = v($item)
    set start = ( $start $&value )
    set is_name = 1
  end
end
set path = ( 20 10 0 30 40 50 60 70 80 90 100 )

* first pass, plain Newton iteration from the neighbour's solution
* A point is taken only with the trim string between VSS and VDD and VOUT within 0.3 to 0.9 V:
* the false solution can keep the string in range and lift VOUT to over 1 V.
set bad = 0
set good1 = ( )
set vout1 = ( )
set ratio1 = ( )
set vr1_1 = ( )
foreach t $path
  if $t = 30
    * back to the 27 C solution
    let position = 1
    set is_name = 1
    foreach item $nodes
      if $is_name = 1
        set name = $item
        set is_name = 0
      else
        set value = $start[$&position]
        alterparam $name=$value
        let position = position + 1
        set is_name = 1
      end
    end
    reset
  end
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
  * this solution starts the next point, if it is a true one
  if $good = 1
    set is_name = 1
    foreach item $nodes
      if $is_name = 1
        set name = $item
        set is_name = 0
      else
        let value = v($item)
        set value = $&value
        alterparam $name=$value
        set is_name = 1
      end
    end
    reset
  end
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
  foreach t $path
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

* each temperature from the pass that found the true solution, in the order 0 to 100 C
let vout_t = vector(11)
let ratio_t = vector(11)
let vr1_t = vector(11)
let op_retries = 0
let op_ok = 1
let position = 1
foreach t $path
  let index = $t / 10
  if $good1[$&position] = 1
    let vout_t[index] = $vout1[$&position]
    let ratio_t[index] = $ratio1[$&position]
    let vr1_t[index] = $vr1_1[$&position]
  else
    let op_retries = op_retries + 1
    let vout_t[index] = $vout2[$&position]
    let ratio_t[index] = $ratio2[$&position]
    let vr1_t[index] = $vr1_2[$&position]
    if $good2[$&position] = 0
      let op_ok = 0
    end
  end
  let position = position + 1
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
