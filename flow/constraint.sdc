# dapsel_sequencer timing, 1 MHz frame clock

current_design dapsel_sequencer

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# win from the slicers
# The array releases at the falling edge (500 ns) and win rises within 100 ns of it, so 600 ns after the
# rising edge. win falls again after the next rising edge through preset_b, out and the slicer. The
# shortest such loop is the decide bench's 0.62 ns at ff, -40 C, 1.98 V, lower than its 0.75 ns at ff_hot,
# and the fast library is cold, so we take the cold figure. It is counted from the clk port and leaves out
# the preset_b inverter, which only lengthens the real loop.
set_input_delay -clock clk -max 600 [get_ports {win[*]}]
set_input_delay -clock clk -min 0.62 [get_ports {win[*]}]

# start and rst_n from the bench logic, which moves them in the low half of clk
set_input_delay -clock clk -max 900 [get_ports {start rst_n}]
set_input_delay -clock clk -min 500 [get_ports {start rst_n}]

# outputs to the array and the bench
# trim and cal must settle before the release at the falling edge, and the DAC needs most of the preset
# half to settle, so they get 400 ns of the 500.
set_output_delay -clock clk -clock_fall -max 400 [get_ports {cal trim[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {cal trim[*]}]
set_output_delay -clock clk -max 500 [get_ports {done all_won rounds[*]}]
set_output_delay -clock clk -min 0 [get_ports {done all_won rounds[*]}]

# preset_b is clk through one inverter and carries the frame edges to the array, so it is a clock and no
# data check applies to it. Its delay only adds to the win hold loop above.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
