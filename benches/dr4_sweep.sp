* dr4_sweep: core loop opened at V2 / V2G with the start-up unpowered, gate line swept
.include ../ip/vetref.spice
.include ../build/vr_ctrl.spice

.param vdd=1.8
.param vsg=0.8

* supply and pins through 1 kOhm, mid code, test mode off
vdd vdd 0 dc {vdd}
rpd pd 0 1k
vt4 t4i 0 {vdd}
rt4 t4i t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rts1 ts1 0 1k
rts0 ts0 0 1k

* analog blocks and logic; VDDS at VSS keeps the start-up's kick off
xana vdd 0 0 en en_b v2 v2g vout vout tp s0 s1 s2 s3 s4 s0b s1b s2b s3b s4b tout toutb tvbe tvbeb rdy vr_analog
xctrl vdd 0 pd t4 t3 t2 t1 t0 ts1 ts0 en en_b s4 s3 s2 s1 s0 s4b s3b s2b s1b s0b tout toutb tvbe tvbeb vr_ctrl

* gate line forced below VDD; V2 is left open to show which way the cell drives it
vgate vdd v2g dc {vsg}
cv2 v2 0 1p

* loads
rlad vout 0 120k
cl vout 0 10p
rtp tp 0 100meg
ctp tp 0 30p

* Newton's start for the first point: the buffer and trim nodes near the powered state, so that the
* kit resistors stay inside their range (without them the first point stops with a range error)
.nodeset v(vout)=0.6 v(xana.vzb)=0.5 v(xana.vt)=0.57 v(xana.v8)=1.1 v(xana.v7)=0.95
+ v(xana.vza)=0.5 v(xana.vcp)={vdd-1.2}
+ v(xana.xcore.p3)={vdd-0.25} v(xana.xcore.p4)={vdd-0.25} v(xana.xcore.p5)={vdd-0.25} v(xana.xcore.p6)={vdd-0.25} v(xana.xcore.p7)={vdd-0.25} v(xana.xcore.p8)={vdd-0.25}
+ v(xana.xtmux.v2r)=0.8 v(xana.xtmux.nd)=0.84 v(xana.xtmux.nm)=0.37 v(xana.xtmux.nb)=0.37

.control
* gate line swept from nearly off to beyond the conducting state
dc vgate 0.5 1.1 0.005
let drive_mv = (v(v2) - v(v2g)) * 1000
let idd_ua = -i(vdd) * 1e6
let vr1_mv = (v(xana.v6) - v(xana.ve1)) * 1000
let vsg = v(vdd) - v(v2g)
print vsg drive_mv idd_ua vr1_mv

* false operating points of the kit resistor read as negative supply current
let false_points = mean(idd_ua lt 0) * length(idd_ua)

* neutral zone: current flows but the bipolars are off
let neutral = (vr1_mv lt 5) and (idd_ua gt 0.3)
let neutral_points = mean(neutral) * length(neutral)
let weakest_drive_mv = vecmin(abs(drive_mv) * neutral + (1 - neutral) * 1e9)
let neutral_idd_min_ua = vecmin(idd_ua * neutral + (1 - neutral) * 1e9)
let neutral_idd_max_ua = vecmax(idd_ua * neutral)

* equilibria: where the drive on V2 changes sign
let positive = drive_mv gt 0
let n = length(positive)
let steps = abs(positive[1,n-1] - positive[0,n-2])
let changes = mean(steps) * length(steps)
let first_up = vecmax((positive[1,n-1] gt positive[0,n-2]) * vsg[1,n-1])
print false_points neutral_points weakest_drive_mv neutral_idd_min_ua neutral_idd_max_ua changes first_up
.endc
.end
