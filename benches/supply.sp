* clk under a 20 mV, 10 MHz sine on the tile rail, at the stored codes of one target

.param ripple=20m tripple=0
.param rcode=1 bcode=8 fcode=32
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* tile rail, with the sine from tripple on
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 10meg {tripple})

* enables through a driver impedance
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vout_en out_en_drive 0 {vdd}
rout_en out_en_drive out_en 1k

* chain
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco vreg 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 0 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
cspine clk_out 0 250f

* divider input inverter as the load on clk
xdivider_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivider_n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdivider_b clk_b 0 5f
cw_clk clk 0 10f

* the operating point is the ring's balanced state, so one node is pulled low to start it
.ic v(xdco.ring1)=0

* static codes through a driver impedance
vband0 band0_drive 0 {vdd*bit(bcode, 0)}
vband1 band1_drive 0 {vdd*bit(bcode, 1)}
vband2 band2_drive 0 {vdd*bit(bcode, 2)}
vband3 band3_drive 0 {vdd*bit(bcode, 3)}
vfine0 fine0_drive 0 {vdd*bit(fcode, 0)}
vfine1 fine1_drive 0 {vdd*bit(fcode, 1)}
vfine2 fine2_drive 0 {vdd*bit(fcode, 2)}
vfine3 fine3_drive 0 {vdd*bit(fcode, 3)}
vfine4 fine4_drive 0 {vdd*bit(fcode, 4)}
vfine5 fine5_drive 0 {vdd*bit(fcode, 5)}
vrange0 range0_drive 0 {vdd*bit(rcode, 0)}
vrange1 range1_drive 0 {vdd*bit(rcode, 1)}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
rband3 band3_drive band3 1k
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
rfine3 fine3_drive fine3 1k
rfine4 fine4_drive fine4 1k
rfine5 fine5_drive fine5 1k
rrange0 range0_drive range0 1k
rrange1 range1_drive range1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 20p 400n 0 20p
wrdata supply_ripple.txt v(vdd) v(clk)
.endc

.end
