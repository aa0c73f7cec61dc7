* vr_core resistors as extraction names them: series units, dummies with every terminal on VSS
.subckt vr_core VDD VSS EN V1 V2 V2G V5 VX V6 VE1
X0 V5 n_a5 VSS sky130_fd_pr__res_xhigh_po_5p73 l=97.01
X1 n_a5 VX VSS sky130_fd_pr__res_xhigh_po_5p73 l=97.01
X2 VX n_b5_1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.035
X3 n_b5_2 n_b5_1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.035
X4 n_b5_2 VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.035
X5 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.035
X6 net_8 V6 VSS sky130_fd_pr__res_xhigh_po_5p73 l=74.37
X7 net_8 VE1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=74.37
X8 V6 n_a6 VSS sky130_fd_pr__res_xhigh_po_5p73 l=97.01
X9 n_a6 vy VSS sky130_fd_pr__res_xhigh_po_5p73 l=97.01
X10 vy n_b6_1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.035
X11 n_b6_1 n_b6_2 VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.035
X12 n_b6_2 VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=98.035
X13 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=74.37
X14 V5 V2G VDD VDD sky130_fd_pr__pfet_01v8 ad=38.4 pd=129.2 as=38.4 ps=129.2 w=64 l=2
.ends
