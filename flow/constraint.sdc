# chop_seq: timing constraints for the stock flow and its reports.
# clk is the host's 20 kHz chopping clock: it is timed at its real period, 50 us.
current_design chop_seq
create_clock -name clk -period 50000 [get_ports clk]

# rst_n, hold and hold_ph are asynchronous to clk: each enters through a two-flop synchroniser
# (rst_n also resets every flop at once; where it is released, each flop but the
# synchroniser's holds its reset value at its D input)
set_false_path -from [get_ports {rst_n hold hold_ph}]

# the outputs go to the analog blocks on the same die, which take them in no clocked element:
# checked against clk with no external delay. chop is clk through one gate.
set_output_delay 0 -clock clk [all_outputs]
# each output drives the nog's or the amplifier's reset gates and their wires: 50 fF, an estimate
set_load 0.05 [all_outputs]

# 5 % on every delay: early paths 5 % faster, late ones 5 % slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05
