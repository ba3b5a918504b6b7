current_design ctrl_group

set period 20.0
create_clock -name clk -period $period [get_ports CLK]

set inputs [all_inputs -no_clocks]
set_input_delay [expr $period * 0.2] -clock clk $inputs
set_output_delay [expr $period * 0.2] -clock clk [all_outputs]
set_false_path -from [get_ports RST_N]
