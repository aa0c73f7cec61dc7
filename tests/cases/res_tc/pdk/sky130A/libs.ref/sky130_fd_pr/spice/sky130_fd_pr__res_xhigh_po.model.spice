* Test input for benches/res_tc.py, written here: a body instance in the reference library's form,
* made-up numbers, its tnom line commented out as the reference library's is
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub
+ w=1 l=1
rend1 r0 t1 reshead r = {30}
+ tc1 = -4.3e-4
rbody t1 t2 r = {1000*l}
+ tc1 = -1.2e-3
+ tc2 = 2.0e-6
*+ tnom = 25.0
.ends sky130_fd_pr__res_xhigh_po
