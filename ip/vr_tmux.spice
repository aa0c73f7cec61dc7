* vr_tmux test multiplexer and VBE replica
.subckt vr_tmux VDD VSS VOUT V2G TP TOUT TOUTB TVBE TVBEB

* VBE replica of the core's left half (DR-10)
* Q3 sits on copies of R5A and R5B and receives copies of I5 and of the cell current IX, so the
* replica solves the core's own equations and Q3 runs at Q2's current IQ, PTAT, not at I5.
* The copies take the drawn core's fingers: Mp5 as six W 64 L 2 units, and the cell's IX (Mp1 +
* Mp3, W 192 L 4 in all) as twelve W 16 L 4 fingers. A single W 384 device carries about 1.7 % less
* current per micron than W 64 units at the same gate voltage, and IREF's copy sets Q3's current.
* vr_analog ties this block's V2G port to the buffer's filtered line V2F, equal to V2G at DC.
xmr5_1 D5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ copy of Mp5, six units
xmr5_2 D5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_3 D5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_4 D5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_5 D5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmr5_6 D5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmrx_1 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ copy of Mp1 + Mp3, twelve fingers
xmrx_2 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_3 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_4 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_5 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_6 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_7 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_8 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_9 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_10 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_11 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrx_12 DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Drain switches, so that the gate line sees gates only and the replica draws nothing unless TSEL = 10.
* NMOS with the gate at TVBE: the 0.68 V node leaves them 1.1 V of drive at tt (0.9 V at ss, 0 C,
* 1.62 V), so D5 sits within 3 mV of V5R and each copy's drain is near its original's. A PMOS switch
* with its gate at VSS and its body at VDD dropped 0.48 V, which took 2.4 % off the I5 copy.
xms5 D5 TVBE V5R VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsx DX TVBE VXR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3 VSS VSS V5R sky130_fd_pr__pnp_05v5_W3p40L3p40
xr5ar V5R VXR VSS sky130_fd_pr__res_xhigh_po w=5.73 l=582.066   $ 204.7 kOhm, as R5A
xr5br VXR VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=980.35   $ 345.2 kOhm, as R5B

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
