# ============================================================================
# band_search.sdc  Clocks and ports of the band search
# ============================================================================
current_design band_search

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# clk_div is the oscillator over 32, taken at 5.33 GHz for margin above 5.0
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name clk_div -period 6.0  [get_ports clk_div]
set_clock_uncertainty 0.1 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  4.0 -clock clk_ref [get_ports {rst_n start target[*]}]
set_output_delay 4.0 -clock clk_ref [all_outputs]

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------
# rst_n is asserted asynchronously and released through a synchroniser in
# each clock domain, so no path from the port is timed.
set_false_path -from [get_ports rst_n]

# The clocks are asynchronous. The Gray count is the only path between
# them: its bits must land within one clk_div period of each other so that
# the reference side reads one value, and hold has no meaning across.
set_max_delay -ignore_clock_latency 6.0 -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
