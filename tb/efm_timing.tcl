read_liberty $::env(LIBERTY)
read_verilog build/logic/pll_logic_slow.v
link_design pll_logic

create_clock -name ref -period 25.0 [get_ports ref]
create_clock -name efm_clk -period 3.6 [get_ports efm_clk]
set_clock_groups -asynchronous -group ref -group efm_clk
set_input_delay 12.5 -clock ref [get_ports {up reg_write reg_address[*] reg_wdata[*]}]
set_false_path -from [get_ports rst_n]
set_false_path -to [get_pins -hierarchical */RESET_B]
set_false_path -to [get_pins -hierarchical */SET_B]
set_timing_derate -late 1.05

# the reset tree is not buffered in this netlist, so recovery is left to the placed flow
set endpoints [all_registers -clock efm_clk -data_pins]
report_checks -path_delay max -to $endpoints -format end -group_path_count 12 -digits 3
report_checks -path_delay max -to $endpoints -format full -digits 3
set worst [lindex [find_timing_paths -path_delay max -to $endpoints -group_path_count 1] 0]
puts "efm_clk_setup_slack_ns = [format %.3f [expr [get_property $worst slack]]]"
