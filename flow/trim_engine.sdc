# ==============================================================================
# trim_engine.sdc    Trim engine clocks, ports and derate
# ==============================================================================

current_design trim_engine

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The tick flop is clocked by the ring itself. It has no data path of its
# own, and every crossing into the reference domain goes through the
# synchroniser, so the two clocks are asynchronous.
set ref_period  100000.0
set tick_period 1000000.0

create_clock -name clk_ref -period $ref_period  [get_ports clk_ref]
create_clock -name tick    -period $tick_period [get_ports tick]
set_clock_groups -asynchronous -group clk_ref -group tick

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set io_delay [expr {0.2 * $ref_period}]

set_input_delay  $io_delay -clock clk_ref [get_ports {rst_n start}]
set_output_delay $io_delay -clock clk_ref [get_ports {rng[*] fc[*] done fail}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
