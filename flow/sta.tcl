# flow/sta.tcl: timing and checks of chop_seq's routed result at one corner, with the
# project's constraints (the 5 % derate included) and the flow's extracted parasitics.
# openroad -exit flow/sta.tcl, with ODB, SPEF, LIB (one corner's Liberty) and SDC in the
# environment. Prints one line each, for benches/flow.py to read:
#   worst slack max X, worst slack min X, max_slew_violations N, max_cap_violations N,
#   the fanout violators, antenna_net_violations N, placement_check ok, and report_power's
#   table (the logic's own supply: the clock at its 50 us period, rst_n, hold and hold_ph
#   standing still, as they do between resets; the outputs' loads as set_load gives them)
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_cap_violations [sta::max_capacitance_violation_count]"
report_check_types -max_fanout -violators
set ant [check_antennas]
puts "antenna_net_violations $ant"
set_power_activity -input_ports [get_ports {rst_n hold hold_ph}] -activity 0
report_power -digits 6
check_placement -verbose
puts "placement_check ok"
