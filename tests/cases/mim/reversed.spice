* Test input for scripts/mim_stack.py, written here: the upper MIM is reversed, so metal 4 is one net (A)
.subckt pair A B
xlo A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xup B A sky130_fd_pr__cap_mim_m3_2 w=10 l=10
.ends pair
