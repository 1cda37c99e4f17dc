# hamsub_cal constraints

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive ports like the flash's buffers and load outputs with the switch gates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# comp_mid is the SR latch of comparator 8, about 0.5 ns after the edge at ss_cold.
# Its fastest decision, a large input at ff_hot, is taken as 0.2 ns for hold.
set_input_delay -clock clk -max 0.5 [get_ports comp_mid]
set_input_delay -clock clk -min 0.2 [get_ports comp_mid]

# rst_n is released by a synchroniser on the same clock
set_input_delay -clock clk -max 0.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# The outputs set the trim DAC switches and the mixer's calibration gates. They are timed as
# one-cycle paths with 0.5 ns kept for the wires and switch drivers, although the analog
# blocks settle for at least 8 cycles before a new setting is read.
set_output_delay -clock clk -max 0.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate cells and wires by 5 percent
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
