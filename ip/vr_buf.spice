* vr_buf output buffer
.subckt vr_buf VDD VSS EN EN_B RDY V2G VOUT VZB VT

* Current sources on the V2G line
* Mp8 is a full copy of Mp5 (IZB = I5), since VOUT moves by about 0.6 V per unit of IZB's error
* against I5: the W 64 copy of the plan gave 6 mV of sigma. Mp7 (IZA = I5/6) barely enters VOUT.
* Mp8 is six W 64 units, as Mp5 is, so that both carry the same current per micron.
xmp7 V7 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmp8_1 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_2 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_3 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_4 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_5 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_6 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Cascode on Mp8
xmp8c V8 VC P8 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Cascode bias
* The gate takes the middle tap of R7 (0.25 V) through Rf, so at low frequency Mp8's drain moves
* with VDD as Mp5's does, whose drain V5 is fixed too; P8 still leaves Mp8 0.34 V at ss, 0 C, 1.62 V.
* Cf refers the gate to VDD above 1/(2 pi Rf Cf), about 20 kHz, so that a fast supply edge does
* not reach V8 through Mp8's drain. VC is held at VSS until ready, which keeps the cascode on.
xrf R7C VC VSS sky130_fd_pr__res_xhigh_po w=0.35 l=542
xcf VC VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmvc VC RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Common-gate pair, 1 : 6, self-cascoded
* Mn8 carries IZB and Mn7 IZA at equal density, so VZB = VZA. The upper devices hold the lower
* drains about 50 mV above the sources, so the DIBL of Mn8 does not follow V8.
xmn7 m7 V7 VZA VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn7c V7 V7 m7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn8 m8 V7 VZB VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=6 ad=41.76 as=41.76 pd=288.58 ps=288.58
xmn8c V8 V7 m8 VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* R7 = R8 = 250 kOhm
* R8 carries IZB and R7 carries IZA + IZC, so IZC = IZB - IZA = 5/6 I5, 1.67 uA, and
* VZ = I5 R8 = 0.50 V. R7 is six units in series, R8 one device of the same width.
xr7a VZA R7A VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7b R7A R7B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7c R7B R7C VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7d R7C R7D VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7e R7D R7E VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7f R7E VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr8 VZB VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=710

* Fixed part of R4, returned to VZA
* VOUT = VZ + IZC (R4 + string), so R4 and segment 4 carry the last 0.1 V at mid code.
xr4 VT VZA VSS sky130_fd_pr__res_xhigh_po w=5.73 l=138.1

* Source follower
* Carries the ladder's 5 uA and IZC in weak inversion. W/L = 100 keeps V8 at 1.13 V at ss, 0 C.
xmnz VDD V8 VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58

* Compensation, V8 to VSS
* 13.5 pF, stacked. VOUT copies the core's current, so a supply edge that makes V2G lag VDD by a
* few millivolts reaches V8 as a current; a larger Cc holds VOUT better through a supply step, but
* the loop starts linearly from VOUT = 0 with tau = Cc / (beta Gm8), about 5 us at ss, 0 C.
xcc1 V8 VSS sky130_fd_pr__cap_mim_m3_1 w=58 l=58
xcc2 V8 VSS sky130_fd_pr__cap_mim_m3_2 w=58 l=58

* Local not-ready signal
xmrip RDYB RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrin RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold V8 and VOUT at VSS until ready and when off (DR-7)
xmh8r V8 RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh8e V8 EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclampo VOUT RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff VOUT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cwire_v2g V2G VSS 10f
cwire_vout VOUT VSS 10f
cwire_vt VT VSS 5f
cwire_v8 V8 VSS 5f
.ends vr_buf
