current_design achquad_bist

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# MACRO PINS
# Q is valid at most 6 ns after the read edge (the specification's access limit). The macro's
# data registers are clocked through its clock gate, so D is given a 1 ns hold budget.
set macro_in  [get_ports {mem_q[*]}]
set macro_out [get_ports {mem_ce mem_we mem_address[*]}]
set macro_data [get_ports {mem_data[*]}]
set_input_delay  -clock clk -max 6.0 $macro_in
set_input_delay  -clock clk -min 0.0 $macro_in
set_output_delay -clock clk -max 1.0 $macro_out
set_output_delay -clock clk -min -0.2 $macro_out
set_output_delay -clock clk -max 1.0 $macro_data
set_output_delay -clock clk -min -1.0 $macro_data

# SYSTEM PINS
set system_in  [get_ports {reset_n start}]
set system_out [get_ports {done pass fail fail_address[*]}]
set_input_delay  -clock clk -max 4.0 $system_in
set_input_delay  -clock clk -min 0.0 $system_in
set_output_delay -clock clk -max 4.0 $system_out
set_output_delay -clock clk -min 0.0 $system_out

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
