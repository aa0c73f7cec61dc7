* vr_tmux test multiplexer and VBE replica
.subckt vr_tmux VDD VSS VOUT V2G TP TOUT TOUTB TVBE TVBEB

* VBE replica of the core's left half (DR-10)
* Q3 sits on copies of R5A and R5B and receives copies of I5 and of the cell current IX, so the
* replica solves the core's own equations and Q3 runs at Q2's current IQ, PTAT, not at I5.
* The mirrors copy Mp5 (W 384 L 2) and the cell (six units of W 32 L 4), switched in their drains,
* so V2G sees gates only and the replica draws nothing unless TSEL = 10.
xmr5 D5 V2G VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=2 ad=111.4 as=111.4 pd=768.6 ps=768.6   $ copy of Mp5
xmrx DX V2G VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=4 ad=55.68 as=55.68 pd=384.6 ps=384.6   $ copy of Mp1 + Mp3, IX
xms5 V5R TVBEB D5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsx VXR TVBEB DX VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3 VSS VSS V5R sky130_fd_pr__pnp_05v5_W3p40L3p40
xr5ar V5R VXR VSS sky130_fd_pr__res_xhigh_po w=5.73 l=588.529   $ 207 kOhm, as R5A
xr5br VXR VSS VSS sky130_fd_pr__res_xhigh_po w=5.73 l=991.270   $ 349 kOhm, as R5B

* Transmission gates onto TP
* The pin sees 100 MOhm and 30 pF of tester channel. NMOS W 2 carries the 0.6 V output with
* 1.2 V of drive; the PMOS helps the 0.7 V VBE only when the supply is high. Minimum L keeps the
* on resistance near 2 kOhm, and the small width keeps the off leakage onto TP low (the check at
* ff, 100 C comes with the corner closure).
xton VOUT TOUT TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop VOUT TOUTB TP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvn V5R TVBE TP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtvp V5R TVBEB TP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cwtp TP VSS 20f
cwv5r V5R VSS 10f
.ends vr_tmux
