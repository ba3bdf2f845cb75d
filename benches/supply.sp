* dco period moved by a 20 mV, 10 MHz sine on the tile rail

.param ripple=0
.param tripple=2u

* tile rail, with the sine from tripple on
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 10meg {tripple})

* enables from standard-cell-like drivers
vbias_en bias_en_drive 0 pwl(0 0 20n 0 20.1n {vdd})
rbias_en bias_en_drive bias_en 1k
vout_en out_en_drive 0 {vdd}
rout_en out_en_drive out_en 1k

* chain
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco vreg 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
cspine clk_out 0 250f

* divider input inverter as the load on clk
xdivider_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivider_n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdivider_b clk_b 0 5f
cw_clk clk 0 10f

* mid codes: band 8, fine 32, range 1
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rband3 high_drive band3 1k
rfine5 high_drive fine5 1k
rrange0 high_drive range0 1k
rband0 low_drive band0 1k
rband1 low_drive band1 1k
rband2 low_drive band2 1k
rfine0 low_drive fine0 1k
rfine1 low_drive fine1 1k
rfine2 low_drive fine2 1k
rfine3 low_drive fine3 1k
rfine4 low_drive fine4 1k
rrange1 low_drive range1 1k

.tran 40p 2.5u 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* clean rail, then the sine from tripple on
alterparam ripple=0
reset
run
wrdata supply_clean.txt v(vdd) v(clk)
alterparam ripple=20m
reset
run
wrdata supply_ripple.txt v(vdd) v(clk)
.endc

.end
