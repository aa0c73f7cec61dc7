* vr_core SM CVM cell and bipolar pair
.subckt vr_core VDD VSS EN V1 V2 V2G V5 VX V6 VE1

* PMOS mirror, unit W 32 L 4 at IXA = IREF/6 = 0.34 uA
* 10 nA/um sits in the flat gm/ID stretch between rows p-tt-L4-g16 and p-tt-L4-g18 (pfet_01v8_tt);
* W/L = 8 leaves V1 = 0.57 V at ss, 0 C, 1.62 V, 0.1 V above VX, the cell's headroom limit.
xmp1 V1 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ diode, one unit
xmp2 V2 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ inner pair, one unit
xmp3 V3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6   $ K = 5 units
xmp4 V4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6   $ K = 5 units
xmp5 V5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=4 ad=55.68 as=55.68 pd=384.6 ps=384.6   $ K + 1 = 6 units, I5 = IREF
xmp6 V6 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=4 ad=55.68 as=55.68 pd=384.6 ps=384.6   $ K + 1 = 6 units, I6 = IREF

* NMOS voltage mirror, cross-coupled, unit W 32 L 8 at 10 nA/um
* Row n-tt-L8-g24 (nfet_01v8_lvt_tt): weak inversion keeps VGS near 0.4 V for the 1.62 V stack.
* Long L halves DIBL between the inner pair, whose drains sit at V1 and V2.
xmn1 V1 V4 VX VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ one unit
xmn2 V2 V3 VY VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ one unit
xmn3 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6   $ K = 5 units, diode
xmn4 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=8 ad=46.4 as=46.4 pd=320.6 ps=320.6   $ K = 5 units, diode

* Bipolar pair, 1 : 8
* Q1 is eight instances, since copies made with m share one mismatch draw.
xq2 VSS VSS V5 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1a VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1c VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1d VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1e VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1f VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1g VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1h VSS VSS VE1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT resistor and folded dividers, res_xhigh_po W 5.73 (about 353 Ohm/um)
* R1 45.4 kOhm sets IQ = VT ln8 / R1, about 1.2 uA. S/R1 = 10.3 is centred midway between the
* ratio that is flat in ngspice, which drops the resistor TC, and the one that is flat with the
* card's tc1 and tc2 (scripts/tc_card.py: tilts of -2.5 and +1.9 mV over 0 to 100 C at tt).
* R5A 299 k and R5B 168 k put VX near 0.45 V (0.47 V cold) and IREF near 2.0 uA. W 5.73 gives
* sigma(dR/R) of 0.09 % for R5B and 0.07 % for R5A.
xr1 V6 VE1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=128.706   $ 45.4 kOhm
xr5a V5 VX VSS sky130_fd_pr__res_xhigh_po w=5.73 l=848.421   $ 299 kOhm
xr5b VX VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=477.386   $ 168 kOhm
xr6a V6 VY VSS sky130_fd_pr__res_xhigh_po w=5.73 l=848.421   $ 299 kOhm
xr6b VY VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=477.386   $ 168 kOhm

* Power-down
* Standard-VT PMOS with L 1 pull V1 and V2G to VDD when EN is low. Their off leakage into the
* high-gain nodes stays in the pA range at ff, 100 C (DR-5).
xmpd1 V1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2 V2G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* Estimated routing across a core of about 200 um: the V1 and V2G gate lines, the divider taps.
cw1 V1 VSS 20f
cw2 V2 VSS 20f
cw2g V2G VSS 30f
cwx VX VSS 10f
cwy VY VSS 10f
cw5 V5 VSS 10f
cw6 V6 VSS 10f
.ends vr_core
