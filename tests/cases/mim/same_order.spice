* Test input for scripts/mim_stack.py, written here: both MIMs of the pair name the same terminal order
.subckt pair A B
xlo A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xup A B sky130_fd_pr__cap_mim_m3_2 w=10 l=10
.ends pair
