* vr_buf output buffer
.subckt vr_buf VDD VSS EN_B RDY VOUT VT V7 V8 VZA VZB

* The current copies Mp7 and Mp8, their cascodes, R7 and R8 sit in vr_core, drawn with the core's
* arrays; this block takes their drains V7 and V8 and the resistors' tops VZA and VZB.

* Common-gate pair, 1 : 6, self-cascoded
* Mn8 carries IZB and Mn7 IZA at equal density, so VZB = VZA. The upper devices hold the lower
* drains about 50 mV above the sources, so the DIBL of Mn8 does not follow V8.
xmn7 m7 V7 VZA VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn7c V7 V7 m7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn8 m8 V7 VZB VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=6 ad=41.76 as=41.76 pd=288.58 ps=288.58
xmn8c V8 V7 m8 VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* Fixed part of R4, returned to VZA
* VOUT = VZ + IZC (R4 + string), so R4 and segment 4 carry the last 0.1 V at mid code. l 136.656
* (48.20 kOhm): 0.51 kOhm under l 138.1, for the 16 trim units of 1.232 kOhm at mid code.
xr4 VT VZA VSS sky130_fd_pr__res_xhigh_po w=5.73 l=115.59

* Source follower
* Carries the ladder's 5 uA and IZC in weak inversion. W/L = 100 keeps V8 at 1.13 V at ss, 0 C.
xmnz VDD V8 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

* Compensation, V8 to VSS
* 9.2 pF, stacked (two 48 um squares). VOUT copies the core's current, so a supply edge that makes
* V2G lag VDD by a few millivolts reaches V8 as a current; a larger Cc holds VOUT better through a
* supply step, but the loop starts linearly from VOUT = 0 with tau = Cc / (beta Gm8), about 4.4 us
* at ss, 0 C (scaled from 6.5 us with 13.5 pF, which missed the 50 us start there); 5.2 pF
* failed psrr_band and the in-range supply step.
* Drawn stacked: the lower device's top plate (c0, contacted to metal 4) and the upper device's
* bottom plate (c1, metal 4) are one net, V8; VSS takes metal 3 and metal 5. So the upper device is
* written reversed.
xcc1 V8 VSS sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xcc2 VSS V8 sky130_fd_pr__cap_mim_m3_2 w=48 l=48

* Local not-ready signal
xmrip RDYB RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrin RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold V8 at a follower's threshold until ready, V8 and VOUT at VSS when off (DR-7)
* Until ready, Mp8's IZB flows through xmh8r into Mh8d, a diode of Mnz's kind at half its W/L:
* V8 waits at Mnz's VGS for about 2 IZB with VOUT clamped, so the follower passes about 4.6 uA
* into xmclampo at tt (more while the core overshoots before ready), and VOUT moves as soon as RDY
* releases V8, instead of after V8 has slewed from VSS to that threshold (about 5 us at ss, 0 C).
* Once ready, xmh8r is off and Mh8d carries nothing; PD still holds V8 at VSS through xmh8e.
xmh8r V8 RDYB H8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh8d H8 H8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xmh8e V8 EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclampo VOUT RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff VOUT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
* V7, V8, VZA and VZB run from vr_core, about 10 fF each.
cwire_v7 V7 VSS 10f
cwire_v8 V8 VSS 10f
cwire_vza VZA VSS 10f
cwire_vzb VZB VSS 10f
cwire_vout VOUT VSS 10f
cwire_vt VT VSS 5f
.ends vr_buf
