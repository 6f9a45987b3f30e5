# sar_ctrl timing constraints

# Clock
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator strobes on the falling edge and decides in under 50 ns, so cmp is timed from
# that edge.
set_input_delay {*}$outside -clock_fall -max 50 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# gain is static, so its decode gets the budget of a port that changes after a rising edge.
set_input_delay {*}$outside -max 20 [get_ports {gain[*]}]
set_input_delay {*}$outside -min 0 [get_ports {gain[*]}]

# Trims, taps and shorts settle for the rest of the high half before the strobe on the falling edge.
set outputs [get_ports {cal_done s1[*] s2[*] sh1 sh2 shb tb[*] t2[*] t1[*] d1[*] d2[*] cmp_en}]
set_output_delay {*}$outside -clock_fall -max 60 $outputs
set_output_delay {*}$outside -clock_fall -min 0 $outputs

# cmp_clk is dec gated by the low half of clk: dec must settle before clk falls, so that the
# strobe can't glitch. Its own edges are the clock's, so it gets no hold check.
set_output_delay {*}$outside -clock_fall -max 0 [get_ports cmp_clk]

# rst_n, en and cal_start are asynchronous. en and cal_start pass two registers each, the clock
# gate's latch takes them as they come, and armed and done sample cal_start directly, masked in
# cal_done while cal_start is high. At the release of rst_n every register either loads its reset
# value or samples an input as the first register of a synchroniser does. Their paths are bound to
# a tenth of the period without hold or removal checks. The clock is named only to give the paths
# a start.
set async [get_ports {rst_n en cal_start}]
set_input_delay -clock clk 0 $async
set_max_delay -ignore_clock_latency 20 -from $async
set_false_path -hold -from $async

# cal_start reaches cal_done through gates alone. Its bound is the same tenth of the period, given
# as 80 ns because cal_done's 60 ns output budget above counts against this path too.
set_max_delay -ignore_clock_latency 80 -from [get_ports cal_start] -to [get_ports cal_done]
