* Test input for benches/res_tc.py, written here: a res_xhigh_po card in the form of the continuous
* library's, with made-up numbers (tc1 = -1.0e-3 - 4e-7 rsheet, tc2 = 3.0e-6, tnom 24 C, leff = l - 0.05)
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.05}
+ weff = {w-0.06+2*sw_polycd}
+ rhead0 = {100.0/(weff-0.05*max(0.7-w,0)+1.5)}
+ rhead = {rhead0*sw_poly_head_res*(1+0)}
rend1 r0 t1 reshead r = {rhead}
rbody t1 t2 resbody r = {1000*leff/weff}
.model resbody r tc1 = {-1.0e-3-4e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3.0e-6 tnom = 24
.model reshead r tc1 = -5.0e-4 tc2 = -1.0e-5 tnom = 20
.ends sky130_fd_pr__res_xhigh_po
