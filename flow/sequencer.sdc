# Array sequencer timing, 100 MHz
current_design sequencer

create_clock -name clk -period 10.0 [get_ports clk]

# Array inputs and outputs
# row_start and trim_hold arrive 2 ns after the rising edge, and the release
# of rst_n is timed the same way, so its recovery against the falling edge is
# checked. The outputs leave on the falling edge and must settle 2 ns before
# the next rising edge.
set_input_delay 2.0 -clock clk [get_ports {rst_n row_start trim_hold}]
set_output_delay 2.0 -clock clk [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
