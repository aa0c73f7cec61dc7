* noise: output noise 10 Hz to 100 kHz, with the resistor bodies that ngspice leaves silent
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param cload=10p
.param noise_on=1
.func rbody(w,l) {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd)}

* supply, reference input of .noise
vdd vdd 0 dc {vdd} ac 1

* pins through 1 kOhm, mid code, test mode off
vpd pdi 0 0
rpd pdi pd 1k
vt4 t4i 0 {vdd}
vt3 t3i 0 0
vt2 t2i 0 0
vt1 t1i 0 0
vt0 t0i 0 0
vs1 s1i 0 0
vs0 s0i 0 0
rt4 t4i t4 1k
rt3 t3i t3 1k
rt2 t2i t2 1k
rt1 t1i t1 1k
rt0 t0i t0 1k
rs1 s1i s1 1k
rs0 s0i s0 1k

xdut vdd 0 pd t4 t3 t2 t1 t0 s1 s0 vout tp vetref

* loads: ladder and CL, tester channel on TP
rlad vout 0 120k
cl vout 0 {cload}
rtp tp 0 100meg
ctp tp 0 30p

* Body noise proxies
* The kit's res_xhigh_po body is a behavioural element, silent in .noise. Each proxy is a plain
* resistor of the body's value, shorted by a 0 V source, and a CCCS copies its 4kT/R noise current
* across the body's ends, so the proxies carry nothing at DC. The test-mode replica resistors are
* left out, since they reach TP only through switches that are off here.

* core: R1, R5A, R5B, R6A, R6B, R7, R8 and the cascode bias resistor Rb, each across its ends
* The drawn core's resistors are series units named by extraction, so each proxy spans the whole
* resistor, where its body's Norton noise current is the same (a series string of units gives
* 4kT/R of the sum across its ends), and takes the kit's body equation at the schematic's W and L,
* which must follow vr_core by hand. Rb (W 0.35) runs from VCP through its enable switch, whose
* few kOhm are left in the span from VCP to VSS; at W 0.35 the kit adds a current-crowding term
* that rbody leaves out (about 8 % more resistance, so that proxy is about 4 % noisier).
rn1 pn1 0 {rbody(5.73,146.32)}
vn1 pn1 0 0
fn1 xdut.xana.v6 xdut.xana.ve1 vn1 {noise_on}
rn2 pn2 0 {rbody(5.73,584.67)}
vn2 pn2 0 0
fn2 xdut.xana.v5 xdut.xana.vx vn2 {noise_on}
rn3 pn3 0 {rbody(5.73,980.35)}
vn3 pn3 0 0
fn3 xdut.xana.vx 0 vn3 {noise_on}
rn4 pn4 0 {rbody(5.73,584.67)}
vn4 pn4 0 0
fn4 xdut.xana.v6 xdut.xana.xcore.vy vn4 {noise_on}
rn5 pn5 0 {rbody(5.73,980.35)}
vn5 pn5 0 0
fn5 xdut.xana.xcore.vy 0 vn5 {noise_on}
rn6 pn6 0 {6*rbody(5.73,118.26)}
vn6 pn6 0 0
fn6 xdut.xana.vza 0 vn6 {noise_on}
rn7 pn7 0 {6*rbody(5.73,118.26)}
vn7 pn7 0 0
fn7 xdut.xana.vzb 0 vn7 {noise_on}
rn8 pn8 0 {rbody(0.35,240)}
vn8 pn8 0 0
fn8 xdut.xana.vcp 0 vn8 {noise_on}

* buffer: R4; the control block sets its proxy and the trim string's to their bodies' V/I at the
* operating point
rn9 pn9 0 1meg
vn9 pn9 0 0
fn9 xdut.xana.xbuf.xr4.t1 xdut.xana.xbuf.xr4.t2 vn9 {noise_on}

* trim string, one proxy a unit
rn10 pn10 0 1meg
vn10 pn10 0 0
fn10 xdut.xana.xtrim.xr0_0.t1 xdut.xana.xtrim.xr0_0.t2 vn10 {noise_on}
rn11 pn11 0 1meg
vn11 pn11 0 0
fn11 xdut.xana.xtrim.xr1_0.t1 xdut.xana.xtrim.xr1_0.t2 vn11 {noise_on}
rn12 pn12 0 1meg
vn12 pn12 0 0
fn12 xdut.xana.xtrim.xr1_1.t1 xdut.xana.xtrim.xr1_1.t2 vn12 {noise_on}
rn13 pn13 0 1meg
vn13 pn13 0 0
fn13 xdut.xana.xtrim.xr2_0.t1 xdut.xana.xtrim.xr2_0.t2 vn13 {noise_on}
rn14 pn14 0 1meg
vn14 pn14 0 0
fn14 xdut.xana.xtrim.xr2_1.t1 xdut.xana.xtrim.xr2_1.t2 vn14 {noise_on}
rn15 pn15 0 1meg
vn15 pn15 0 0
fn15 xdut.xana.xtrim.xr2_2.t1 xdut.xana.xtrim.xr2_2.t2 vn15 {noise_on}
rn16 pn16 0 1meg
vn16 pn16 0 0
fn16 xdut.xana.xtrim.xr2_3.t1 xdut.xana.xtrim.xr2_3.t2 vn16 {noise_on}
rn17 pn17 0 1meg
vn17 pn17 0 0
fn17 xdut.xana.xtrim.xr3_0.t1 xdut.xana.xtrim.xr3_0.t2 vn17 {noise_on}
rn18 pn18 0 1meg
vn18 pn18 0 0
fn18 xdut.xana.xtrim.xr3_1.t1 xdut.xana.xtrim.xr3_1.t2 vn18 {noise_on}
rn19 pn19 0 1meg
vn19 pn19 0 0
fn19 xdut.xana.xtrim.xr3_2.t1 xdut.xana.xtrim.xr3_2.t2 vn19 {noise_on}
rn20 pn20 0 1meg
vn20 pn20 0 0
fn20 xdut.xana.xtrim.xr3_3.t1 xdut.xana.xtrim.xr3_3.t2 vn20 {noise_on}
rn21 pn21 0 1meg
vn21 pn21 0 0
fn21 xdut.xana.xtrim.xr3_4.t1 xdut.xana.xtrim.xr3_4.t2 vn21 {noise_on}
rn22 pn22 0 1meg
vn22 pn22 0 0
fn22 xdut.xana.xtrim.xr3_5.t1 xdut.xana.xtrim.xr3_5.t2 vn22 {noise_on}
rn23 pn23 0 1meg
vn23 pn23 0 0
fn23 xdut.xana.xtrim.xr3_6.t1 xdut.xana.xtrim.xr3_6.t2 vn23 {noise_on}
rn24 pn24 0 1meg
vn24 pn24 0 0
fn24 xdut.xana.xtrim.xr3_7.t1 xdut.xana.xtrim.xr3_7.t2 vn24 {noise_on}
rn25 pn25 0 1meg
vn25 pn25 0 0
fn25 xdut.xana.xtrim.xr4_0.t1 xdut.xana.xtrim.xr4_0.t2 vn25 {noise_on}
rn26 pn26 0 1meg
vn26 pn26 0 0
fn26 xdut.xana.xtrim.xr4_1.t1 xdut.xana.xtrim.xr4_1.t2 vn26 {noise_on}
rn27 pn27 0 1meg
vn27 pn27 0 0
fn27 xdut.xana.xtrim.xr4_2.t1 xdut.xana.xtrim.xr4_2.t2 vn27 {noise_on}
rn28 pn28 0 1meg
vn28 pn28 0 0
fn28 xdut.xana.xtrim.xr4_3.t1 xdut.xana.xtrim.xr4_3.t2 vn28 {noise_on}
rn29 pn29 0 1meg
vn29 pn29 0 0
fn29 xdut.xana.xtrim.xr4_4.t1 xdut.xana.xtrim.xr4_4.t2 vn29 {noise_on}
rn30 pn30 0 1meg
vn30 pn30 0 0
fn30 xdut.xana.xtrim.xr4_5.t1 xdut.xana.xtrim.xr4_5.t2 vn30 {noise_on}
rn31 pn31 0 1meg
vn31 pn31 0 0
fn31 xdut.xana.xtrim.xr4_6.t1 xdut.xana.xtrim.xr4_6.t2 vn31 {noise_on}
rn32 pn32 0 1meg
vn32 pn32 0 0
fn32 xdut.xana.xtrim.xr4_7.t1 xdut.xana.xtrim.xr4_7.t2 vn32 {noise_on}
rn33 pn33 0 1meg
vn33 pn33 0 0
fn33 xdut.xana.xtrim.xr4_8.t1 xdut.xana.xtrim.xr4_8.t2 vn33 {noise_on}
rn34 pn34 0 1meg
vn34 pn34 0 0
fn34 xdut.xana.xtrim.xr4_9.t1 xdut.xana.xtrim.xr4_9.t2 vn34 {noise_on}
rn35 pn35 0 1meg
vn35 pn35 0 0
fn35 xdut.xana.xtrim.xr4_10.t1 xdut.xana.xtrim.xr4_10.t2 vn35 {noise_on}
rn36 pn36 0 1meg
vn36 pn36 0 0
fn36 xdut.xana.xtrim.xr4_11.t1 xdut.xana.xtrim.xr4_11.t2 vn36 {noise_on}
rn37 pn37 0 1meg
vn37 pn37 0 0
fn37 xdut.xana.xtrim.xr4_12.t1 xdut.xana.xtrim.xr4_12.t2 vn37 {noise_on}
rn38 pn38 0 1meg
vn38 pn38 0 0
fn38 xdut.xana.xtrim.xr4_13.t1 xdut.xana.xtrim.xr4_13.t2 vn38 {noise_on}
rn39 pn39 0 1meg
vn39 pn39 0 0
fn39 xdut.xana.xtrim.xr4_14.t1 xdut.xana.xtrim.xr4_14.t2 vn39 {noise_on}
rn40 pn40 0 1meg
vn40 pn40 0 0
fn40 xdut.xana.xtrim.xr4_15.t1 xdut.xana.xtrim.xr4_15.t2 vn40 {noise_on}

* Proxy check
* Three equal bodies at 1 uA: the kit's alone, the kit's with a proxy, and a plain resistor.
ichka 0 chka dc 1u ac 1
xchka chka 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=120.055
ichkb 0 chkb dc 1u ac 1
xchkb chkb 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=120.055
rnchk pnchk 0 1meg
vnchk pnchk 0 0
fnchk xchkb.t1 xchkb.t2 vnchk 1
ichkc 0 chkc dc 1u ac 1
rchkc chkc 0 1meg

.nodeset v(xdut.xana.v5)=0.68 v(xdut.xana.v6)=0.68 v(xdut.xana.vx)=0.45 v(xdut.xana.xcore.vy)=0.45
+ v(xdut.xana.ve1)=0.63 v(xdut.v2)=0.8 v(xdut.xana.v1)=0.8 v(vout)=0.6
+ v(xdut.xana.vzb)=0.5 v(xdut.xana.vt)=0.57 v(xdut.xana.v8)=1.1 v(xdut.xana.v7)=0.95
+ v(xdut.xana.vza)=0.5 v(xdut.xana.vcp)={vdd-1.2}
+ v(xdut.xana.xcore.p3)={vdd-0.25} v(xdut.xana.xcore.p4)={vdd-0.25} v(xdut.xana.xcore.p5)={vdd-0.25} v(xdut.xana.xcore.p6)={vdd-0.25} v(xdut.xana.xcore.p7)={vdd-0.25} v(xdut.xana.xcore.p8)={vdd-0.25}
+ v(xdut.xana.xtmux.v2r)=0.8 v(xdut.xana.xtmux.nd)=0.84 v(xdut.xana.xtmux.nm)=0.37 v(xdut.xana.xtmux.nb)=0.37

.control
* operating point and bipolar check
op
let v5_vx = v(xdut.xana.v5) / v(xdut.xana.vx)
let vr1_mv = (v(xdut.xana.v6) - v(xdut.xana.ve1)) * 1000
let bipolar_on = 0
if v5_vx < 1.46
  if vr1_mv > 30
    let bipolar_on = 1
  end
end
let vout_v = v(vout)
print v5_vx vr1_mv bipolar_on vout_v
* the circuit's state: the bipolars conduct and VOUT lies inside 0.55 to 0.65 V at mid code;
* figures of any other operating point are not this circuit's, and are not printed
let state_ok = bipolar_on
if vout_v < 0.55
  let state_ok = 0
end
if vout_v > 0.65
  let state_ok = 0
end
print state_ok
set state_ok = $&state_ok

* set the other proxies to their bodies' V/I
set bodies = ( xdut.xana.xbuf.xr4 xdut.xana.xtrim.xr0_0 xdut.xana.xtrim.xr1_0 
+ xdut.xana.xtrim.xr1_1 xdut.xana.xtrim.xr2_0 xdut.xana.xtrim.xr2_1 xdut.xana.xtrim.xr2_2 
+ xdut.xana.xtrim.xr2_3 xdut.xana.xtrim.xr3_0 xdut.xana.xtrim.xr3_1 xdut.xana.xtrim.xr3_2 
+ xdut.xana.xtrim.xr3_3 xdut.xana.xtrim.xr3_4 xdut.xana.xtrim.xr3_5 xdut.xana.xtrim.xr3_6 
+ xdut.xana.xtrim.xr3_7 xdut.xana.xtrim.xr4_0 xdut.xana.xtrim.xr4_1 xdut.xana.xtrim.xr4_2 
+ xdut.xana.xtrim.xr4_3 xdut.xana.xtrim.xr4_4 xdut.xana.xtrim.xr4_5 xdut.xana.xtrim.xr4_6 
+ xdut.xana.xtrim.xr4_7 xdut.xana.xtrim.xr4_8 xdut.xana.xtrim.xr4_9 xdut.xana.xtrim.xr4_10 
+ xdut.xana.xtrim.xr4_11 xdut.xana.xtrim.xr4_12 xdut.xana.xtrim.xr4_13 xdut.xana.xtrim.xr4_14 
+ xdut.xana.xtrim.xr4_15 )
let index = 9
let bodies_set = 0
foreach body $bodies
  let drop = v({$body}.t1) - v({$body}.t2)
  let current = @b.{$body}.brbody[i]
  if abs(current) > 1e-12
    let rmeas = drop / current
    alter rn{$&index} = $&rmeas
    let bodies_set = bodies_set + 1
  end
  let index = index + 1
end
let bodies_listed = index - 9
print bodies_listed bodies_set
set set_count = $&bodies_set

* check the proxy against a plain resistor at 1 kHz
let tmp = v(chka) / 1u
alter rchkc = $&tmp
let tmp = (v(xchkb.t1) - v(xchkb.t2)) / @b.xchkb.brbody[i]
alter rnchk = $&tmp
noise v(chka) ichka dec 1 1k 1k
set noise_kit = $&onoise_spectrum
noise v(chkb) ichkb dec 1 1k 1k
set noise_proxy = $&onoise_spectrum
noise v(chkc) ichkc dec 1 1k 1k
set noise_plain = $&onoise_spectrum
let body_noise_ratio = $noise_kit / $noise_plain
let proxy_noise_ratio = $noise_proxy / $noise_plain
print body_noise_ratio proxy_noise_ratio
set body_ratio = $&body_noise_ratio
let tmp = abs(proxy_noise_ratio - 1)
set proxy_error = $&tmp

* output noise with the proxies
noise v(vout) vdd dec 20 10 100k
set total = $&onoise_total

* output noise of what ngspice makes noisy: MOS, bipolars, resistor heads
alterparam noise_on=0
reset
noise v(vout) vdd dec 20 10 100k
set devices = $&onoise_total

* figures, an estimate from .noise
* They are printed only when every body has its proxy and the proxy gives a plain resistor's noise.
let vn_mos_uvrms = $devices * 1e6
let excess = $total^2 - $devices^2
let proxies_ok = 0
if $set_count = 32
  if $body_ratio < 0.1
    if $proxy_error < 0.01
      if excess > 0
        let proxies_ok = 1
      end
    end
  end
end
print proxies_ok
let measurable = proxies_ok * $state_ok
if measurable = 1
  let vn_res_uvrms = sqrt(excess) * 1e6
  let vn_uvrms = $total * 1e6
  print vn_mos_uvrms vn_res_uvrms vn_uvrms
else
  echo "body proxies incomplete or wrong, or not the circuit's state: noise not reported"
end
.endc
.end
