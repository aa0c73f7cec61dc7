* vr_rtrim trim string
.subckt vr_rtrim VFB VT VSS S0 S1 S2 S3 S4 S0B S1B S2B S3B S4B

* Segment k is 2^k units of 1.232 kOhm in series, so the weights track: 1 LSB = 2.00 mV at the
* 1.62 uA that IZC carries at tt (units of 1.200 kOhm, l 3.313, gave 1.948 mV a code and a range of
* -31.2 to +29.2 mV about mid code; model-records, doc/model.md).
* The string spans 0.54 to 0.60 V, so every switch source stays at or below VOUT and sees VGS of at
* least 1.02 V at 1.62 V. The MSB sits at VT, where the source is lowest, because its switch
* sets the major carry from code 15 to 16.

* segment 0, 1 unit
xr0_0 VFB t1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403

* segment 1, 2 units
xr1_0 t1 u1_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr1_1 u1_1 t2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403

* segment 2, 4 units
xr2_0 t2 u2_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr2_1 u2_1 u2_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr2_2 u2_2 u2_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr2_3 u2_3 t3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403

* segment 3, 8 units
xr3_0 t3 u3_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr3_1 u3_1 u3_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr3_2 u3_2 u3_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr3_3 u3_3 u3_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr3_4 u3_4 u3_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr3_5 u3_5 u3_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr3_6 u3_6 u3_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr3_7 u3_7 t4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403

* segment 4, 16 units
xr4_0 t4 u4_1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_1 u4_1 u4_2 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_2 u4_2 u4_3 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_3 u4_3 u4_4 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_4 u4_4 u4_5 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_5 u4_5 u4_6 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_6 u4_6 u4_7 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_7 u4_7 u4_8 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_8 u4_8 u4_9 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_9 u4_9 u4_10 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_10 u4_10 u4_11 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_11 u4_11 u4_12 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_12 u4_12 u4_13 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_13 u4_13 u4_14 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_14 u4_14 u4_15 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403
xr4_15 u4_15 VT VSS sky130_fd_pr__res_xhigh_po w=5.73 l=3.403

* Segment switches
* nfet_01v8, not lvt, for low off leakage. W = 60 um gives 55 Ohm at ss, 0 C, 1.62 V with the
* source at 0.6 V, so a closed switch errs by 0.05 LSB and the major carry by at most 0.15 LSB.
* S0B to S4B are left unconnected because NMOS switches need no complement.
xms0 VFB S0 t1 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xms1 t1 S1 t2 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xms2 t2 S2 t3 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xms3 t3 S3 t4 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xms4 t4 S4 VT VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Wire loads
* Estimated 5 fF of routing on each of the string's two ports, which run to the buffer.
cwire_vfb VFB VSS 5f
cwire_vt VT VSS 5f
.ends vr_rtrim
