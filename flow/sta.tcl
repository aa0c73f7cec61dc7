# vr_ctrl sign-off timing of the flow's final database: one Liberty corner, 5 % derate
#
# Run by flow/run.py: openroad -no_init -exit flow/sta.tcl, with VR_ODB, VR_SPEF, VR_SDC and VR_LIB
# set. Prints the worst setup and hold slack and the rule checks that OpenSTA and the antenna
# checker count, each under a '== name' line, for flow/run.py to read.

foreach name {VR_ODB VR_SPEF VR_SDC VR_LIB} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "sta.tcl: $name is not set or not readable"
        exit 1
    }
}

read_liberty $::env(VR_LIB)
read_db $::env(VR_ODB)
read_sdc $::env(VR_SDC)
read_spef $::env(VR_SPEF)
set_cmd_units -time ns -capacitance pF

# 5 % on every cell and net delay: late paths 5 % slower, early paths 5 % faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

puts "== units"
report_units
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== max_slew"
puts [sta::max_slew_violation_count]
puts "== max_capacitance"
puts [sta::max_capacitance_violation_count]
# No fanout count: the kit's Liberty sets no fanout limit, and OpenSTA's count crashes without one.
puts "== endpoints"
report_checks -unconstrained -format end -path_delay max -group_path_count 100
puts "== antenna"
puts [check_antennas]
puts "== paths"
report_checks -path_delay min_max -fields {slew cap input_pins} -digits 4
puts "== end"
