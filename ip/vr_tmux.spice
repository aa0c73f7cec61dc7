* vr_tmux test multiplexer and VBE replica
.subckt vr_tmux VDD VSS VOUT V2G TP TOUT TOUTB TVBE TVBEB

* VBE replica of the core's left half (DR-10)
* Q3 sits on copies of R5A and R5B and receives copies of I5 and of the cell current IX, so the
* replica solves the core's own equations and Q3 runs at Q2's current IQ, PTAT, not at I5.
* The copies take the drawn core's fingers: Mp5 as six W 64 L 2 units, and the cell's IX (Mp1 +
* Mp3, W 192 L 4 in all) as twelve W 16 L 4 fingers. A single W 384 device carries about 1.7 % less
* current per micron than W 64 units at the same gate voltage, and IREF's copy sets Q3's current.
* vr_analog ties this block's V2G port to the buffer's filtered line V2F, equal to V2G at DC.
* The copies' gates sit on V2R, a local copy of V2F (below), not on V2F: when the drain switches
* open, the copies' drains rise from V5R to VDD and their gate-drain overlap moved V2F 18 mV at tt,
* which decays with the filter (tau = Rg C, about 35 us) and kept VOUT off for 263 us. V2R takes
* that step instead (23 mV at ss, 0 C), is back within 1 mV about 10 us later, and V2F does not
* see it.
xmr5_1 D5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ copy of Mp5, six units
xmr5_2 D5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_3 D5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_4 D5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_5 D5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_6 D5 V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmrx_1 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ copy of Mp1 + Mp3, twelve fingers
xmrx_2 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_3 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_4 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_5 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_6 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_7 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_8 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_9 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_10 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_11 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_12 DX V2R VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Drain switches, so that the gate line sees gates only and the replica draws nothing unless TSEL = 10.
* NMOS with the gate at TVBE: the 0.68 V node leaves them 1.1 V of drive at tt (0.9 V at ss, 0 C,
* 1.62 V), so D5 sits within 3 mV of V5R and each copy's drain is near its original's. A PMOS switch
* with its gate at VSS and its body at VDD dropped 0.48 V, which took 2.4 % off the I5 copy.
xms5 D5 TVBE V5R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsx DX TVBE VXR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3 VSS VSS V5R sky130_fd_pr__pnp_05v5_W3p40L3p40
xr5ar V5R VXR VSS sky130_fd_pr__res_xhigh_po w=5.73 l=582.066   $ 204.7 kOhm, as R5A
xr5br VXR VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=980.35   $ 345.2 kOhm, as R5B

* V2R, the copies' own gate line
* Mu, one unit on V2F, feeds a cascoded NMOS mirror 1 : 1 that draws the same current out of Md,
* diode-connected and equal to Mu, so V2R = V2F at DC and is driven from 1/gm of Md. Runs at every
* TSEL (about 0.4 uA with Md at ff, 100 C): switched, Mu would move charge onto V2F as the copies
* did. The stacked diodes put ND at two VGS, 1.1 V at tt, so that Mu's VSD
* (0.7 V) is near Md's (0.9 V): with one diode ND sat at 0.52 V and V2R came out 2.2 mV low (TP
* 1.5 mV high). L 4 for Mu and Md: at L 2, the VSD that is still unequal at ss, 0 C, 1.62 V (0.41
* against 0.96 V) left V2R 0.77 mV high and tp_vbe_error at 0.99 mV. Mu's gate-drain overlap is
* the only capacitance that it adds from V2F to a node referred to VSS (supply_step 7.56 mV at
* ff_hot, against 7.38 before).
xmu ND V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmna ND ND NM VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmna2 NM NM VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb V2R ND NB VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb2 NB NM VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmd V2R V2R VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Stand-in for the copies' capacitance on V2F
* The idle copies were part of V2F's capacitance to VDD (about 4 pF of the 9 pF that hold V2F
* through a supply step). Without them supply_step read 14.2 mV at ff_hot (psrr_band 21.9 dB).
* The same devices with source, drain and body at VDD give V2F the same capacitance at every
* corner and at every TSEL.
xmc5_1 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_2 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_3 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_4 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_5 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmc5_6 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmcx_1 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_2 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_3 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_4 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_5 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_6 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_7 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_8 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_9 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_10 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_11 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcx_12 VDD V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Transmission gates onto TP
* The pin sees 100 MOhm and 30 pF of tester channel, so a few kOhm of on resistance costs under
* 0.1 mV. NMOS W 2 L 0.15 carries the 0.6 V output with 1.2 V of drive; the two leak 70 pA from the
* buffer into a TP held at VSS at ff, 1.98 V, 100 C. The PMOS helps the 0.7 V VBE only when the
* supply is high. At L 0.15 its threshold rolls off and it leaks 50 to 140 nA from a TP held at VDD
* at ff, 100 C; at L 0.5 the whole multiplexer leaks 0.22 nA there (tp_leak bench).
xton VOUT TOUT TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop VOUT TOUTB TP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvn V5R TVBE TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvp V5R TVBEB TP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cwtp TP VSS 20f
cwv5r V5R VSS 10f
.ends vr_tmux
