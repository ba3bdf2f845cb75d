.subckt pll vdd vss ref div up efm_clk clk_out bias_en out_en band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5
+ range0 range1 p0 p1 p2 p3 ext rstb efm_sel0 efm_sel1 filter_bypass
xbias vdd vss bias_en iref_reg iref_dco bias
xregulator vdd vss iref_reg vreg regulator
xdco vreg vss iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 filter_bypass osc dco
xlevel_shifter vreg vdd vss osc out_en clk clk_out level_shifter
xdivider vdd vss clk p0 p1 p2 p3 ext rstb efm_sel0 efm_sel1 div efm_clk divider
xbbpd vdd vss ref div up bbpd
.ends pll
