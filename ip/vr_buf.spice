* vr_buf output buffer
.subckt vr_buf VDD VSS EN EN_B RDY V2G VOUT VZB VT

* Current sources IZA and IZB
* One sixth of Mp5 each (W 64 L 2 against W 384 L 2 on the V2G line), so each carries I5/6 = 0.33 uA.
* A copy of Mp1 on V1 would follow IXA, whose share of IX drifts by 4.7 % over 0 to 100 C with the
* DIBL of Mn1.
xmp7 V7 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmp8 V8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6

* Matched common-gate pair, self-cascoded
* The lower devices set the pair's offset (W x L = 64 um2 each). The wide upper devices hold the
* lower drains about 50 mV above the sources, so the DIBL of Mn8 no longer follows V8 and VDD.
* Lower: gm/ID 24 /V, ID/W 21 nA/um [row: nfet_01v8_lvt_tt n-tt-L4-g24]
* Upper: gm/ID 28 /V, ID/W 8 nA/um [row: nfet_01v8_lvt_tt n-tt-L1-g28]
xmn7 m7 V7 VZA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn7c V7 V7 m7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn8 m8 V7 VZB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn8c V8 V7 m8 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* R7 = 6 x R8
* One 200 kOhm unit for R8 and six for R7 set VZB = VZA = 0.40 V at IREF = 2 uA. Higher would cut
* the offset gain 1 + R4/R8 (1.6 here) but leave Mn8 less than 0.2 V of VDS at ss, 0 C, 1.62 V.
xr7a VZA r7a VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
xr7b r7a r7b VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
xr7c r7b r7c VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
xr7d r7c r7d VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
xr7e r7d r7e VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
xr7f r7e VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33
xr8 VZB VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=279.33

* Fixed part of R4
* About 120 kOhm in all at mid code, less segment 4 (19.2 kOhm) and the four closed switches; its
* length centres VOUT at 0.600 V at tt (func bench).
xr4 VT VZB VSS sky130_fd_pr__res_xhigh_po w=2.85 l=139.54

* Pass device
* Carries the 5 uA ladder and IZC 1.67 uA at gm/ID 17 /V, VSG 0.98 V at ss, 0 C, so V8 stays
* 0.24 V above VZB at 1.62 V. L = 0.5 keeps VSG low.
xmpz VOUT V8 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* Miller compensation with nulling resistor (DR-3)
* Cc about 7 pF puts the crossover near 70 kHz, below gmz / CL at 100 pF. Rc 52 kOhm moves the
* zero into the left half plane. A smaller Cc (5 pF) let VOUT overshoot 2.6 % at 100 pF.
xrc V8 nc VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35
xcc nc VOUT sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* Hold until ready, pull down when off (DR-7)
* Either PMOS holds V8 at VDD, so Mpz is off, while RDY or EN is low.
xmhold1 V8 RDY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhold2 V8 EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff VOUT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Local not-ready signal
xmrip RDYB RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrin RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clamp V7 and VOUT until ready (DR-7)
* While the core starts, IZA can run several times its final value and lift V7; Mn8 would then
* follow from V8 and drive VOUT through R4 although Mpz is off. Holding V7 at VSS keeps Mn8 off,
* and VOUT rises from below once RDY is high.
xmclamp7 V7 RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclampo VOUT RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
* Estimated routing: V2G runs from the core, VOUT and VT to the trim string.
cwire_v2g V2G VSS 10f
cwire_vout VOUT VSS 10f
cwire_vt VT VSS 5f
.ends vr_buf
