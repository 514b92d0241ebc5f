# ==============================================================================
# constraint.sdc  Timing constraints of the trim controller
# ==============================================================================

set period 195.3125

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_input_transition 0.2  [all_inputs]
set_load             0.04 [all_outputs]

# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# bs changes 5.0 ns after the rising edge at the earliest (ff_hot) and
# 11.5 ns at the latest (ss_cold): the modulator bench's bs_delay_min_ns and
# bs_delay_max_ns (5.498 and 10.964 ns), rounded outward to 0.5 ns.
set_input_delay {*}$outside -min 5.0 [get_ports bs]
set_input_delay {*}$outside -max 11.5 [get_ports bs]

# The reset is released by a register on this clock at chip level, so its
# recovery and removal are timed against these delays.
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_input_delay {*}$outside -max [expr {0.1 * $period}] [get_ports rst_n]

set_output_delay {*}$outside -min 0.0 [get_ports {cal trim[*] done}]
set_output_delay {*}$outside -max [expr {0.1 * $period}] [get_ports {cal trim[*] done}]

# ready is an asynchronous level that reaches only the first flop of the
# two-flop synchroniser in the RTL. Its path keeps a bound of one clock period
# from the port, clock latency left out, so a change reaches that flop within
# a clock; it has no hold check, as it holds no timing to the clock.
set_max_delay -ignore_clock_latency $period -from [get_ports ready]
set_false_path -hold -from [get_ports ready]
