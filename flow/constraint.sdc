# vr_ctrl timing constraint: pin-to-switch paths against a virtual clock
#
# vr_ctrl has no register and no clock. PD, TRIM[4:0] and TSEL[1:0] come from the processor's
# registers and its tester interface, which change them on a 10 MHz clock (architecture, vr_ctrl);
# every output drives the gates of analog switches and bias enables. A virtual clock of that period
# times each input-to-output path as the time between one register edge and the next.

current_design vr_ctrl

set period 100.0
create_clock -name vclk -period $period

# Inputs: the driving register's clock-to-output and the route across the die to the IP's edge.
# 30 ns of the 100 ns frame: a long route through the processor's test and trim logic, with room.
# Minimum 0: the register may change an input at the clock's own edge.
set inputs [all_inputs]
set_input_delay -max 30.0 -clock vclk $inputs
set_input_delay -min 0.0 -clock vclk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Outputs: the switches must be switched before the next edge, when the processor may read what the
# new code or mode did; 30 ns is kept for the slow gate edge of the 60 um trim switches and the
# route across the analog blocks. Minimum 0: nothing after the edge may depend on the old value.
set outputs [all_outputs]
set_output_delay -max 30.0 -clock vclk $outputs
set_output_delay -min 0.0 -clock vclk $outputs

# Loads: the switches' gates (about 8.5 fF/um2 of gate area) plus a route of about 100 um.
#   s4..s0: one nfet_01v8 60 x 0.15 um trim switch each (77 fF of gate, with overlap) -> 120 fF
#   sb4..sb0: the complements run to the trim string, which leaves them open (NMOS switches) -> 20 fF
#   tvbe: the VBE replica's switches (37 fF); tout, toutb, tvbeb: one transmission-gate half each
#   (3 to 9 fF); en: the core's and start-up's enables (23 fF); en_b: the buffer's (17 fF) -> 50 fF
set_load 0.120 [get_ports {s4 s3 s2 s1 s0}]
set_load 0.020 [get_ports {sb4 sb3 sb2 sb1 sb0}]
set_load 0.050 [get_ports {en en_b tout toutb tvbe tvbeb}]
