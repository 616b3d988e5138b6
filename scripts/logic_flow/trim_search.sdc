# Trim search constraints at 50 MHz

create_clock -name clk -period 20 [get_ports clk]

set user_inputs [get_ports {user_ce user_we user_addr[*] user_din[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Q follows the macro's rising edge by its access time, 4.5 ns at most
set_input_delay -clock clk -max 4.5 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {q[*]}]

# user side, launched on the falling edge like the macro's inputs
set_input_delay -clock clk -clock_fall -max 4.0 $user_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $user_inputs

# The reset is released 2 to 5 ns after a falling edge, so recovery and
# removal at the registers' own falling edge keep a margin.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports rst_n]

# The macro needs its inputs from before CLK rises until CLK falls, so
# set-up counts to the rising edge and hold to the falling one.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
