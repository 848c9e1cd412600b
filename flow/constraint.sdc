# Calibration logic constraints

set reference_period 31.25
set divided_period   5.5

# Clocks
# div_clk is the VCO over 16, at most 2.9 GHz / 16.
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
create_clock -name div_clk -period $divided_period [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Reference-domain inputs
set reference_inputs [get_ports {start window[*] target[*]}]
set_input_delay -clock clk_ref -max [expr {0.2 * $reference_period}] $reference_inputs
set_input_delay -clock clk_ref -min 0 $reference_inputs

# Outputs to the analog blocks
set_output_delay -clock clk_ref -max [expr {0.2 * $reference_period}] [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

# The two clocks are asynchronous, so every path between them below is
# bounded by set_max_delay without clock latency and has no hold check.
# A clock group would leave these paths with no bound at all.

# Asynchronous reset
# rst_n is released with no relation to either clock. A register that
# leaves reset one cycle after its neighbours does no harm, because the
# sequencer then counts BIAS_CYCLES in POWER_UP, band_cal waits in IDLE for
# a start, and the div_clk registers hold zero until the gate rises. The
# release must still reach every register within one reference period.
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_max_delay $reference_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Synchronizer first stages
# The gate into the div_clk domain and its acknowledge back may go
# metastable in these flops, which the second stage resolves.
set gate_first [get_pins {search.gate_sync[0]*/D}]
set ack_first  [get_pins {search.ack_flops.q[0]*/D}]
set_max_delay $divided_period -ignore_clock_latency -from [get_clocks clk_ref] -to $gate_first
set_false_path -hold -from [get_clocks clk_ref] -to $gate_first
set_max_delay $divided_period -ignore_clock_latency -from [get_clocks div_clk] -to $ack_first
set_false_path -hold -from [get_clocks div_clk] -to $ack_first

# Edge count read by the reference domain
# The count is read without a synchronizer. It stops on the div_clk edge
# that clears gate_sync[1], and ack shows that this edge came at least two
# reference cycles before the count is read, so the count has settled when
# the search samples it. One reference period is kept as its bound.
set edge_count [get_cells {search.count[*]*}]
set_max_delay $reference_period -ignore_clock_latency -from $edge_count -to [get_clocks clk_ref]
set_false_path -hold -from $edge_count -to [get_clocks clk_ref]
