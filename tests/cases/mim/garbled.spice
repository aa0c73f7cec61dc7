* Test input for scripts/mim_stack.py, written here: a MIM with one terminal
.subckt pair A B
xlo A sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
