* vr_core SM CVM cell and bipolar pair
.subckt vr_core VDD VSS EN V1 V2 V2G V5 VX V6 VE1 V7 V8 VZA VZB VCP

* PMOS mirror, unit W 32 L 4 at IXA = 73 nA, written as the W 16 fingers that the layout draws
* (a W 32 device reads about 4.5 mV of VOUT away from two W 16 fingers, drawn core against schematic)
* The cell carries IX = IXA + IXB, about I5/4.5: a mismatch of IX against IY reaches VOUT through
* the divider impedance R5A || R5B times the loop's gain, so a smaller cell current shrinks the
* mirror pairs' share of the untrimmed spread (Mp4 at +1 % width: -32 mV with IX = I5, -6.8 mV
* here, scripts/sens.py). 2.3 nA/um is weak inversion, below row p-tt-L4-g18 (pfet_01v8_tt);
* W/L = 8 leaves V1 = 0.66 V at ss, 0 C, 1.62 V, so Mn1 keeps 0.15 V of drain voltage above VX.
xmp1_1 V1 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode, one unit of two W 16 fingers, as drawn
xmp1_2 V1 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2_1 V2 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ inner pair, one unit of two W 16 fingers
xmp2_2 V2 V1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_1 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K = 5 units, ten W 16 fingers
xmp3_2 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_3 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_4 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_5 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_6 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_7 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_8 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_9 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3_10 P3 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_1 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K = 5 units, ten W 16 fingers
xmp4_2 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_3 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_4 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_5 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_6 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_7 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_8 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_9 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4_10 P4 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Mp5 and Mp6 are the IREF branches. L 2 gives them about 4.5 times the cell unit's current
* per width at the same gate voltage; six units of W 64 keep the pair's area at 768 um2 each.
* Each is six separate W 64 instances, as drawn: a single W 384 device carries about 1.7 % less
* current per micron than W 64 fingers at the same gate voltage, and the buffer copies these units.
xmp5_1 P5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ I5 = IREF = 2.0 uA, six units
xmp5_2 P5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp5_3 P5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp5_4 P5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp5_5 P5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp5_6 P5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp6_1 P6 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ I6 = IREF = 2.0 uA, six units
xmp6_2 P6 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp6_3 P6 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp6_4 P6 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp6_5 P6 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp6_6 P6 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Copies of Mp5 for the buffer, drawn in Mp5/Mp6's array
* Mp8 is a full copy of Mp5 (IZB = I5), since VOUT moves by about 0.6 V per unit of IZB's error
* against I5. Mp7 (IZA = I5/6) barely enters VOUT.
xmp7 P7 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ IZA = I5/6, one unit
xmp8_1 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ IZB = I5, six units
xmp8_2 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_3 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_4 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_5 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp8_6 P8 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Cascodes, one unit W 3 L 0.5 for each W 64 L 2 unit
xmp3c V3 VCP P3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp4c V4 VCP P4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5c_1 V5 VCP P5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5c_2 V5 VCP P5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5c_3 V5 VCP P5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5c_4 V5 VCP P5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5c_5 V5 VCP P5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5c_6 V5 VCP P5 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp6c_1 V6 VCP P6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp6c_2 V6 VCP P6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp6c_3 V6 VCP P6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp6c_4 V6 VCP P6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp6c_5 V6 VCP P6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp6c_6 V6 VCP P6 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp7c V7 VCP P7 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8c_1 V8 VCP P8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8c_2 V8 VCP P8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8c_3 V8 VCP P8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8c_4 V8 VCP P8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8c_5 V8 VCP P8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8c_6 V8 VCP P8 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Cascode bias VCP
xmbd VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb VCP RBB VDD sky130_fd_pr__res_xhigh_po w=0.35 l=240
xmbe RBB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VCP's tie to VDD, two fingers of the cell's W 16 L 4 as PMOS capacitors (gate on VCP; source,
* drain and body at VDD), so the core's layout draws them as it draws the mirror. Their channel is
* inverted at VSG = Vb: 0.42 pF a finger at tt (.ac), 0.85 pF against the 1.0 pF MIM it replaces.
xmcb_1 VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcb_2 VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS voltage mirror, cross-coupled, unit W 32 L 8 at 2.3 nA/um
* Weak inversion, beyond row n-tt-L8-g28 (nfet_01v8_lvt_tt): VGS near 0.35 V fits the 1.62 V stack.
* Long L halves DIBL between the inner pair, whose drains sit at V1 and V2.
xmn1_1 V1 V4 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ one unit of two W 16 fingers
xmn1_2 V1 V4 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2_1 V2 V3 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ one unit of two W 16 fingers
xmn2_2 V2 V3 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_1 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K = 5 units, ten W 16 fingers, diode
xmn3_2 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_3 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_4 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_5 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_6 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_7 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_8 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_9 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn3_10 V3 V3 VX VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_1 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K = 5 units, ten W 16 fingers, diode
xmn4_2 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_3 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_4 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_5 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_6 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_7 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_8 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_9 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4_10 V4 V4 VY VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
* R1 51.61 kOhm sets IQ = VT ln8 / R1, about 1.0 uA. S = R5A + R5B, and S/R1 = 10.69 sets the
* tilt. ngspice drops the body TC of res_xhigh_po; the kit's two readings of it (benches/tc_card.py)
* tilt the same die +4.4 mV (continuous card) and +2.4 mV (reference instance) more over 0 to 100 C
* at tt, +4.7 and +2.4 mV at ss_cold. S/R1 is set on the drawn core (the cell and K pairs as W 16
* fingers, which carry a little more current per micron than single W 32 and W 160 devices, and
* which this schematic now writes as drawn), so that the nominal
* die holds 60 ppm/C at every corner in ngspice and at both readings, with the card at ss_cold the
* binding one, and a die's own tilt (sigma about 1.1 mV) stays inside 60 ppm/C in ngspice on
* tc_untrimmed_mismatch's draw: tilts -1.21, +3.15 and +1.19 mV at tt and 54.5 ppm/C with the card
* at ss_cold (extracted core with these unit lengths; doc/design-notes.md, Core).
* With IX = I5/4.5, I5 (S + R5B/4.5) = VEB2 + S IQ. R5A 206.1 k and R5B 345.2 k give IREF = 2.0 uA
* and VOUT within 1 mV of 0.600 V at tt on the drawn core (R5A sets the level once R1 sets S/R1),
* and VX = 0.48 V at tt. W 5.73 gives sigma(dR/R) of 0.06 % for R5B and 0.08 % for R5A.
xr1 V6 VE1 VSS sky130_fd_pr__res_xhigh_po w=5.73 l=146.32   $ 51.61 kOhm, two units of 73.16
xr5a V5 VX VSS sky130_fd_pr__res_xhigh_po w=5.73 l=584.67   $ 206.1 kOhm, six units of 97.445
xr5b VX VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=980.35   $ 345.2 kOhm
xr6a V6 VY VSS sky130_fd_pr__res_xhigh_po w=5.73 l=584.67   $ 206.1 kOhm
xr6b VY VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=980.35   $ 345.2 kOhm

* R7 and R8 for the buffer, six units each, drawn in the divider array
xr7a VZA R7A VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7b R7A R7B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7c R7B R7C VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7d R7C R7D VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7e R7D R7E VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr7f R7E VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr8a VZB R8A VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr8b R8A R8B VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr8c R8B R8C VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr8d R8C R8D VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr8e R8D R8E VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26
xr8f R8E VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=118.26

* Power-down
* Standard-VT PMOS with L 1, not lvt, pull V1 and V2G to VDD when EN is low, so that their off
* leakage into the high-gain nodes stays small (DR-5, 50 pA budget; leakage bench at ff, 1.98 V,
* 100 C on the version with the buffer's gate filter: 2.4 pA into V1, 19.5 pA into V2G with the
* filter's two bypass gates, which are gone; not run again on this version).
xmpd1 V1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2 V2G EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vr_core
