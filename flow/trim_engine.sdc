# ==============================================================================
# trim_engine.sdc    Trim engine clocks, crossings, ports and derate
# ==============================================================================

current_design trim_engine

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set ref_period  100000.0
set tick_period 1000000.0

create_clock -name clk_ref -period $ref_period  [get_ports clk_ref]
create_clock -name tick    -period $tick_period [get_ports tick]

# ------------------------------------------------------------------------------
# Tick to reference
# ------------------------------------------------------------------------------

# The two clocks are asynchronous in this direction. The capture flop is read
# through the two-stage synchroniser, and the code register is read back only
# at the synchronised tick, 2 to 3 reference cycles after it loaded.
set_false_path -from [get_clocks tick] -to [get_clocks clk_ref]

# ------------------------------------------------------------------------------
# Reference to tick
# ------------------------------------------------------------------------------

# The code register loads its next code from the reference domain's code,
# probe, state and flag registers. During a search, code and probe change only
# 2 to 3 reference cycles after a tick, so they are stable for the rest of the
# period. The flag changes only at reference edges, and the two codes that it
# selects between differ only in the bit under trial, so a tick that lands on
# a flag change loads one of two legal codes, and the reference domain reads
# back the one loaded. State also changes at start, where a tick on that edge
# can load a mix of the old and the first code for one period, which the
# reference domain reads back and does not count. These paths are therefore
# not timed against the tick's edges but bounded in delay, which keeps the
# window after a reference edge in which the next code can move within 20 ns.
# The same bound covers the clear of the capture flop.
set crossing_delay 20.0

set_max_delay $crossing_delay -from [get_clocks clk_ref] -to [get_clocks tick]
set_min_delay 0.0             -from [get_clocks clk_ref] -to [get_clocks tick]

# Reset releases the code register while its reset value and its next code
# are both the first trial's code, so the release is not timed to the tick.
set_false_path -from [get_ports rst_n] -to [get_clocks tick]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set io_delay [expr {0.2 * $ref_period}]

set_input_delay  $io_delay -clock clk_ref [get_ports {rst_n start}]
set_output_delay $io_delay -clock clk_ref [get_ports {done fail}]
set_output_delay $io_delay -clock tick    [get_ports {rng[*] fc[*]}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
