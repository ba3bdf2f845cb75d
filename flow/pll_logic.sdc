current_design pll_logic

# clocks
create_clock -name ref -period 25.0 [get_ports ref]
create_clock -name efm_clk -period 3.5 [get_ports efm_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs and outputs
# up is retimed by the detector on the falling edge of ref, so it arrives half a period late
set_input_delay -max 13.5 -clock ref [get_ports up]
set_input_delay -min 12.5 -clock ref [get_ports up]
set_input_delay -max 5.0 -clock ref [get_ports {reg_write reg_address[*] reg_wdata[*]}]
set_input_delay -min 0.5 -clock ref [get_ports {reg_write reg_address[*] reg_wdata[*]}]

set code_outputs [get_ports {band[*] range[*] fine[*]}]
set_output_delay -max 0.5 -clock efm_clk $code_outputs
set_output_delay -min 0.0 -clock efm_clk $code_outputs
set ref_outputs [get_ports {bias_en filter_bypass out_en p[*] ext div_rstb efm_sel[*] lock ratio_error cal_fail word[*] reg_rdata[*]}]
set_output_delay -max 5.0 -clock ref $ref_outputs
set_output_delay -min 0.0 -clock ref $ref_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# crossings
# The code bank loads band, range and word two efm_clk edges after the toggle passes its
# first stage, and the sources hold for a whole reference period, so those paths get two
# efm_clk periods less a margin for the toggle's own path and the two trees' skew.
set toggle_stage [get_cells -regexp {codes\.toggle_sync\[0\].*}]
set code_bank [get_cells {codes.frac* codes.band_taken* codes.range_taken* codes.whole_taken*}]
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks ref] -to $toggle_stage
set_max_delay 6.5 -ignore_clock_latency -from [get_clocks ref] -to $code_bank
set_false_path -hold -from [get_clocks ref] -to [concat $toggle_stage $code_bank]

# the Gray count changes one bit an efm_clk period, so its skew must stay within one period
set gray_stage [get_cells {efm_counter.gray_meta*}]
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks efm_clk] -to $gray_stage
set_false_path -hold -from [get_clocks efm_clk] -to $gray_stage

# rst_n asserts at once and its release passes each domain's reset synchroniser, so its
# input delay only anchors the bound
set_input_delay 0.0 -clock ref [get_ports rst_n]
set reset_stages [get_cells {ref_reset.* efm_reset.*}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n] -to $reset_stages
set_false_path -hold -from [get_ports rst_n] -to $reset_stages
