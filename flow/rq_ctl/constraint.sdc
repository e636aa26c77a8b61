#------------------------------------------------------------------------------
# constraint.sdc  rq_ctl timing at 700 MHz divided by eight
#------------------------------------------------------------------------------
current_design rq_ctl

# clk_ctl from the TSPC divide-by-eight at the fastest lane clock: 8 / 700 MHz
set period 11.43
create_clock -name clk_ctl -period $period [get_ports clk_ctl]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ctl]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ctl]
set_clock_transition 0.15 [get_clocks clk_ctl]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
set clocked_in  [get_ports {strap_* reg_* rstb}]
set async_in    [get_ports {late harm0 harm1 inwin cact_up cact_dn}]
set driven_in   [get_ports {strap_* reg_* rstb late harm0 harm1 inwin cact_up cact_dn}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $driven_in
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# Host port and straps in the clk_ctl domain, a fifth of the period outside the block
set_input_delay  -clock clk_ctl -max [expr {0.2 * $period}] $clocked_in
set_input_delay  -clock clk_ctl -min 0.0                    $clocked_in
set_output_delay -clock clk_ctl -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk_ctl -min 0.0                    [all_outputs]

# The retime samplers switch with the lane clock, not clk_ctl, and each lands on the first
# flop of a two-flop synchroniser. Bound the wire to that flop to a period and drop hold,
# which has no meaning for an asynchronous input.
set_max_delay -ignore_clock_latency $period -from $async_in
set_false_path -hold -from $async_in
