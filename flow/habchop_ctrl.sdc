# habchop_ctrl at 320 kHz

create_clock -name clk -period 3125 [get_ports clk]
set_clock_uncertainty 0.2 -setup [get_clocks clk]
set_clock_uncertainty 0.05 -hold [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# each output drives the input inverter of an analog block
set_load 0.02 [all_outputs]

# en and bias_ok reset the logic at once and are released through a two-flop
# synchroniser, and g60 passes one of its own. All three are asynchronous, so
# they get no hold check. We bound their delay to a tenth of the period so that
# a reset reaches every flop, and g60 its synchroniser, well inside a clk period.
set asynchronous_inputs [get_ports {en bias_ok g60}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 312 -from $asynchronous_inputs -ignore_clock_latency
set_false_path -hold -from $asynchronous_inputs

# comp comes from the latch, which decides within 1 us of the strobe's clk edge,
# and is read two periods later. Timing it as a single-cycle input is conservative.
set_input_delay -max 1000 -clock clk [get_ports comp]
set_input_delay -min 0 -clock clk [get_ports comp]

# Every output must settle within 25 ns of the clk edge. sa or sb closes at the
# edge at which chop flips, and phasegen holds the chopper phases back by 71 ns
# or more, so this skew keeps each window closed before the chopper moves.
set_output_delay -max 3100 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
