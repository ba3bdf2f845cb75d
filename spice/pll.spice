.subckt pll vdd vss ref_in rst_n clk_out lock_flag

* reference buffer
xref_buffer ref_in vss vss vdd vdd ref sky130_fd_sc_hd__inv_2

* analog path
xbias vdd vss bias_en iref_reg iref_dco bias
xregulator vdd vss iref_reg vreg regulator
xdco vreg vss iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 osc dco
xlevel_shifter vreg vdd vss osc out_en clk clk_out level_shifter
xdivider vdd vss clk p0 p1 p2 p3 ext rstb efm_sel0 efm_sel1 div efm_clk divider
xbbpd vdd vss ref div up bbpd

* logic input loads
xload_ref ref vss vss vdd vdd load_ref sky130_fd_sc_hd__inv_1
xload_efm_clk efm_clk vss vss vdd vdd load_efm_clk sky130_fd_sc_hd__inv_1
xload_up up vss vss vdd vdd load_up sky130_fd_sc_hd__inv_1

* logic, co-simulated
alogic_in [ref efm_clk up rst_n] [ref_d efm_clk_d up_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
alogic [ref_d efm_clk_d up_d rst_n_d] [~bias_en_d ~out_en_d ~band3_d ~band2_d ~band1_d ~band0_d ~range1_d ~range0_d ~fine5_d ~fine4_d ~fine3_d ~fine2_d ~fine1_d ~fine0_d ~p3_d ~p2_d ~p1_d ~p0_d ~ext_d ~rstb_d ~efm_sel1_d ~efm_sel0_d ~lock_d ~ratio_error_d] pll_logic_cosim
alogic_out [bias_en_d out_en_d band3_d band2_d band1_d band0_d range1_d range0_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d p3_d p2_d p1_d p0_d ext_d rstb_d efm_sel1_d efm_sel0_d lock_d ratio_error_d] [bias_en_b out_en_b band3_b band2_b band1_b band0_b range1_b range0_b fine5_b fine4_b fine3_b fine2_b fine1_b fine0_b p3_b p2_b p1_b p0_b ext_b rstb_b efm_sel1_b efm_sel0_b lock_b ratio_error_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

* kit cells drive the analog inputs
xdrive_bias_en bias_en_b vss vss vdd vdd bias_en sky130_fd_sc_hd__inv_1
xdrive_out_en out_en_b vss vss vdd vdd out_en sky130_fd_sc_hd__inv_1
xdrive_band3 band3_b vss vss vdd vdd band3 sky130_fd_sc_hd__inv_1
xdrive_band2 band2_b vss vss vdd vdd band2 sky130_fd_sc_hd__inv_1
xdrive_band1 band1_b vss vss vdd vdd band1 sky130_fd_sc_hd__inv_1
xdrive_band0 band0_b vss vss vdd vdd band0 sky130_fd_sc_hd__inv_1
xdrive_range1 range1_b vss vss vdd vdd range1 sky130_fd_sc_hd__inv_1
xdrive_range0 range0_b vss vss vdd vdd range0 sky130_fd_sc_hd__inv_1
xdrive_fine5 fine5_b vss vss vdd vdd fine5 sky130_fd_sc_hd__inv_1
xdrive_fine4 fine4_b vss vss vdd vdd fine4 sky130_fd_sc_hd__inv_1
xdrive_fine3 fine3_b vss vss vdd vdd fine3 sky130_fd_sc_hd__inv_1
xdrive_fine2 fine2_b vss vss vdd vdd fine2 sky130_fd_sc_hd__inv_1
xdrive_fine1 fine1_b vss vss vdd vdd fine1 sky130_fd_sc_hd__inv_1
xdrive_fine0 fine0_b vss vss vdd vdd fine0 sky130_fd_sc_hd__inv_1
xdrive_p3 p3_b vss vss vdd vdd p3 sky130_fd_sc_hd__inv_1
xdrive_p2 p2_b vss vss vdd vdd p2 sky130_fd_sc_hd__inv_1
xdrive_p1 p1_b vss vss vdd vdd p1 sky130_fd_sc_hd__inv_1
xdrive_p0 p0_b vss vss vdd vdd p0 sky130_fd_sc_hd__inv_1
xdrive_ext ext_b vss vss vdd vdd ext sky130_fd_sc_hd__inv_1
xdrive_rstb rstb_b vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
xdrive_efm_sel1 efm_sel1_b vss vss vdd vdd efm_sel1 sky130_fd_sc_hd__inv_1
xdrive_efm_sel0 efm_sel0_b vss vss vdd vdd efm_sel0 sky130_fd_sc_hd__inv_1
xdrive_lock lock_b vss vss vdd vdd lock_flag sky130_fd_sc_hd__inv_1
xdrive_ratio_error ratio_error_b vss vss vdd vdd ratio_error sky130_fd_sc_hd__inv_1
.ends pll
