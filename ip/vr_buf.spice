* vr_buf output buffer
.subckt vr_buf VDD VSS EN EN_B RDY V2G VOUT VZB VT V2F

* Current sources on the filtered gate line V2F
* Mp8 is a full copy of Mp5 (IZB = I5), since VOUT moves by about 0.6 V per unit of IZB's error
* against I5: the W 64 copy of the plan gave 6 mV of sigma. Mp7 (IZA = I5/6) barely enters VOUT.
* Mp8 is six W 64 units, as Mp5 is, so that both carry the same current per micron.
xmp7 V7 V2F VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmp8_1 P8 V2F VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_2 P8 V2F VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_3 P8 V2F VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_4 P8 V2F VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_5 P8 V2F VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_6 P8 V2F VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Gate filter, V2G to V2F
* Above the core loop's bandwidth the core's own current follows VDD (I5 moves about 5 % in a 10 %
* supply step and recovers over about 5 us), and a copy on V2G carries that to VOUT. V2F follows V2G
* through Rg and is held to VDD by Cg, the copies' gate capacitance (about 2.5 pF in weak inversion,
* the model's cgg at the operating point) and the test multiplexer's gates on V2F (its V2R line's
* Mu and its stand-ins for the replica's copies, which now sit on V2R: about 4 pF that V2G carried
* anyway), which vr_analog hangs on V2F. With about 9 pF, tau = Rg C is
* about 35 us, so V2F keeps a fixed VSG through a supply step or a droop in the band, while the DC
* copy stays exact: only gate leakage flows in Rg. V2F is exported for that reason alone.
* A wire's 10 fF to VSS is a divider against C that moves V2F with a fast supply edge, so C is as
* large as start-up allows. Rg lies over an n-well at VDD, so its body capacitance refers V2F to VDD
* as Cg does (with Rg and Rf over the substrate psrr_band read 2.1 dB lower at tt). Cg is held to
* 2 pF: it sits on V2G while the bypass is closed, and 4 or 10 pF slowed the core's recovery from the
* kick so much that VOUT overshot 1.7 or 13 % at start-up.
xrg V2G V2F VDD sky130_fd_pr__res_xhigh_po w=0.35 l=542
xcg V2F VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Filter bypass, opened in two steps after ready
* The core settles from the kick within about 10 us of RDY (0.1 mV of VSG at tt); Rg is shorted
* until well after, so the copies follow V2G at once through start-up, from power-down and from
* the held state. The wide gate opens about 25 us after RDY at tt, 17 us at ss_cold, where the core
* can still be settling; the narrow gate beside it stays closed for a second delay about as long, so
* V2F keeps following V2G and takes back the wide gate's channel charge. One gate of W 4 alone left
* V2F 0.4 mV below V2G at ss_cold (VOUT 0.4 % high for tau) and 1.6 mV at the crossing ss_cold_rlow,
* where it opened while VOUT was still 4 % high (settled at 69 us).
* A transmission gate of standard-VT devices (DR-5: no lvt off switch on V2G) is on at every
* corner: the NMOS sees the core's VSG, 0.8 to 1.0 V, the PMOS sees V2G. Off, both sit with no
* voltage across them, so only their junctions leak onto V2G. W 4: with W 1, V2F's 9 pF lagged V2G
* by up to 30 mV during the kick, the core then settled from the high-current side over 10 us, and
* VOUT followed it 2.3 % over at ff_hot, 100 pF.
* When the wide gate opens, most of its channel charge lands on V2F; Mswd, an NMOS of half the
* switch's width with its source and drain on V2F, takes half of the NMOS share back as SWP rises.
* On, it adds 8 fF from V2F to SWP, which is VDD. The narrow gate's own charge is about 1 fF,
* 0.1 mV on V2F's 9 pF at most.
xmswn V2G SWN V2F VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmswp V2G SWP V2F VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmswd V2F SWP V2F VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsfn V2G SFN V2F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsfp V2G SFP V2F VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bypass delay
* DT charges from a narrow, long copy on V2G (about 7 nA at tt once the core has settled, several
* times that while the kick's overshoot lasts) into 0.3 pF, and crosses the inverter's threshold
* about 25 us after RDY at tt; W 0.42 L 1 into 0.08 pF crossed it within 2 us, during the
* overshoot. RDYB holds DT at VSS until ready and when off. The copy scales with the core's
* current, so the delay is longer where the core is slower.
xmdc DT V2G VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdr DT RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdt DT VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.3 pF
xi6p SWN DT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6n SWN DT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi7p SWP SWN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi7n SWP SWN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Second delay, for the narrow gate
* DT2 is held at VSS while the wide gate is on and then charges as DT did, from the same copy into
* the same 0.3 pF.
xmdc2 DT2 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdr2 DT2 SWN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdt2 DT2 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.3 pF
xi8p SFN DT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi8n SFN DT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi9p SFP SFN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi9n SFP SFN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cascode on Mp8
xmp8c V8 VC P8 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Cascode bias
* The gate takes the middle tap of R7 (0.25 V) through Rf, so at low frequency Mp8's drain moves
* with VDD as Mp5's does, whose drain V5 is fixed too; P8 still leaves Mp8 0.34 V at ss, 0 C, 1.62 V.
* Cf refers the gate to VDD above 1/(2 pi Rf Cf), about 1.3 kHz (11 MOhm x 10.5 pF = 120 us), below
* the gate filter's corner: where P8 still moved against VDD while V2F was held, the core no longer
* corrected Mp8's output conductance through its VSG, and IZB followed VDD (with Cg 10 pF,
* psrr_band read 24.9 dB with Rf Cf = 8 us and 29.3 dB with 40 us). Rf lies over an n-well at VDD.
* VC is held at VSS until ready, and then takes the tap through Mvcb until the gate filter's bypass
* opens, so that it does not charge through Rf for hundreds of microseconds.
xrf R7C VC VDD sky130_fd_pr__res_xhigh_po w=0.35 l=1626
xcf1 VC VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcf2 VC VDD sky130_fd_pr__cap_mim_m3_2 w=50 l=50
xmvc VC RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvcb VC SWN R7C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* VOUT = VZ + IZC (R4 + string), so R4 and segment 4 carry the last 0.1 V at mid code. l 136.656
* (48.20 kOhm): 0.51 kOhm under l 138.1, for the 16 trim units of 1.232 kOhm at mid code.
xr4 VT VZA VSS sky130_fd_pr__res_xhigh_po w=5.73 l=136.656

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
cwire_v2f V2F VSS 10f
cwire_vout VOUT VSS 10f
cwire_vt VT VSS 5f
cwire_v8 V8 VSS 5f
.ends vr_buf
